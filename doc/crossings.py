import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "doc"))

import results_table
from simulation import FIGURE

CONFIG = "signoff/weylift_crossings.toml"
LIMITS = ROOT / "signoff" / "weylift_crossings.limits.toml"
RUNS = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.md"

# benches that use no {vdd} run one crossing at a time, each in a folder of its own
ACROSS = ("tb_translator", "tb_channel", "tb_pulse", "tb_gp6_step")
ALONE = ("tb_deadtime", "tb_outpair")
BENCHES = ("tb_translator", "tb_deadtime", "tb_channel", "tb_pulse", "tb_gp6_step", "tb_outpair")
ROW_BENCHES = ("trimmed_part", "tb_static")

# levels of the drawn core's function rows: gp6 2.5 V below VPP after a rising sequence, within 0.4 V after a falling one
STEP_LEAST_V = 2.5
RETURN_MOST_V = 0.4


class RecordError(Exception):
    pass


def value(text):
    try:
        number = float(text)
    except ValueError:
        return None
    return number if math.isfinite(number) else None


def read_figures(path):
    # Each echoed "name = value" line of the run is a figure. ngspice echoes an empty value for a measure that
    # found nothing, which stays in as None so that the record shows it as not measured. A line with more
    # than one word after the sign is a measure's own report, not a figure.
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path} ({error.strerror})") from None
    figures = {}
    for line in text.split("\n"):
        match = FIGURE.fullmatch(line.strip())
        if not match or len(match.group(2).split()) > 1:
            continue
        name = match.group(1)
        if name in figures:
            raise RecordError(f"{path}: {name} is printed twice")
        figures[name] = value(match.group(2).strip())
    if not figures:
        raise RecordError(f"{path} holds no figure")
    return figures


def run_log(bench, corner):
    folder = "blocks" if bench in ACROSS else corner
    return RUNS / folder / "spec" / bench / corner / "run.log"


def corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def measured(figures, *names):
    return all(figures.get(name) is not None for name in names)


def flag(figures, name, wanted):
    return figures.get(name) is not None and figures[name] == wanted


def checks(bench, figures, vddl):
    if bench == "tb_translator":
        return [
            ("Y and YB follow IN", measured(figures, "tpd_rise_ns", "tpd_fall_ns", "tpd_yb_rise_ns", "tpd_yb_fall_ns")),
            ("a trim bit settles", measured(figures, "trim_settle_ns")),
            (
                "Y rests low and YB high without VDD",
                measured(figures, "y_unpowered_v", "yb_unpowered_v")
                and figures["y_unpowered_v"] < 0.1 * vddl
                and figures["yb_unpowered_v"] > 0.9 * vddl,
            ),
        ]
    if bench == "tb_deadtime":
        return [
            ("both dead times measured", measured(figures, "td_rise_ns", "td_fall_ns")),
            ("GN3 and PON never both high", flag(figures, "overlap_ok", 1)),
            ("PON waits for VGN1 low and then holds", flag(figures, "pon_blocked_ok", 1) and flag(figures, "pon_held_ok", 1)),
            ("short pulses leave a valid state", flag(figures, "short_pulses_ok", 1)),
        ]
    if bench == "tb_channel":
        return [
            ("VGN1 on both edges, VGN2 after it", measured(figures, "tau1_rise_ns", "tau1_fall_ns", "tau2_ns", "min_tau1_ns") and flag(figures, "overlap_ns", 0)),
            (
                "READY set after the gap, cleared by the grant and not set again",
                measured(figures, "ready_gap_ns", "ready_clear_ns", "ready_served_v")
                and figures["ready_gap_ns"] > 0
                and figures["ready_served_v"] < vddl / 2,
            ),
            ("lines cut by a falling PON", flag(figures, "line_cut_ok", 1)),
            ("one pulse of each per edge", measured(figures, "vgn_again_v") and figures["vgn_again_v"] < vddl / 2),
        ]
    if bench == "tb_pulse":
        return [
            ("VGN2 ended by the trip", measured(figures, "vgn2_width_ns", "meter_reset_ns", "trip_to_lines_off_ns")),
            ("grant latch closed before the lines move", measured(figures, "grant_margin_ns") and figures["grant_margin_ns"] > 0),
            (
                "a late channel served by the next VGN2, two together by one, a falling PON cut inside it",
                flag(figures, "wait_served_ok", 1) and flag(figures, "both_served_ok", 1) and flag(figures, "cut_inside_ok", 1),
            ),
        ]
    if bench == "tb_gp6_step":
        return [
            (
                f"gp6 at least {STEP_LEAST_V:g} V below VPP, then back within {RETURN_MOST_V:g} V",
                measured(figures, "gp6_step_v", "gp6_return_v")
                and figures["gp6_step_v"] >= STEP_LEAST_V
                and figures["gp6_return_v"] <= RETURN_MOST_V,
            ),
        ]
    if bench == "tb_outpair":
        return [("OUT within 10% of its rail after each gate edge, of 4", flag(figures, "edges_ok", 4))]
    raise RecordError(f"no function check for {bench}")


def shown(figure):
    return "not measured" if figure is None else f"{figure:.4g}"


