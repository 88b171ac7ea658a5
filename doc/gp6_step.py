import re
import sys
import tomllib
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from crossings import RecordError, read_figures

RUNS = ROOT / "build" / "gp6_step"
RECORD = ROOT / "doc" / "gp6_step.md"
FIGURE = "gp6_step_v"
WIDTH = "vgn2_width_ns"
AIM_V = 0.3

# each process from the configuration whose corner carries it, with the run folder of that configuration
SOURCES = {
    "signoff": ("signoff/weylift.toml", ROOT / "signoff" / "weylift.limits.toml", ("tt", "slow", "fast")),
    "crossings": ("signoff/weylift_crossings.toml", ROOT / "signoff" / "weylift_crossings.limits.toml", ("sf", "fs")),
}
VPPS = (6.0, 7.5, 9.0)
VDDLS = (4.5, 5.0, 5.5)
TEMPS = (0.0, 27.0, 70.0)
TERMS = {"VPP": 0, "VDDL": 1, "temperature": 2}

TITLE = re.compile(r"\* run at (\S+),")
PARAM = re.compile(r"\.param (vddl|vpp)=(\S+)$")
TEMP = re.compile(r"\.temp (\S+)$")


def conditions(deck):
    # the process and conditions as the run's own deck states them, so that no folder name is trusted
    try:
        lines = Path(deck).read_text().split("\n")
    except OSError as error:
        raise RecordError(f"cannot read {deck} ({error.strerror})") from None
    title = TITLE.match(lines[0]) if lines else None
    found = {}
    for line in lines:
        for pattern, key in ((PARAM, None), (TEMP, "temp")):
            match = pattern.match(line.strip())
            if match:
                name = key or match.group(1)
                try:
                    value = float(match.groups()[-1])
                except ValueError:
                    raise RecordError(f"{deck}: {name} is not a number") from None
                # signoff repeats the corner's parameters after the deck, so only a second, different value is an error
                if found.get(name, value) != value:
                    raise RecordError(f"{deck}: {name} is set twice, to different values")
                found[name] = value
    if not title or set(found) != {"vpp", "vddl", "temp"}:
        raise RecordError(f"{deck}: cannot read the corner, VPP, VDDL and temperature")
    return title.group(1), found["vpp"], found["vddl"], found["temp"]


def read_steps(folder):
    steps, widths = {}, {}
    for deck in sorted(Path(folder).glob("spec/tb_gp6_step/*/run.sp")):
        place = conditions(deck)
        figures = read_figures(deck.parent / "run.log")
        if place in steps:
            raise RecordError(f"{deck}: a second run at {place}")
        steps[place] = figures.get(FIGURE)
        widths[place] = figures.get(WIDTH)
    return steps, widths


