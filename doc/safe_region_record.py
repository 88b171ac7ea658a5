import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/safe_region.toml"
VALUES = ROOT / "build" / "safe_region" / "spec" / "values.csv"
RECORD = ROOT / "doc" / "safe_region.md"
PLOT = ROOT / "doc" / "plots" / "safe_region.png"

CORNERS = ("tt", "slow", "fast")
VPPS = (6.0, 9.0)
DESIGN = {"c1_side": 27.0, "start_length": 7.0}
COLUMNS = {
    "safe_bbm_fall": "bbm fall (ns)",
    "safe_bbm_rise": "bbm rise (ns)",
    "safe_gate_stress": "stress (V)",
    "safe_drop": "drop (mV)",
    "safe_charge_overhead": "overhead (%)",
    "safe_trim": "reject",
}


class RecordError(Exception):
    pass


def criteria(config):
    rows = tomllib.loads(Path(config).read_text())["spec"]
    judged = [row for row in rows if "min" in row or "max" in row]
    if [row["name"] for row in judged] != list(COLUMNS):
        raise RecordError(f"{config} judges {', '.join(row['name'] for row in judged)}, not {', '.join(COLUMNS)}")
    return judged


def where(text):
    fields = text.split()
    if not fields:
        raise ValueError("an empty place")
    settings = dict(field.split("=", 1) for field in fields[1:])
    return fields[0], float(settings["c1_side"]), float(settings["start_length"]), float(settings["vpp"])


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path} ({error.strerror})") from None
    values = {}
    for number, record in enumerate(records, start=2):
        try:
            place = where(record["where"])
            value = float(record["value"])
            row = record["row"]
            netlist = record["netlist"]
        except (KeyError, TypeError, ValueError, AttributeError):
            raise RecordError(f"{path}:{number}: cannot read the line") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {row} is not finite")
        if netlist != "schematic":
            raise RecordError(f"{path}:{number}: {row} ran on the {netlist}, not on the schematic")
        if row in values.setdefault(place, {}):
            raise RecordError(f"{path}:{number}: {row} appears twice at {record['where']}")
        values[place][row] = value
    if not values:
        raise RecordError(f"{path} holds no value")
    return values


def worst(found, row):
    return min(found) if "min" in row else max(found)