def read_rows():
    path = RUNS / "rows" / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path} ({error.strerror})") from None
    values, netlists = {}, set()
    for record in records:
        try:
            corner = record["where"].split()[0]
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
            netlists.add(record["netlist"])
        except (KeyError, IndexError, TypeError, ValueError):
            raise RecordError(f"{path}: cannot read the line {record}") from None
    if not values:
        raise RecordError(f"{path} holds no value")
    return values, netlists


def write(lines, problems):
    RECORD.write_text("\n".join(lines) + "\n")
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main():
    problems = []
    crossing_list = corners()
    names = [corner["name"] for corner in crossing_list]
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"].split(".")[0] in ROW_BENCHES]

    figures, failures = {}, []
    for bench in BENCHES:
        for corner in crossing_list:
            try:
                figures[bench, corner["name"]] = read_figures(run_log(bench, corner["name"]))
            except RecordError as error:
                problems.append(str(error))
                figures[bench, corner["name"]] = {}

    lines = [
        "# Crossings record",
        "",
        "Generated by `python3 doc/crossings.py` from the runs of `make crossings`.",
        "",
        f"Each block's shortest bench runs once at each of the eight crossings of {CONFIG}, which lie beyond the three sign-off corners. "
        "The specification's rows for the whole part at the same crossings come from trimmed_part and tb_static, which CI runs through the same configuration. "
        "Every figure below is from the schematic netlists with estimated wire loads, none from the model or an extracted layout.",
        "",
        "| Crossing | Process | VDD (V) | VDDL (V) | VPP (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in crossing_list:
        passives = corner.get("res", "typical")
        lines.append(
            f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['params']['vddl']:g} | "
            f"{corner['params']['vpp']:g} | {corner['temp']:g} | {passives} |"
        )
    lines += [
        "",
        "The block benches run at the VPP of the crossing, and the rows at VPP 6 and 9 V.",
        "",
        "## Runs",
        "",
        "| Benches | Command |",
        "|---|---|",
        f"| {', '.join(ACROSS)} | `signoff sim {CONFIG} {' '.join(ACROSS)} --corner {','.join(names)} --schematic --samples 0 -j JOBS --out build/crossings/blocks` |",
        f"| {', '.join(ALONE)} | `signoff sim {CONFIG} {' '.join(ALONE)} --corner CROSSING --schematic --samples 0 -j 2 --out build/crossings/CROSSING`, once for each crossing |",
        f"| {', '.join(ROW_BENCHES)} | `signoff sim {CONFIG} {' '.join(ROW_BENCHES)} --schematic --samples 0 -j JOBS --out build/crossings/rows` |",
        "",
        f"{', '.join(ALONE)} run one crossing at a time because their decks use no {{vdd}}, and signoff refuses such a deck across corners of different VDD.",
        "",
        "## Function",
        "",
        "| Bench | Check | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for bench in BENCHES:
        results = [checks(bench, figures[bench, corner["name"]], corner["params"]["vddl"]) for corner in crossing_list]
        for k, (check, _) in enumerate(results[0]):
            cells = []
            for corner, result in zip(crossing_list, results):
                ok = result[k][1]
                cells.append("works" if ok else "fails")
                if not ok:
                    failures.append(f"{bench} at {corner['name']}: {check}")
            lines.append(f"| {bench} | {check} | " + " | ".join(cells) + " |")
    lines.append("")
    if failures:
        lines.append("The following checks fail, so these blocks stop working at these crossings:")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Every block works at every crossing.")

    lines += ["", "## Block figures", ""]
    for bench in BENCHES:
        order = []
        for corner in names:
            order += [name for name in figures[bench, corner] if name not in order]
        lines += [f"### {bench}", "", "| Figure | Netlist | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
        for name in order:
            cells = []
            for corner in names:
                if name not in figures[bench, corner]:
                    cells.append("no run" if not figures[bench, corner] else "not printed")
                    continue
                cells.append(shown(figures[bench, corner][name]))
                if figures[bench, corner][name] is None:
                    problems.append(f"{bench} at {corner}: {name} was not measured")
            lines.append(f"| {name} | schematic | " + " | ".join(cells) + " |")
        lines.append("")

    lines += [
        "## Specification rows",
        "",
        "Each crossing column gives the worst value over VPP 6 and 9 V, with the code that the tester emulation picked at 27 C for the crossing's process.",
        "",
    ]
    try:
        values, netlists = read_rows()
    except RecordError as error:
        problems.append(str(error))
        values, netlists = {}, set()
    if netlists - {"schematic"}:
        problems.append(f"the rows ran on {', '.join(sorted(netlists))}, not on the schematic alone")
    lines += ["| Row | Limit | Netlist | " + " | ".join(names) + " | Status |", "|---|---|---|" + "---|" * len(names) + "---|"]
    for row in rows:
        found = [values.get((row["name"], corner), []) for corner in names]
        for corner, at in zip(names, found):
            if not at:
                problems.append(f"{row['name']} has no value at {corner}")
        every = [value for at in found for value in at]
        cells = " | ".join(results_table.cell(at, row, corner) for at, corner in zip(found, names))
        netlist = ", ".join(sorted(netlists)) or "none"
        lines.append(f"| {row['name']} | {results_table.limit(row)} | {netlist} | {cells} | {results_table.status(every, row)} |")
    return write(lines, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