def stress_limit():
    rows = tomllib.loads((ROOT / "signoff" / "weylift.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "gate_stress")


def spread(values):
    return max(values) - min(values)


def terms(steps, corner):
    # each term is the largest spread of the step as one quantity crosses its range with the other two held
    axes = (VPPS, VDDLS, TEMPS)
    result = {}
    for term, index in TERMS.items():
        held = [axis for k, axis in enumerate(axes) if k != index]
        worst = 0.0
        for fixed in product(*held):
            values = []
            for moving in axes[index]:
                point = list(fixed)
                point.insert(index, moving)
                values.append(steps[(corner, *point)])
            worst = max(worst, spread(values))
        result[term] = worst
    return result


def processes():
    found = []
    for folder, (config, limits, names) in SOURCES.items():
        corners = {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
        for name in names:
            found.append((folder, config, corners[name]))
    return found


def main():
    problems = []
    steps, widths = {}, {}
    try:
        for folder in SOURCES:
            found, found_widths = read_steps(RUNS / folder)
            steps.update(found)
            widths.update(found_widths)
        chosen = processes()
        limit = stress_limit()
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"gp6_step: {error}", file=sys.stderr)
        return 1

    for _, _, corner in chosen:
        for vpp, vddl, temp in product(VPPS, VDDLS, TEMPS):
            if steps.get((corner["process"], vpp, vddl, temp)) is None:
                problems.append(f"{corner['name']} at VPP {vpp:g} V, VDDL {vddl:g} V and {temp:g} C has no step")
    if problems:
        for problem in problems:
            print(f"gp6_step: {problem}", file=sys.stderr)
        return 1

    summary = []
    for _, _, corner in chosen:
        name = corner["process"]
        values = [steps[(name, *point)] for point in product(VPPS, VDDLS, TEMPS)]
        summary.append((corner, min(values), max(values), terms(steps, name)))
    movement = max(high - low for _, low, high, _ in summary)
    met = all(high - low <= AIM_V for _, low, high, _ in summary)
    largest = max(TERMS, key=lambda term: max(found[term] for _, _, _, found in summary))

    at = "--at vpp=6,7.5,9 --at vddl=4.5,5.0,5.5 --at temp=0,27,70"
    lines = [
        "# gp6 step against supply and temperature",
        "",
        "Generated by `python3 doc/gp6_step.py` from the runs of `make gp6-step`.",
        "",
        "The charge meter sets the gp6 step at a fixed code, so the step should barely move with VPP, VDDL and temperature, "
        f"and the design aims at no more than {AIM_V:g} V of movement at each process. "
        "tb_gp6_step runs the whole part at code 3 and reads VPP minus Vgp6 2 us after its second rising edge (gp6_step_v). "
        "Every figure here is from the schematic netlists with estimated wire loads, none from the model or an extracted layout.",
        "",
        "## Runs",
        "",
        "| Processes | Command |",
        "|---|---|",
    ]
    for folder, (config, _, names) in SOURCES.items():
        lines.append(
            f"| {', '.join(names)} | `signoff sim {config} tb_gp6_step --corner {','.join(names)} {at} --schematic --samples 0 -j 3 --out build/gp6_step/{folder}` |"
        )
    lines += [
        "",
        "VPP, VDDL and temperature are swept at each corner, while VDD and the passives follow the corner:",
        "",
        "| Corner | Process | VDD (V) | Passives |",
        "|---|---|---|---|",
    ]
    for _, _, corner in chosen:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner.get('res', 'typical')} |")
    lines += [
        "",
        "## Movement",
        "",
        "Each term is the largest spread of the step as that one quantity crosses its range with the other two held, over every setting of the other two.",
        "",
        "| Process | Smallest step (V) | Largest step (V) | Movement (V) | VPP term (V) | VDDL term (V) | Temperature term (V) | Aim met |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, low, high, found in summary:
        lines.append(
            f"| {corner['process']} | {low:.3f} | {high:.3f} | {high - low:.3f} | {found['VPP']:.3f} | {found['VDDL']:.3f} | "
            f"{found['temperature']:.3f} | {'yes' if high - low <= AIM_V else 'no'} |"
        )
    verdict = "met at every process" if met else "not met"
    swept = {corner["process"] for _, _, corner in chosen}
    beyond = [(place, step) for place, step in sorted(steps.items()) if place[0] in swept and step > limit]
    lines += [
        "",
        f"The largest movement is {movement:.3f} V, so the {AIM_V:g} V aim is {verdict}. The largest term is {largest}.",
        "",
        "## Points beyond the gate stress limit",
        "",
    ]
    if beyond:
        lines += [
            f"At these points the step exceeds the specification's {limit:g} V gate stress limit. "
            "A VGN2 as long as the input's high time means that the charge meter never ended it.",
            "",
            "| Process | VPP (V) | VDDL (V) | Temperature (C) | Step (V) | VGN2 width of the second edge (ns) |",
            "|---|---|---|---|---|---|",
        ]
        for (corner, vpp, vddl, temp), step in beyond:
            width = widths.get((corner, vpp, vddl, temp))
            lines.append(f"| {corner} | {vpp:g} | {vddl:g} | {temp:g} | {step:.3f} | {'not measured' if width is None else f'{width:.4g}'} |")
    else:
        lines.append(f"No point exceeds the specification's {limit:g} V gate stress limit.")
    lines += ["", "## Step at each point", ""]
    for _, _, corner in chosen:
        name = corner["process"]
        lines += [
            f"### {corner['process']}",
            "",
            "| VDDL (V) | Temperature (C) | " + " | ".join(f"VPP {vpp:g} V" for vpp in VPPS) + " |",
            "|---|---|" + "---|" * len(VPPS),
        ]
        for vddl, temp in product(VDDLS, TEMPS):
            cells = " | ".join(f"{steps[(name, vpp, vddl, temp)]:.3f}" for vpp in VPPS)
            lines.append(f"| {vddl:g} | {temp:g} | {cells} |")
        lines.append("")
    RECORD.write_text("\n".join(lines).rstrip("\n") + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
