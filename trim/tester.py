import argparse
import math
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from typing import NamedTuple

CODES = range(8)
LIMIT_MV = 150.0
HEADER = ("code", "drop")
UNIT_SCALE = {"mV": Decimal(1), "V": Decimal(1000)}

INTEGER = re.compile(r"[+-]?[0-9]+")
NUMBER = re.compile(r"[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class TableError(Exception):
    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        self.message = message
        super().__init__(str(self))

    def __str__(self):
        if self.line is None:
            return f"{self.path}: {self.message}"
        return f"{self.path}:{self.line}: {self.message}"


class Row(NamedTuple):
    code: int
    drop_mv: float
    line: int = 0


@dataclass(frozen=True)
class Decision:
    code: int
    reject: bool
    monotonic: bool
    drop_mv: float
    codes_tried: int
    rises: tuple


def describe(codes):
    codes = [str(code) for code in codes]
    if len(codes) == 1:
        return f"code {codes[0]}"
    return f"codes {', '.join(codes[:-1])} and {codes[-1]}"


def read_table(path):
    try:
        with open(path, "rb") as table:
            data = table.read()
    except OSError as error:
        raise TableError(path, None, f"cannot read the table ({error.strerror})") from None
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        line = data[: error.start].count(b"\n") + 1
        raise TableError(path, line, "the line is not UTF-8 text") from None
    return parse_table(text, path)


def parse_table(text, path="<table>"):
    rows = {}
    header_line = None
    last_line = 1
    for number, line in enumerate(text.split("\n"), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        last_line = number
        if header_line is None:
            if tuple(fields) != HEADER:
                found = " ".join(fields)
                raise TableError(path, number, f"expected the header 'code drop', found '{found}'")
            header_line = number
            continue
        row = parse_row(fields, path, number)
        if row.code in rows:
            first = rows[row.code].line
            raise TableError(path, number, f"code {row.code} appears again, first on line {first}")
        rows[row.code] = row

    # table complete
    if header_line is None:
        raise TableError(path, last_line, "the table is empty, expected the header 'code drop'")
    missing = [code for code in CODES if code not in rows]
    if missing:
        raise TableError(
            path, last_line, f"the table ends after {len(rows)} of 8 codes, {describe(missing)} missing"
        )
    return [rows[code] for code in CODES]


def parse_row(fields, path, number):
    code_text = fields[0]
    if not INTEGER.fullmatch(code_text):
        raise TableError(path, number, f"code '{code_text}' is not an integer")
    code = int(code_text)
    if code not in CODES:
        raise TableError(path, number, f"code {code} is outside 0 to 7")
    if len(fields) < 2:
        raise TableError(path, number, f"code {code} has no drop")

    # drop
    drop_text = fields[1]
    if NON_FINITE.fullmatch(drop_text):
        raise TableError(path, number, f"drop '{drop_text}' at code {code} is not finite")
    if not NUMBER.fullmatch(drop_text):
        raise TableError(path, number, f"drop '{drop_text}' at code {code} is not a number")
    if not math.isfinite(float(drop_text)):
        raise TableError(path, number, f"drop '{drop_text}' at code {code} is not finite")
    if Decimal(drop_text) < 0:
        raise TableError(path, number, f"drop '{drop_text}' at code {code} is negative")

    # unit
    if len(fields) < 3:
        raise TableError(path, number, f"drop at code {code} has no unit, expected mV or V")
    unit = fields[2]
    if unit not in UNIT_SCALE:
        raise TableError(path, number, f"unit '{unit}' at code {code} is not mV or V")
    if len(fields) > 3:
        extra = " ".join(fields[3:])
        raise TableError(path, number, f"extra column '{extra}' after the unit at code {code}")

    # The volts are scaled in decimal before the one rounding to float, so that
    # 0.150 V becomes exactly 150.0 mV and compares with the limit as its mV twin does.
    drop_mv = float(Decimal(drop_text) * UNIT_SCALE[unit])
    if not math.isfinite(drop_mv):
        raise TableError(path, number, f"drop '{drop_text} {unit}' at code {code} is not finite in mV")
    return Row(code, drop_mv, number)


def choose_code(rows, limit_mv=LIMIT_MV):
    if not math.isfinite(limit_mv) or limit_mv <= 0:
        raise ValueError(f"limit {limit_mv} mV is not a positive number")
    drops = {}
    for row in rows:
        if row.code not in CODES or row.code in drops:
            raise ValueError(f"code {row.code} is repeated or outside 0 to 7")
        drops[row.code] = row.drop_mv
    if len(drops) != len(CODES):
        raise ValueError(f"{len(drops)} of 8 codes given")

    rises = tuple(code for code in CODES[1:] if drops[code] > drops[code - 1])
    monotonic = not rises

    # step upward, stop at first pass
    for code in CODES:
        if drops[code] <= limit_mv:
            return Decision(code, False, monotonic, drops[code], code + 1, rises)
    last = CODES[-1]
    return Decision(last, True, monotonic, drops[last], len(CODES), rises)


def report(decision):
    return [
        f"code = {decision.code}",
        f"reject = {int(decision.reject)}",
        f"monotonic = {int(decision.monotonic)}",
        f"drop_mv = {decision.drop_mv!r}",
        f"codes_tried = {decision.codes_tried}",
    ]


def rise_sentence(decision, path):
    return f"{path}: the drop rose from the code below at {describe(decision.rises)}, and code {decision.code} was taken."


def limit_argument(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number of mV")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="tester.py", description="Pick the trim code from a table of drop against code."
    )
    parser.add_argument("table", help="table with the header 'code drop'")
    parser.add_argument(
        "--limit-mv", type=limit_argument, default=LIMIT_MV, help="highest passing drop in mV (150)"
    )
    arguments = parser.parse_args(argv)

    try:
        rows = read_table(arguments.table)
    except TableError as error:
        print(f"tester.py: {error}", file=sys.stderr)
        return 2

    decision = choose_code(rows, arguments.limit_mv)
    print("\n".join(report(decision)))
    if not decision.monotonic:
        print(rise_sentence(decision, arguments.table), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
