import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTER = ROOT / "trim" / "tester.py"
CASES = ROOT / "tests" / "cases" / "trim"


def load_tester():
    spec = importlib.util.spec_from_file_location("tester", TESTER)
    module = importlib.util.module_from_spec(spec)
    sys.modules["tester"] = module
    spec.loader.exec_module(module)
    return module


tester = load_tester()


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(TESTER), *map(str, arguments)],
        capture_output=True,
        text=True,
        cwd=ROOT,
        timeout=60,
    )


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"line '{line}' is not 'name = value'"
        result[name] = value
    return result


# table, code, reject, monotonic, drop_mv, codes_tried, rises
KNOWN = [
    ("pass_code0.ascending", 0, 0, 1, 142.0, 1, ()),
    ("pass_code0.descending", 0, 0, 1, 142.0, 1, ()),
    ("pass_code4.ascending", 4, 0, 1, 146.3, 5, ()),
    ("pass_code4.shuffled", 4, 0, 1, 146.3, 5, ()),
    ("pass_code7_only.ascending", 7, 0, 1, 149.2, 8, ()),
    ("pass_code7_only.descending", 7, 0, 1, 149.2, 8, ()),
    ("pass_none.ascending", 7, 1, 1, 163.8, 8, ()),
    ("pass_none.shuffled", 7, 1, 1, 163.8, 8, ()),
    ("not_monotonic.ascending", 3, 0, 0, 148.9, 4, (2, 4)),
    ("not_monotonic.shuffled", 3, 0, 0, 148.9, 4, (2, 4)),
    ("at_limit.ascending", 5, 0, 1, 150.0, 6, ()),
    ("at_limit.descending", 5, 0, 1, 150.0, 6, ()),
    ("above_limit.ascending", 6, 0, 1, 133.0, 7, ()),
    ("above_limit.shuffled", 6, 0, 1, 133.0, 7, ()),
    ("volts_code4.ascending", 4, 0, 1, 146.3, 5, ()),
    ("volts_code4.descending", 4, 0, 1, 146.3, 5, ()),
    ("volts_at_limit.ascending", 5, 0, 1, 150.0, 6, ()),
    ("volts_at_limit.shuffled", 5, 0, 1, 150.0, 6, ()),
]

# table, line named in the message, word in the message
ERRORS = [
    ("error_empty", 1, "empty"),
    ("error_header", 1, "header"),
    ("error_no_header", 2, "header"),
    ("error_header_only", 1, "0 of 8 codes"),
    ("error_short", 8, "code 7 missing"),
    ("error_duplicate", 8, "code 5 appears again"),
    ("error_code_range", 9, "outside 0 to 7"),
    ("error_code_fraction", 5, "not an integer"),
    ("error_not_number", 6, "not a number"),
    ("error_negative", 9, "negative"),
    ("error_nan", 4, "not finite"),
    ("error_infinite", 8, "not finite"),
    ("error_unit_missing", 6, "no unit"),
    ("error_unit_milliamps", 5, "'mA'"),
    ("error_extra_column", 3, "extra column"),
]


def table(name):
    return CASES / f"{name}.txt"


def pairs(rows):
    return [(row.code, row.drop_mv) for row in rows]


# known answers through the command line


@pytest.mark.parametrize("name, code, reject, monotonic, drop_mv, tried, rises", KNOWN)
def test_command_line_known_answer(name, code, reject, monotonic, drop_mv, tried, rises):
    result = run(table(name))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["code", "reject", "monotonic", "drop_mv", "codes_tried"]
    assert printed["code"] == str(code)
    assert printed["reject"] == str(reject)
    assert printed["monotonic"] == str(monotonic)
    assert float(printed["drop_mv"]) == drop_mv
    assert printed["codes_tried"] == str(tried)
    if monotonic:
        assert result.stderr == ""
    else:
        assert len(result.stderr.splitlines()) == 1
        assert "codes 2 and 4" in result.stderr
        assert f"code {code} was taken" in result.stderr


# known answers through the functions


@pytest.mark.parametrize("name, code, reject, monotonic, drop_mv, tried, rises", KNOWN)
def test_function_known_answer(name, code, reject, monotonic, drop_mv, tried, rises):
    decision = tester.choose_code(tester.read_table(table(name)), 150.0)
    assert decision.code == code
    assert decision.reject == bool(reject)
    assert decision.monotonic == bool(monotonic)
    assert decision.drop_mv == drop_mv
    assert decision.codes_tried == tried
    assert decision.rises == rises


