import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "offsets" / "spec" / "values.csv"
RECORD = ROOT / "doc" / "wait.md"
PLOT = ROOT / "doc" / "plots" / "wait.png"

CORNERS = ("tt", "slow", "fast", "slow_hot")
LIMIT_NS = 60.0
FIGURES = {
    "wait_first": "first",
    "wait_second": "second",
    "wait_offset": "offset",
    "wait_vgn2_start": "vgn2_start",
    "wait_vgn2_end": "vgn2_end",
    "wait_served": "served",
}


class RecordError(Exception):
    pass


def grid(text):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of numbers") from None
    if not values or sorted(set(values)) != values:
        raise argparse.ArgumentTypeError(f"'{text}' does not rise from one value to the next")
    return values


def place(text):
    fields = text.split()
    if not fields:
        raise ValueError("an empty place")
    settings = dict(field.split("=", 1) for field in fields[1:])
    return fields[0], float(settings["offset"])


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path} ({error.strerror})") from None
    values, netlists = {}, set()
    for number, record in enumerate(records, start=2):
        try:
            where = place(record["where"])
            value = float(record["value"])
            row = record["row"]
            netlists.add(record["netlist"])
        except (KeyError, TypeError, ValueError, AttributeError):
            raise RecordError(f"{path}:{number}: cannot read the line") from None
        if row not in FIGURES:
            continue
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {row} is not finite")
        figures = values.setdefault(where, {})
        if FIGURES[row] in figures:
            raise RecordError(f"{path}:{number}: {row} appears twice at {record['where']}")
        figures[FIGURES[row]] = value
    if not values:
        raise RecordError(f"{path} holds no value of the offset sweep")
    return values, netlists


def sweep(values, offsets):
    # a point whose run failed stays in the record, without figures
    points = {}
    for corner in CORNERS:
        points[corner] = [(offset, values.get((corner, offset))) for offset in offsets]
    return points


def complete(figures):
    return figures is not None and all(name in figures for name in FIGURES.values())


def worst(points):
    measured = [(figures["second"], offset, figures) for offset, figures in points if complete(figures)]
    if not measured:
        return None
    return max(measured, key=lambda item: (item[0], -item[1]))


def shown(value, digits=3):
    return f"{value:.{digits}g}"


def plot(points):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        measured = [(offset, figures["second"]) for offset, figures in points[corner] if complete(figures)]
        if measured:
            axes.plot(*zip(*measured), marker=".", label=corner)
    axes.axhline(LIMIT_NS, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("second input after the first (ns)")
    axes.set_ylabel("second channel's rising delay (ns)")
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def record(points, netlists, offsets, seconds, command):
    netlist = " and ".join(sorted(netlists))
    lines = [
        "# Rising delay while another channel holds the pulse generator",
        "",
        "Two channels of weylift4 rise at code 3, VPP 9 V, each input through the kit's sky130_fd_sc_hd__buf_2 into the"
        " 20 pF and 2 kOhm load, the other two channels held low. The second input follows the first by the offset, which"
        f" steps from {shown(offsets[0])} to {shown(offsets[-1])} ns across the first channel's VGN2 and the meter's reset."
        " A second channel whose READY comes after the grant latch has closed waits for the next VGN2.",
        "",
        f"This record was written by `python3 doc/wait.py` from the run of `{command}`, which took {seconds:.0f} s."
        f" The runs simulated the {netlist} netlist, as signoff's values say. The delay is judged against the"
        f" specification's {LIMIT_NS:g} ns.",
        "",
        "## Worst wait",
        "",
        "| Corner | Worst second delay (ns) | At offset (ns) | Served by VGN2 | Margin (ns) | Failed runs |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        failed = [offset for offset, figures in points[corner] if not complete(figures)]
        found = worst(points[corner])
        failures = ", ".join(shown(offset) for offset in failed) or "none"
        if found is None:
            lines.append(f"| {corner} | none measured | | | | {failures} |")
            continue
        delay, offset, figures = found
        lines.append(
            f"| {corner} | {delay:.1f} | {shown(offset)} | {figures['served']:.0f} | {LIMIT_NS - delay:.1f} | {failures} |"
        )
    lines += ["", "![second channel's rising delay against offset](plots/wait.png)", ""]
    for corner in CORNERS:
        lines += [
            f"## {corner}",
            "",
            "| Offset (ns) | First delay (ns) | Second delay (ns) | VGN2 from first input (ns) | Served by VGN2 |",
            "|---|---|---|---|---|",
        ]
        for offset, figures in points[corner]:
            if not complete(figures):
                lines.append(f"| {shown(offset)} | run failed | | | |")
                continue
            lines.append(
                f"| {shown(offset)} | {figures['first']:.1f} | {figures['second']:.1f} |"
                f" {figures['vgn2_start']:.1f} to {figures['vgn2_end']:.1f} | {figures['served']:.0f} |"
            )
        lines.append("")
    RECORD.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wait.py", description="Write doc/wait.md and its plot from the offset sweep's values.")
    parser.add_argument("--offsets", type=grid, required=True, help="the swept offsets in ns, with commas between them")
    parser.add_argument("--seconds", type=float, required=True, help="run time of the sweep")
    parser.add_argument("--command", required=True, help="the sweep's command line, as run")
    arguments = parser.parse_args(argv)
    try:
        values, netlists = read_values(VALUES)
    except RecordError as error:
        print(f"wait: {error}", file=sys.stderr)
        return 1
    points = sweep(values, arguments.offsets)
    PLOT.parent.mkdir(exist_ok=True)
    plot(points)
    record(points, netlists, arguments.offsets, arguments.seconds, arguments.command)
    failed = [(corner, offset) for corner in CORNERS for offset, figures in points[corner] if not complete(figures)]
    for corner, offset in failed:
        print(f"wait: {corner} offset={offset:g} has no complete run", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