def met(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def judge(by_vpp, rows):
    # by_vpp maps each VPP to the point's values there; a missing value fails the point
    failed = [f"no run at {vpp:g} V" for vpp in VPPS if not by_vpp.get(vpp)]
    worst_values = {}
    for row in rows:
        found = {vpp: by_vpp[vpp].get(row["name"]) for vpp in VPPS if by_vpp.get(vpp)}
        present = [value for value in found.values() if value is not None]
        worst_values[row["name"]] = worst(present, row) if present else None
        for vpp, value in found.items():
            if value is None:
                failed.append(f"{row['name']} not measured at {vpp:g} V")
            elif not met(value, row):
                failed.append(f"{row['name']} at {vpp:g} V")
    return not failed, failed, worst_values


def coordinate(by_vpp, name, pick):
    found = [values[name] for values in by_vpp.values() if name in values]
    return pick(found) if found else None


def points(values, rows, sides, lengths):
    result = []
    for corner in CORNERS:
        for side in sides:
            for length in lengths:
                by_vpp = {vpp: values.get((corner, side, length, vpp), {}) for vpp in VPPS}
                safe, failed, worst_values = judge(by_vpp, rows)
                result.append(
                    {
                        "corner": corner,
                        "c1_side": side,
                        "start_length": length,
                        "c1_pf": coordinate(by_vpp, "safe_c1", max),
                        "gap_ns": coordinate(by_vpp, "safe_gap", min),
                        "code": coordinate(by_vpp, "safe_code", max),
                        "safe": safe,
                        "failed": failed,
                        "worst": worst_values,
                    }
                )
    return result


def criterion(failure):
    return failure.split(" at ")[0].split(" not measured")[0]


def bound(found, corner):
    # the smallest side from which every larger side is safe at every gap of the corner
    here = [point for point in found if point["corner"] == corner]
    sides = sorted({point["c1_side"] for point in here})
    safe_from = None
    for side in reversed(sides):
        if not all(point["safe"] for point in here if point["c1_side"] == side):
            break
        safe_from = side
    if safe_from is None:
        return None
    chosen = [point for point in here if point["c1_side"] >= safe_from]
    least = min(point["c1_pf"] for point in chosen if point["c1_side"] == safe_from)
    gaps = [point["gap_ns"] for point in chosen]
    return least, min(gaps), max(gaps)


def shown(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def plot(found):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(7.5, 2.6), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        here = [point for point in found if point["corner"] == corner and point["gap_ns"] is not None and point["c1_pf"] is not None]
        for safe, marker, color, label in ((True, "o", "tab:green", "safe"), (False, "x", "tab:red", "unsafe")):
            chosen = [point for point in here if point["safe"] == safe]
            axis.scatter([p["gap_ns"] for p in chosen], [p["c1_pf"] for p in chosen], marker=marker, color=color, s=22, label=label)
        design = [point for point in here if point["c1_side"] == DESIGN["c1_side"] and point["start_length"] == DESIGN["start_length"]]
        axis.scatter([p["gap_ns"] for p in design], [p["c1_pf"] for p in design], marker="s", facecolors="none", edgecolors="black", s=90, label="design")
        axis.axvline(0, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("VGN1 falling to VGN2 rising (ns)", fontsize=8)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("C1 (pF)", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=3, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.9))
    figure.savefig(PLOT)
    plt.close(figure)


def record(found, rows, sides, lengths, seconds, command):
    safe_count = sum(point["safe"] for point in found)
    design = [point for point in found if point["c1_side"] == DESIGN["c1_side"] and point["start_length"] == DESIGN["start_length"]]
    limits = ", ".join(
        f"{row['name']} {'at least' if 'min' in row else 'at most'} {row.get('min', row.get('max')):g} {row.get('unit', '')}".strip()
        for row in rows
    )
    lines = [
        "# Safe timing region",
        "",
        "Generated by `python3 doc/safe_region_record.py` from the values of `make safe-region`.",
        "",
        "The sweep moves C1 and the gap from the end of the rising VGN1 to the start of VGN2, and judges the whole trimmed part at each point, "
        "after the safe timing region of the dynamic charge control paper (A low-power level-up shifter with dynamic charge control and break-before-make, Section III.A). "
        "C1 is set by c1_side, the side of each of the level-up stage's three MIM units, and the gap by start_length, the gate length of the channel sequencer's start-delay capacitor, which sets READY. "
        f"The design point is a side of {DESIGN['c1_side']:g} um and a length of {DESIGN['start_length']:g} um. "
        "Each point runs the tester emulation at 27 C and nominal supplies with its own C1 and gap, then measures the part at the corner at the code picked, with trimmed_part's stimulus and measurement. "
        "C1 is measured at each corner on three separate units of the same side, and the gap is read through half VDDL on each rising edge, the shortest kept.",
        "",
        f"A point is safe when every one of these holds at VPP 6 and 9 V: {limits}. A reject of 1 means that no code gave 150 mV or less in the tester emulation.",
        "",
        "## Run",
        "",
        f"`{command}`, on the schematic netlists with estimated wire loads, without mismatch. "
        f"The corners are tt, slow and fast of signoff/weylift.limits.toml, with VPP 6 and 9 V. "
        f"The grid is c1_side {', '.join(f'{side:g}' for side in sides)} um by start_length {', '.join(f'{length:g}' for length in lengths)} um, "
        f"{len(found) * len(VPPS)} runs in {seconds / 60:.0f} minutes. "
        "Every figure here is from the schematic, none from the model or an extracted layout.",
        "",
        "![safe region](plots/safe_region.png)",
        "",
        "## Result",
        "",
        f"{safe_count} of {len(found)} points are safe at every VPP.",
    ]
    counts = {}
    for point in found:
        for name in {criterion(failure) for failure in point["failed"]}:
            counts[name] = counts.get(name, 0) + 1
    if counts:
        lines[-1] += " The unsafe points fail on " + ", ".join(f"{name} ({count} points)" for name, count in sorted(counts.items())) + "."
    for corner in CORNERS:
        region = bound(found, corner)
        if region is None:
            lines.append(f"At {corner}, no C1 of the grid is safe at every gap.")
        else:
            lines.append(f"At {corner}, every point from C1 of {region[0]:.3g} pF up is safe, at every gap from {region[1]:.3g} to {region[2]:.3g} ns.")
    for point in design:
        state = "safe" if point["safe"] else "unsafe, with " + "; ".join(point["failed"])
        lines.append(f"At {point['corner']}, the design point has C1 of {shown(point['c1_pf'])} pF and a gap of {shown(point['gap_ns'])} ns, and is {state}.")
    lines += [
        "",
        "## Points",
        "",
        "Each criterion column gives the worst value over VPP 6 and 9 V. The gap is the shorter of the two, and the code is the one that the tester emulation picked.",
        "",
        "| Corner | c1_side (um) | C1 (pF) | start_length (um) | Gap (ns) | Code | " + " | ".join(COLUMNS[row["name"]] for row in rows) + " | Safe | Failed |",
        "|---|---|---|---|---|---|" + "---|" * len(rows) + "---|---|",
    ]
    for point in found:
        cells = " | ".join(shown(point["worst"][row["name"]]) for row in rows)
        lines.append(
            f"| {point['corner']} | {point['c1_side']:g} | {shown(point['c1_pf'])} | {point['start_length']:g} | {shown(point['gap_ns'])} | "
            f"{shown(point['code'])} | {cells} | {'yes' if point['safe'] else 'no'} | {'; '.join(point['failed']) or 'none'} |"
        )
    RECORD.write_text("\n".join(lines) + "\n")


def grid(text):
    values = [float(field) for field in text.split(",")]
    if not values or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"'{text}' is no list of distinct numbers")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="safe_region_record.py", description="Judge the safe-region sweep, plot it and write its record.")
    parser.add_argument("--c1-side", type=grid, required=True, help="the swept sides, with commas between them")
    parser.add_argument("--start-length", type=grid, required=True, help="the swept lengths, with commas between them")
    parser.add_argument("--seconds", type=float, required=True, help="run time of the sweep")
    parser.add_argument("--command", required=True, help="the sweep's command line, as run")
    arguments = parser.parse_args(argv)
    try:
        rows = criteria(ROOT / CONFIG)
        found = points(read_values(VALUES), rows, arguments.c1_side, arguments.start_length)
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"safe_region: {error}", file=sys.stderr)
        return 1
    PLOT.parent.mkdir(exist_ok=True)
    plot(found)
    record(found, rows, arguments.c1_side, arguments.start_length, arguments.seconds, arguments.command)
    unmeasured = [point for point in found if any(("not measured" in failure or "no run" in failure) for failure in point["failed"])]
    for point in unmeasured:
        print(f"safe_region: {point['corner']} c1_side={point['c1_side']:g} start_length={point['start_length']:g} has no complete run", file=sys.stderr)
    return 1 if unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