@pytest.mark.parametrize(
    "first, second",
    [
        ("pass_code0.ascending", "pass_code0.descending"),
        ("pass_code4.ascending", "pass_code4.shuffled"),
        ("pass_code7_only.ascending", "pass_code7_only.descending"),
        ("pass_none.ascending", "pass_none.shuffled"),
        ("not_monotonic.ascending", "not_monotonic.shuffled"),
        ("at_limit.ascending", "at_limit.descending"),
        ("above_limit.ascending", "above_limit.shuffled"),
        ("volts_code4.ascending", "volts_code4.descending"),
        ("volts_at_limit.ascending", "volts_at_limit.shuffled"),
        ("pass_code4.ascending", "volts_code4.descending"),
        ("at_limit.ascending", "volts_at_limit.shuffled"),
    ],
)
def test_twins_hold_same_rows(first, second):
    assert pairs(tester.read_table(table(first))) == pairs(tester.read_table(table(second)))


def test_rows_come_back_in_code_order():
    rows = tester.read_table(table("pass_code4.shuffled"))
    assert [row.code for row in rows] == list(range(8))
    assert rows[0].drop_mv == 395.2
    assert rows[7].drop_mv == 107.5


# limit option


@pytest.mark.parametrize(
    "limit, code, reject",
    [("300", 2, 0), ("200", 3, 0), ("146.3", 4, 0), ("146.2", 5, 0), ("107.5", 7, 0), ("75", 7, 1)],
)
def test_limit_option(limit, code, reject):
    result = run(table("pass_code4.ascending"), "--limit-mv", limit)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["code"] == str(code)
    assert printed["reject"] == str(reject)


@pytest.mark.parametrize(
    "name, limit, code",
    [
        ("pass_code4.ascending", 300.0, 2),
        ("pass_code4.ascending", 75.0, 7),
        ("pass_code0.ascending", 142.0, 0),
        ("pass_code0.ascending", 141.9, 1),
    ],
)
def test_limit_argument_of_function(name, limit, code):
    assert tester.choose_code(tester.read_table(table(name)), limit).code == code


@pytest.mark.parametrize("limit", ["-5", "0", "nan", "inf", "abc"])
def test_bad_limit_fails(limit):
    result = run(table("pass_code4.ascending"), "--limit-mv", limit)
    assert result.returncode == 2
    assert result.stdout == ""


# decision edge cases


def rows_of(drops):
    return [tester.Row(code, drop) for code, drop in enumerate(drops)]


def test_equal_drops_stay_monotonic():
    decision = tester.choose_code(rows_of([160.0, 160.0, 150.0, 150.0, 140.0, 140.0, 140.0, 140.0]))
    assert decision.monotonic
    assert decision.code == 2
    assert decision.codes_tried == 3


def test_rise_after_taken_code_is_reported():
    decision = tester.choose_code(rows_of([140.0, 130.0, 120.0, 110.0, 100.0, 90.0, 95.0, 80.0]))
    assert decision.code == 0
    assert not decision.monotonic
    assert decision.rises == (6,)


def test_reject_reports_code_seven_drop():
    decision = tester.choose_code(rows_of([900.0, 800.0, 700.0, 600.0, 500.0, 400.0, 300.0, 200.0]))
    assert (decision.code, decision.reject, decision.drop_mv, decision.codes_tried) == (7, True, 200.0, 8)


@pytest.mark.parametrize(
    "rows",
    [
        [tester.Row(code, 100.0) for code in range(7)],
        [tester.Row(code, 100.0) for code in [0, 1, 2, 3, 4, 5, 5, 7]],
        [tester.Row(code, 100.0) for code in range(1, 9)],
    ],
)
def test_incomplete_rows_refused(rows):
    with pytest.raises(ValueError):
        tester.choose_code(rows)


# tables that must fail


@pytest.mark.parametrize("name, line, words", ERRORS)
def test_command_line_error(name, line, words):
    path = table(name)
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert f"{path}:{line}:" in result.stderr
    assert words in result.stderr


@pytest.mark.parametrize("name, line, words", ERRORS)
def test_parser_error(name, line, words):
    with pytest.raises(tester.TableError) as caught:
        tester.read_table(table(name))
    assert caught.value.line == line
    assert words in caught.value.message


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.txt"
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert str(path) in result.stderr


def test_directory_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert str(tmp_path) in result.stderr


def test_binary_line_fails(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"code drop\n0 395.2 mV\n1 \xff\xfe mV\n")
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"{path}:3:" in result.stderr


def test_huge_volts_fail(tmp_path):
    path = tmp_path / "huge.txt"
    lines = ["code drop"] + [f"{code} 0.1 V" for code in range(7)] + ["7 1e308 V"]
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode == 2
    assert f"{path}:9:" in result.stderr


def test_carriage_returns_read(tmp_path):
    path = tmp_path / "crlf.txt"
    path.write_bytes(table("pass_code4.shuffled").read_bytes().replace(b"\n", b"\r\n"))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code"] == "4"
