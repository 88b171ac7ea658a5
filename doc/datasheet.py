import argparse
import json
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "trim"))

import results_table as results
import tester

CONFIGURATIONS = ("weylift", "weylift_crossings", "weylift_core")
RECORDS = ("crossings", "safe_region", "long_hold", "gp6_step")
FIGURE = re.compile(r"([a-z][a-z0-9_]*)\s*=\s+(\S+)")
AT = re.compile(r"vpp_(?P<vpp>[0-9.]+)(?:_sample_(?P<sample>[0-9]+))?")
CORE = ("weylift_levelup", "weylift_outpair")


class DatasheetError(Exception):
    pass


class Run(NamedTuple):
    corner: str
    vpp: float
    sample: int
    figures: dict
    folder: Path


class Item(NamedTuple):
    bench: str
    figure: str
    parameter: str
    condition: str
    unit: str


# reading the runs


def read_figures(path):
    # echo lines and meas lines both print "name = value", and a deck may print a name once for each pass of a loop
    figures = {}
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror})") from None
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} is printed as {word}")
        figures.setdefault(name, []).append(value)
    return figures


def figure_of(run, figure):
    found = run.figures.get(figure, [])
    if len(found) > 1:
        raise DatasheetError(f"{run.folder} prints {figure} {len(found)} times")
    return found[0] if found else None


def parse_run_name(name, corners):
    for corner in sorted(corners, key=len, reverse=True):
        if name.startswith(corner + "_"):
            match = AT.fullmatch(name[len(corner) + 1 :])
            if match:
                return corner, float(match["vpp"]), int(match["sample"] or 0)
    raise DatasheetError(f"run folder {name} names no corner and VPP of the configuration")


def bench_runs(spec, bench, corners):
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise DatasheetError(f"no runs of {bench} in {spec}")
    runs = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, vpp, sample = parse_run_name(run.name, corners)
        logs = [run / name for name in ("run.log", "command.log") if (run / name).is_file()]
        if not logs:
            raise DatasheetError(f"{run} holds no run.log or command.log")
        runs.append(Run(corner, vpp, sample, read_figures(logs[0]), run))
    if not runs:
        raise DatasheetError(f"{folder} holds no run")
    return runs


class Configuration:
    def __init__(self, name, runs_folder, root=ROOT, allow_missing=False):
        self.name = name
        self.missing = set() if allow_missing else None
        self.folder = Path(runs_folder) / name
        self.spec = self.folder / "spec"
        self.configuration, self.limits = results.configuration_of(name, root)
        self.rows = self.limits.get("spec", []) + self.configuration.get("spec", [])
        self.corners = {corner["name"]: corner for corner in self.limits.get("corner", [])}
        try:
            self.report = json.loads((self.folder / "report.json").read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"cannot read the report of {name} in {self.folder} ({error})") from None
        try:
            self.values, self.kinds = results.read_values(self.spec / "values.csv")
        except results.TableError as error:
            raise DatasheetError(str(error)) from None
        self.cache = {}

    def runs(self, bench):
        if bench not in self.cache:
            self.cache[bench] = bench_runs(self.spec, bench, self.corners)
        return self.cache[bench]

    def has_runs(self, bench):
        return (self.spec / bench).is_dir()

    def netlist(self, bench):
        extracted = results.extracted_cells(self.spec / bench)
        label = results.configured_label(bench, self.configuration, extracted)
        if label:
            return label
        return results.extracted_label(self.configuration) if extracted else "schematic"

    def extracted(self):
        found = set()
        for bench in self.configuration.get("bench", []):
            found |= results.extracted_cells(self.spec / bench["name"])
        return found

    def row_kinds(self):
        return results.run_kinds(self.spec, self.rows, self.kinds, self.configuration)


# numbers


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def values_at(runs, figure, corner, vpp, samples=False, missing=None):
    # with a missing set, a figure that a run did not print is noted there instead of failing
    found = []
    for run in runs:
        if run.corner == corner and run.vpp == vpp and (run.sample > 0) == samples:
            value = figure_of(run, figure)
            if value is not None:
                found.append(value)
            elif missing is None:
                raise DatasheetError(f"{run.folder} prints no {figure}")
            else:
                missing.add(f"{run.folder.parent.name}.{figure}")
                return []
    return found


def common_vpps(runs, corners):
    sets = [{run.vpp for run in runs if run.corner == corner and run.sample == 0} for corner in corners]
    return sorted(set.intersection(*sets)) if sets and all(sets) else []


def covering_row(rows, bench, figure, vpp, corners, samples=False, stretch=False):
    for row in rows:
        if row.get("figure") != f"{bench}.{figure}" or bool(row.get("stretch")) != stretch:
            continue
        if bool(row.get("samples")) != samples:
            continue
        at = row.get("at", {}).get("vpp")
        if at is not None and vpp not in (at if isinstance(at, list) else [at]):
            continue
        if any(corner not in row.get("corners", corners) for corner in corners):
            continue
        return row
    return None


def extreme(pairs, pick):
    value, corner = pick(pairs, key=lambda pair: pair[0])
    if all(other == value for other, _ in pairs):
        return number(value)
    return f"{number(value)} ({corner})"


# markdown records


def markdown_tables(text):
    tables, heading, lines = [], "", text.split("\n")
    k = 0
    while k < len(lines):
        line = lines[k].strip()
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
        if line.startswith("|") and k + 1 < len(lines) and set(lines[k + 1].replace("|", "").strip()) <= set("-: "):
            header = [cell.strip() for cell in line.strip("|").split("|")]
            rows = []
            k += 2
            while k < len(lines) and lines[k].strip().startswith("|"):
                cells = [cell.strip() for cell in lines[k].strip().strip("|").split("|")]
                if len(cells) != len(header):
                    raise DatasheetError(f"a row of the table under '{heading}' has {len(cells)} cells, not {len(header)}")
                rows.append(dict(zip(header, cells)))
                k += 1
            tables.append((heading, header, rows))
            continue
        k += 1
    return tables


def table_under(text, heading, record, first_column=None):
    for found, header, rows in markdown_tables(text):
        if found == heading and (first_column is None or header[0] == first_column):
            return rows
    raise DatasheetError(f"{record} has no table under '{heading}'")


def read_record(name, root=ROOT):
    path = root / "doc" / f"{name}.md"
    try:
        return path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the {name} record {path} ({error.strerror})") from None


def sentence(text, pattern, record):
    match = re.search(pattern, text)
    if not match:
        raise DatasheetError(f"{record} has no line matching '{pattern}'")
    return match


def as_float(text, record):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{record}: '{text}' is not a number") from None


def crossing_figure(text, bench, figure):
    rows = table_under(text, bench, "the crossings record", "Figure")
    for row in rows:
        if row["Figure"] == figure:
            return {name: as_float(value, "the crossings record") for name, value in row.items() if name not in ("Figure", "Netlist")}
    raise DatasheetError(f"the crossings record gives no {figure} for {bench}")


# what the datasheet shows


TIMING = [
    Item("trimmed_part", "tpd_rise_ns", "Propagation delay, rising", "IN 50 % to OUT 50 %", "ns"),
    Item("trimmed_part", "tpd_fall_ns", "Propagation delay, falling", "IN 50 % to OUT 50 %", "ns"),
    Item("trimmed_part", "out_rise_ns", "OUT rise time", "10 to 90 % of VPP at the pin", "ns"),
    Item("trimmed_part", "out_fall_ns", "OUT fall time", "90 to 10 % of VPP at the pin", "ns"),
    Item("trimmed_part", "bbm_fall_ns", "Break-before-make, falling edge", "gp6 within 0.4 V of VPP to GN3 at 0.5 V", "ns"),
    Item("trimmed_part", "bbm_rise_ns", "Break-before-make, rising edge", "GN3 below 0.5 V to gp6 at VPP minus 1 V", "ns"),
]

OUTPUT = [
    Item("trimmed_part", "drop_mv", "VPP-to-OUT drop", "1 mA sunk, end of a 200 us high hold", "mV"),
    Item("trimmed_part", "stress_v", "Gate stress, VPP minus Vgp6", "highest over the rising edge and the hold", "V"),
    Item("trimmed_part", "vgs_low_v", "Output PMOS gate drive with OUT low", "from GN3 rising, falling-edge feedthrough included", "V"),
]

SUPPLY = [
    Item("tb_static", "ivpp_low_na", "VPP static current, IN low", "settled, worse of codes 0 and 7", "nA"),
    Item("tb_static", "ivpp_high_na", "VPP static current, IN high", "settled, worse of codes 0 and 7", "nA"),
    Item("tb_static", "ivddl_low_na", "VDDL static current, IN low", "settled, worse of codes 0 and 7", "nA"),
    Item("tb_static", "ivddl_high_na", "VDDL static current, IN high", "settled, worse of codes 0 and 7", "nA"),
    Item("tb_static", "ivdd_low_na", "VDD static current, IN low", "settled, worse of codes 0 and 7", "nA"),
    Item("tb_static", "ivdd_high_na", "VDD static current, IN high", "settled, worse of codes 0 and 7", "nA"),
    Item("trimmed_part", "overhead_pct", "VPP charge above CLOAD times VPP", "one 100 kHz cycle", "%"),
    Item("trimmed_part", "vpp_rise_pc", "VPP charge, rising edge", "load charge included", "pC"),
    Item("trimmed_part", "vpp_fall_pc", "VPP charge, falling edge", "", "pC"),
    Item("trimmed_part", "vddl_rise_pc", "VDDL charge, rising edge", "", "pC"),
    Item("trimmed_part", "vddl_fall_pc", "VDDL charge, falling edge", "", "pC"),
    Item("trimmed_part", "vdd_rise_pc", "VDD charge, rising edge", "", "pC"),
    Item("trimmed_part", "vdd_fall_pc", "VDD charge, falling edge", "", "pC"),
]

STRESS = [
    Item("trimmed_part", "device_vgs_max_v", "Largest gate-source voltage", "every transistor of the level-up stage and the output pair", "V"),
    Item("trimmed_part", "device_vds_max_v", "Largest drain-source voltage", "every transistor of the level-up stage and the output pair", "V"),
    Item("trimmed_part", "m5_vgs_max_v", "M4 and M5 gate-source voltage", "set by the current of M1", "V"),
    Item("tb_gp6_step", "rated_gate_max_v", "Highest VGN1, GN3 and HOLD", "two short input cycles", "V"),
    Item("tb_gp6_step", "gp6_step_v", "Gate stress after two short cycles", "code 3, 2 us after the second rising edge", "V"),
    Item("trimmed_part", "sweep_stress_v", "Gate stress over the codes stepped through", "production trim, 27 C, nominal supplies", "V"),
    Item("trimmed_part", "table_stress_v", "Gate stress over the whole trim table", "production trim, 27 C, nominal supplies", "V"),
]

PULSES = [
    Item("tb_glitch", "pulse_high_ignored_ns", "Longest high pulse that OUT ignores", "OUT stays below 10 % of VPP", "ns"),
    Item("tb_glitch", "pulse_high_full_ns", "Shortest high pulse that OUT follows", "OUT reaches 90 % of VPP on it and every longer one", "ns"),
    Item("tb_glitch", "pulse_low_ignored_ns", "Longest low pulse that OUT ignores", "OUT stays above 90 % of VPP", "ns"),
    Item("tb_glitch", "pulse_low_full_ns", "Shortest low pulse that OUT follows", "OUT falls below 10 % of VPP on it and every longer one", "ns"),
    Item("tb_glitch", "glitch_stress_v", "Gate stress during pulses", "pulses of 0.5 to 30 ns, high and low", "V"),
    Item("tb_glitch", "glitch_settled_high_v", "Output PMOS gate drive after a high pulse", "2 us after the pulse", "V"),
    Item("tb_glitch", "glitch_excess_v", "gp6 below its trimmed level after a low pulse", "2 us after the pulse", "V"),
    Item("tb_glitch", "glitch_shortfall_v", "gp6 above its trimmed level after a low pulse", "2 us after the pulse", "V"),
]

POWERUP_RUN = "10 us ramps, code 3"

POWERUP = [
    Item("tb_powerup", "powerup_m6_on_ns", "Time the output PMOS gate drive exceeds 0.4 V", "IN low, worst of six orders, " + POWERUP_RUN, "ns"),
    Item("tb_powerup", "powerup_out_glitch_v", "Highest OUT", "IN low, worst of six orders, " + POWERUP_RUN, "V"),
    Item("tb_powerup", "powerup_stress_v", "Gate stress", "IN low and high, worst of six orders, " + POWERUP_RUN, "V"),
    Item("tb_powerup", "powerup_low_ok", "Orders that leave OUT low", "IN low, of six, " + POWERUP_RUN, ""),
    Item("tb_powerup", "powerup_high_ok", "Orders that leave OUT high", "IN high, of six, " + POWERUP_RUN, ""),
]

MISMATCH = [
    Item("trimmed_part", "drop_mv", "VPP-to-OUT drop", "1 mA sunk, end of a 200 us high hold", "mV"),
    Item("trimmed_part", "stress_v", "Gate stress, VPP minus Vgp6", "highest over the rising edge and the hold", "V"),
    Item("trimmed_part", "table_stress_v", "Gate stress over the whole trim table", "production trim, 27 C, nominal supplies", "V"),
    Item("trimmed_part", "drop_pretrim_mv", "VPP-to-OUT drop before trim", "code 0, 10 us after the edge, 27 C, nominal supplies", "mV"),
]

NOT_IN_RUN = "not in run"
# taken in the trim at 27 C and nominal supplies, so every VPP point of a corner gives the same figure
NOMINAL_FIGURES = ("sweep_stress_v", "table_stress_v", "drop_pretrim_mv")
PULSE_WIDTHS = "0.5, 1, 2, 3, 5, 8, 12, 15, 20, 25, 30, 40, 60 and 100 ns"
CHARGE_WINDOW = "from 0.5 us before the edge to 0.5 us before the next one, on the third 100 kHz cycle"


def characteristics(configuration, items, corners, typical="tt"):
    columns = ["Parameter", "Conditions", "Min"] + (["Typ"] if typical else []) + ["Max", "Unit", "Limit", "Bench", "Netlist"]
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for item in items:
        runs = configuration.runs(item.bench)
        vpps = common_vpps(runs, corners)
        for vpp in vpps[-1:] if item.figure in NOMINAL_FIGURES else vpps:
            pairs = []
            for corner in corners:
                found = values_at(runs, item.figure, corner, vpp, missing=configuration.missing)
                if len(found) > 1 or (len(found) == 0 and configuration.missing is None):
                    raise DatasheetError(f"{item.bench} has {len(found)} runs at {corner} and VPP {vpp:g} V")
                pairs += [(value, corner) for value in found]
            row = covering_row(configuration.rows, item.bench, item.figure, vpp, corners)
            point = "" if item.figure in NOMINAL_FIGURES else f"VPP {vpp:g} V"
            condition = ", ".join(part for part in (item.condition, point) if part)
            limit = results.bounds(row) if row else ""
            if len(pairs) == len(corners):
                middle = [number(dict((corner, value) for value, corner in pairs)[typical])] if typical else []
                low, high = extreme(pairs, min), extreme(pairs, max)
            else:
                low, middle, high = NOT_IN_RUN, [NOT_IN_RUN] if typical else [], NOT_IN_RUN
            cells = [item.parameter, condition, low, *middle, high, item.unit, limit, item.bench, configuration.netlist(item.bench)]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def mismatch(configuration, items, corners):
    lines = ["| Parameter | Conditions | " + " | ".join(corners) + " | Unit | Limit |", "|---|---|" + "---|" * len(corners) + "---|---|"]
    for item in items:
        runs = configuration.runs(item.bench)
        vpps = sorted({run.vpp for run in runs if run.sample > 0 and all(any(r.corner == c and r.vpp == run.vpp and r.sample > 0 for r in runs) for c in corners)})
        for vpp in vpps[-1:] if item.figure in NOMINAL_FIGURES else vpps:
            spans = []
            for corner in corners:
                found = values_at(runs, item.figure, corner, vpp, samples=True, missing=configuration.missing)
                spans.append(f"{number(min(found))} to {number(max(found))}" if found else NOT_IN_RUN)
            row = covering_row(configuration.rows, item.bench, item.figure, vpp, corners, samples=True)
            if row is None:
                row = covering_row(configuration.rows, item.bench, item.figure, vpp, corners, samples=True, stretch=True)
            limit = results.bounds(row) if row else ""
            condition = item.condition if item.figure in NOMINAL_FIGURES else f"{item.condition}, VPP {vpp:g} V"
            lines.append(f"| {item.parameter} | {condition} | " + " | ".join(spans) + f" | {item.unit} | {limit} |")
    return lines


def samples_per_corner(configuration, bench, corners):
    counts = {len({run.sample for run in configuration.runs(bench) if run.corner == corner and run.sample > 0}) for corner in corners}
    if len(counts) != 1 or 0 in counts:
        raise DatasheetError(f"{bench} has no equal set of mismatch samples at {', '.join(corners)}")
    return counts.pop()


def stretch_table(configuration, items, corner, vpp):
    lines = ["| Parameter | Conditions | Value | Unit | Stretch row | Status |", "|---|---|---|---|---|---|"]
    for item in items:
        runs = [run for run in configuration.runs(item.bench) if run.corner == corner and run.vpp == vpp and run.sample == 0]
        if not runs:
            continue
        found = values_at(runs, item.figure, corner, vpp, missing=configuration.missing)
        row = covering_row(configuration.rows, item.bench, item.figure, vpp, [corner], stretch=True)
        name, status = "", ""
        if row:
            name = f"{row['name']}, {results.bounds(row)}"
            status = results.status(found, row)
        value = number(found[0]) if found else NOT_IN_RUN
        lines.append(f"| {item.parameter} | {item.condition} | {value} | {item.unit} | {name} | {status} |")
    for item in items:
        runs = [run for run in configuration.runs(item.bench) if run.corner == corner and run.vpp == vpp and run.sample > 0]
        row = covering_row(configuration.rows, item.bench, item.figure, vpp, [corner], samples=True, stretch=True)
        if not runs or row is None:
            continue
        found = values_at(runs, item.figure, corner, vpp, samples=True, missing=configuration.missing)
        value = f"{number(min(found))} to {number(max(found))}" if found else NOT_IN_RUN
        lines.append(f"| {item.parameter} | {item.condition}, {len(runs)} mismatch samples | {value} | {item.unit} | {row['name']}, {results.bounds(row)} | {results.status(found, row)} |")
    return lines


# rows and open items


def read_pending(root=ROOT):
    path = root / "signoff" / "pending"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror})") from None
    items = {}
    for line in text.split("\n"):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            items[key] = reason.strip()
    return items


def pending_key(configuration, row, pending):
    for key in (f"{configuration}:spec:{row}", f"stretch:{row}", row, f"{row}_stretch"):
        if key in pending:
            return key
    return None


def worst_where(configuration, row):
    best = None
    for corner in configuration.corners:
        found = configuration.values.get((row["name"], corner), [])
        if found:
            value = results.worst(found, row)
            if best is None or results.worst([best[0], value], row) == value:
                best = (value, corner)
    return best


def unmet(configurations, pending):
    lines = ["| Configuration | Row | Limit | Best figure | At | Status | Pending reason |", "|---|---|---|---|---|---|---|"]
    used = set()
    for configuration in configurations:
        for row in configuration.rows:
            every = [value for corner in configuration.corners for value in configuration.values.get((row["name"], corner), [])]
            state = results.status(every, row)
            if state in ("met", "printed"):
                continue
            best = worst_where(configuration, row)
            figure, where = (f"{number(best[0])} {row.get('unit', '')}".strip(), best[1]) if best else ("none", "")
            key = pending_key(configuration.name, row["name"], pending)
            used.add(key)
            kind = " (stretch)" if row.get("stretch") else ""
            reason = pending.get(key, "a stretch row, which gates nothing" if row.get("stretch") else "not listed")
            limit = f"{results.bounds(row)} {row.get('unit', '')}".strip()
            lines.append(f"| {configuration.name} | {row['name']}{kind} | {limit} | {figure} | {where} | {state} | {reason} |")
    others = [f"| {key} | {reason} |" for key, reason in pending.items() if key not in used]
    return lines, others


def row_section(configuration, benches, what):
    rows = [row for row in configuration.rows if row.get("figure", "").split(".")[0] in benches]
    measured = [row for row in rows if any(configuration.values.get((row["name"], corner)) for corner in configuration.corners)]
    if not measured:
        if any(configuration.has_runs(bench) for bench in benches):
            raise DatasheetError(f"{configuration.name} has runs of {', '.join(sorted(benches))} but no value for its rows")
        return [f"The {what} is not built yet, so its rows have no figure."]
    kinds = configuration.row_kinds()
    corners = list(configuration.corners)
    lines = ["| Row | Measures | " + " | ".join(corners) + " | Limit | Status | Netlist |", "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for row in rows:
        found = [configuration.values.get((row["name"], corner), []) for corner in corners]
        every = [value for values in found for value in values]
        cells = " | ".join(results.cell(values, row, corner) for values, corner in zip(found, corners))
        limit = f"{results.bounds(row)} {row.get('unit', '')}".strip()
        lines.append(f"| {row['name']} | {row.get('about', '')} | {cells} | {limit} | {results.status(every, row)} | {results.netlist(kinds[row['name']])} |")
    return lines


def model_benches(configuration):
    benches = {row["figure"].split(".")[0] for row in configuration.rows if row.get("figure", "").startswith("model_check.")}
    benches |= {bench["name"] for bench in configuration.configuration.get("bench", []) if "model" in bench["name"].split("_")}
    return benches


def logic_benches(configuration):
    benches = {bench["name"] for bench in configuration.configuration.get("bench", []) if "no_corners" in bench}
    benches |= {row["figure"].split(".")[0] for row in configuration.rows if row.get("figure", "").startswith(("trim_logic.", "trim_flow."))}
    return benches


ENERGY_TABLES = ("Charge and energy per edge", "Average power against toggle rate", "Holds")


def energy_section(root=ROOT):
    path = root / "doc" / "energy.md"
    if not path.exists():
        return ["The energy record over a long random toggle is not built yet."]
    text = read_record("energy", root)
    found = {heading: header for heading, header, rows in markdown_tables(text)}
    lines = ["The real-number model gives the energy record over a long random toggle at VPP 9 V (`make energy`, energy record), from its parameters fitted at each corner."]
    for heading in ENERGY_TABLES:
        header = found.get(heading)
        if header is None:
            raise DatasheetError(f"{path} has no table under '{heading}'")
        rows = table_under(text, heading, "the energy record")
        lines += ["", f"{heading}:", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        lines += ["| " + " | ".join(row[name] for name in header) + " |" for row in rows]
    lines += ["", "The model keeps the net leakage on gp6 of the first 10 ms after an edge, which is larger than later in a hold, so its longest holds are shorter than the transistor figures under Long holds."]
    if (root / "doc" / "plots" / "energy.png").exists():
        lines += ["", "![Energy record](plots/energy.png)"]
    return lines


# records


def safe_region(root=ROOT):
    text = read_record("safe_region", root)
    record = "the safe-region record"
    lines = ["| Corner | Smallest safe C1 (pF) | Gaps swept (ns) | Design C1 (pF) | Design gap (ns) | Design point |", "|---|---|---|---|---|---|"]
    for corner in ("tt", "slow", "fast"):
        region = sentence(text, rf"At {corner}, every point from C1 of ([-0-9.]+) pF up is safe, at every gap from ([-0-9.]+) to ([-0-9.]+) ns\.", record)
        design = sentence(text, rf"At {corner}, the design point has C1 of ([-0-9.]+) pF and a gap of ([-0-9.]+) ns, and is (safe|not safe)\.", record)
        lines.append(f"| {corner} | {region[1]} | {region[2]} to {region[3]} | {design[1]} | {design[2]} | {design[3]} |")
    command = sentence(text, r"## Run\s+`([^`]+)`", record)[1]
    return command, lines


def long_holds(root=ROOT):
    text = read_record("long_hold", root)
    for _, header, rows in markdown_tables(text):
        if "Longest OUT-high time" in header:
            break
    else:
        raise DatasheetError("the long-hold record has no table with the longest OUT-high time")
    lines = ["| Corner | VPP (V) | Code | Longest OUT-high time | Limited by |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['Corner']} | {row['VPP (V)']} | {row['Code']} | {row['Longest OUT-high time']} | {row['Limited by']} |")
    return lines


def gp6_movement(root=ROOT):
    text = read_record("gp6_step", root)
    rows = table_under(text, "Movement", "the gp6 step record", "Process")
    record = "the gp6 step record"
    movement = max(rows, key=lambda row: as_float(row["Movement (V)"], record))
    supply = max(rows, key=lambda row: as_float(row["VDDL term (V)"], record))
    return movement["Movement (V)"], movement["Process"], supply["VDDL term (V)"], supply["Process"]


def crossing_worst(root, bench, figure):
    values = crossing_figure(read_record("crossings", root), bench, figure)
    corner = max(values, key=values.get)
    return number(values[corner]), corner


def trim_tables(configuration, corners):
    runs = configuration.runs("trimmed_part")
    lines = ["| Process corner | " + " | ".join(str(code) for code in tester.CODES) + " |", "|---|" + "---|" * len(tester.CODES)]
    for corner in corners:
        chosen = [run for run in runs if run.corner == corner and run.sample == 0]
        if not chosen:
            raise DatasheetError(f"trimmed_part has no run at {corner}")
        try:
            table = tester.read_table(max(chosen, key=lambda run: run.vpp).folder / "trim_table.txt")
        except tester.TableError as error:
            raise DatasheetError(str(error)) from None
        lines.append(f"| {corner} | " + " | ".join(number(row.drop_mv) for row in table) + " |")
    return lines


def trim_codes(configuration, corners):
    runs = configuration.runs("trimmed_part")
    lines = ["| Corner | Code | Codes over the mismatch samples |", "|---|---|---|"]
    for corner in corners:
        nominal = sorted({int(figure_of(run, "code")) for run in runs if run.corner == corner and run.sample == 0})
        sampled = sorted({int(figure_of(run, "code")) for run in runs if run.corner == corner and run.sample > 0})
        if len(nominal) != 1:
            raise DatasheetError(f"trimmed_part gives codes {nominal} at {corner}, where one code is expected")
        spread = f"{sampled[0]} to {sampled[-1]}" if len(sampled) > 1 else (str(sampled[0]) if sampled else "not run")
        lines.append(f"| {corner} | {nominal[0]} | {spread} |")
    return lines


def layout(core):
    report = core.report
    try:
        areas = {cell: report["checks"]["lvs"]["figures"][f"{cell}.area_um2"]["value"] for cell in CORE}
        checks = {name: report["checks"][name] for name in ("drc", "lvs")}
    except (KeyError, TypeError):
        raise DatasheetError(f"the report of {core.name} has no DRC or LVS check with the cell areas") from None
    lines = ["| Cell | Area (um²) | DRC | LVS |", "|---|---|---|---|"]
    for cell in CORE:
        found = {name: next((item for item in check["items"] if item["name"] == cell), None) for name, check in checks.items()}
        if None in found.values():
            raise DatasheetError(f"the report of {core.name} has no DRC or LVS item for {cell}")
        lines.append(f"| {cell} | {number(areas[cell])} | {found['drc']['status']}, {found['drc']['text']} | {found['lvs']['status']}, {found['lvs']['text']} |")
    return lines


# the document


DIAGRAM = r"""```
             VDD           VDDL                                                      VPP
  IN  --> translator --> dead-time --PON--> channel --VGN1 KICK HOLD---------> level-up --GP6--> output --> OUT
 TRIM[2:0] -> 3 translators ---TRIMH[2:0]-->  |  ^    --LINE_BASE LINE_TRIM*-->  stage      <--GN3--  pair
                                  |      READY  VGN2    (VDD)                   (drawn)             (drawn)
                                  |           v  |
                                  |         pulse generator: VGN2, meter replica and capacitor, trip latch
                                  `------------------GN3-------------------------------------------------^
```"""

PINS = """| Pin | Direction | Domain | Function |
|---|---|---|---|
| IN | input | VDD | logic input, driven by a sky130_fd_sc_hd buffer, OUT follows it |
| TRIM0, TRIM1, TRIM2 | input | VDD | trim code, TRIM0 the least significant bit |
| OUT | output | VPP | rail-to-rail drive of the valve |
| VDD | supply | | input translators and the pulsed limiter lines |
| VDDL | supply | | dead-time block, channel sequencer, pulse generator, GN3 and the cascode gates |
| VPP | supply | | level-up stage and output pair |
| VSS | ground | | |"""

OPERATING = """| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VDDL | 4.5 | 5.0 | 5.5 | V |
| VPP | 6 | 7.5 | 9 | V |
| Temperature | 0 | 27 | 70 | C |
| Load, OUT to VSS | | 20 pF in series with 2 kOhm | | |
| Input rate | | 100 | | kHz |"""


def corner_table(configuration):
    lines = ["| Corner | Process | Temperature (C) | VDD (V) | VDDL (V) | Passives |", "|---|---|---|---|---|---|"]
    for name, corner in configuration.corners.items():
        passives = corner.get("res", "typical")
        lines.append(f"| {name} | {corner['process']} | {corner['temp']:g} | {corner['vdd']:g} | {corner['params']['vddl']:g} | {passives} |")
    return lines


def runs_table(configurations):
    lines = ["| Configuration | Command | Kind | signoff | Verdict | Netlists |", "|---|---|---|---|---|---|"]
    for configuration in configurations:
        report = configuration.report
        extracted = sorted(configuration.extracted())
        if configuration.limits.get("kind") == "analog":
            netlists = "the drawn cells extracted"
        elif extracted:
            netlists = f"{' and '.join(extracted)} extracted from their layouts, the other cells schematic"
        else:
            netlists = "schematic"
        lines.append(
            f"| {configuration.name} | `signoff run signoff/{configuration.name}.toml` | {configuration.limits.get('kind')} | {report.get('version')} | {report.get('verdict')} | {netlists} |"
        )
    return lines


def document(runs_folder, root=ROOT, allow_missing=False):
    main, crossings, core = (Configuration(name, runs_folder, root, allow_missing) for name in CONFIGURATIONS)
    corners = list(main.corners)
    pending = read_pending(root)
    samples = samples_per_corner(main, "trimmed_part", corners)
    safe_command, safe_lines = safe_region(root)
    movement, movement_process, vddl_term, vddl_process = gp6_movement(root)
    settle, settle_corner = crossing_worst(root, "tb_translator", "trim_settle_ns")
    deadtime_vddl, deadtime_corner = crossing_worst(root, "tb_deadtime", "ivddl_low_na")
    leakage = [run for run in main.runs("tb_m6_leakage") if run.sample == 0]
    unmet_lines, open_items = unmet((main, crossings, core), pending)
    stretch_vpp = max(run.vpp for run in main.runs("trimmed_part"))
    stretch_corners = sorted({run.corner for run in main.runs("trimmed_part") if run.vpp == stretch_vpp})

    out = ["# weylift datasheet", ""]
    out += [
        "This datasheet is generated by `python3 doc/datasheet.py` (`make datasheet`) from the sign-off runs of the three configurations and from the committed records that each section names. Edit the generator rather than this file.",
        "",
        "## Description",
        "",
        "weylift is a trimmed, low-power level-up shifter macro for the SKY130 process. It turns a logic input on VDD into a rail-to-rail drive of OUT between VSS and VPP for an electrostatic MEMS micro-valve. The output PMOS M6 must never see its full supply across its gate, so its gate node gp6 is set by a metered charge rather than by a supply. On a rising input the channel sequencer fires VGN1, which returns gp6 to VPP, and the pulse generator then fires VGN2, while the enabled pull-down legs remove charge from gp6 until a replica leg discharging its own capacitor ends the pulse. The level-up stage then isolates, and C1 with the gate of M6 holds gp6. On a falling input a static pull-up returns gp6 to VPP before the dead-time block turns the output NMOS M3 on, so the output pair never conducts together.",
        "",
        DIAGRAM,
        "",
        "The level-up stage and the output pair are drawn in Magic from the kit's device generators. The translators, the dead-time block, the channel sequencer and the pulse generator are hand-written schematics.",
        "",
        "## Runs",
        "",
        "Each figure names its bench, and each table its configuration. The Netlist column says whether a figure comes from the schematic, from the extracted layout of the drawn cells or from the model, as read from the netlists that the bench's runs simulated.",
        "",
    ]
    out += runs_table((main, crossings, core))
    marker = len(out)
    out += ["", "## Pins", "", PINS, ""]

    out += [
        "## Absolute maximum ratings",
        "",
        "Every transistor is a sky130 g5v0d10v5 device, and the supplies' ratings follow from the kit's limits for these devices. They are derived from the device limits and the simulated maxima, not from a stress test.",
        "",
        "| Quantity | Max | Unit | Set by |",
        "|---|---|---|---|",
        "| Gate to source, any transistor | 5.5 | V | the kit's g5v0d10v5 limit |",
        "| Drain to source, any transistor | 10.5 | V | the kit's g5v0d10v5 limit |",
        "| VDD, VDDL | 5.5 | V | gates tied to the supply with their sources near VSS |",
        f"| VPP | {stretch_vpp:g} | V | the highest VPP simulated, at the {' and '.join(stretch_corners)} corner, where the output edge's overshoot takes the largest drain-source voltage beyond VPP |",
        "",
        "VDDL has no margin above its operating maximum, as the largest gate-source voltage under Device stress shows. Device stress covers the level-up stage and the output pair. In the channel sequencer the gates on start_late_b pass 5.5 V for a fraction of a nanosecond at its edges at typical and high VDDL (failing), because the long-channel inverter that drives it swings past its rails.",
        "",
        results.NOTES["mim_voltage"],
        "",
    ]

    out += ["## Operating conditions", "", OPERATING, ""]
    out += [
        "TRIM0 to TRIM2 are static in operation (see Trim). The sign-off corners below define slow and fast wherever a figure names them. Rows set VPP to 6 and 9 V at each corner.",
        "",
    ]
    out += corner_table(main)
    out += ["", f"The crossings of signoff/{crossings.name}.toml pair a process with the opposite temperature, supplies or passives:", ""]
    out += corner_table(crossings)

    out += [
        "",
        "## Electrical characteristics",
        "",
        f"Min and max are over the {', '.join(corners)} corners of the {main.name} run, with the corner in parentheses, and typ is tt. Each part is trimmed first by the tester emulation, and every trimmed_part figure is taken at the code that it picked (see Trim). A limit is given where a row of the configuration judges the figure at that VPP.",
        "",
        "### Timing",
        "",
    ]
    out += characteristics(main, TIMING, corners)
    out += [
        "",
        "The edges of trimmed_part follow earlier cycles. The first falling edge after a long rest with IN low, with the kick capacitor's middle plate at VSS, returns gp6 later, so its break-before-make is shorter, below 2 ns at the slow corner with high supplies (failing), and M6's gate drive as M3 turns on is larger, within 0.4 V.",
    ]
    out += ["", "![Rising and falling edge at tt and VPP 9 V](plots/edges_tt.png)", ""]
    out += ["### Output", ""]
    out += characteristics(main, OUTPUT, corners)
    out += [
        "",
        "### Supply",
        "",
        f"Static currents are averaged over 100 us once the transient has settled. The charge of each edge is integrated {CHARGE_WINDOW}, and a negative charge is returned to the supply. The input buffer has a supply of its own, so the VDD figures are the macro's alone.",
        "",
    ]
    out += characteristics(main, SUPPLY, corners)
    for run in leakage:
        out += ["", f"M6 alone, with its gate on VPP and its drain on VSS, leaks {number(figure_of(run, 'm6_leakage_na'))} nA at the {run.corner} corner and VPP {run.vpp:g} V (tb_m6_leakage, {main.netlist('tb_m6_leakage')})."]
    out += [
        "",
        f"The dead-time block alone draws up to {deadtime_vddl} nA from VDDL with IN low, at the {deadtime_corner} crossing (tb_deadtime, schematic, crossings record).",
        "",
        "### Device stress",
        "",
    ]
    out += characteristics(main, STRESS, corners)

    out += [
        "",
        "### Crossings",
        "",
        f"The {crossings.name} run holds the specification's rows at each crossing without mismatch. Min and max are over the crossings, with the crossing in parentheses.",
        "",
    ]
    crossing_items = [item for item in TIMING + OUTPUT + SUPPLY + STRESS if crossings.has_runs(item.bench)]
    out += characteristics(crossings, crossing_items, list(crossings.corners), typical=None)

    out += [
        "",
        "### Mismatch",
        "",
        f"The {main.name} run trims and measures {samples} fixed-seed mismatch samples at each corner, each kept from the trim to the measurement. Each cell gives the spread over the samples.",
        "",
    ]
    out += mismatch(main, MISMATCH, corners)

    out += ["", f"### VPP {stretch_vpp:g} V", "", f"The specification's stretch goal asks for every binding row at VPP {stretch_vpp:g} V at the {' and '.join(stretch_corners)} corner, where the {main.name} run measures the part once more.", ""]
    at_stretch = [item for item in TIMING + OUTPUT + SUPPLY + STRESS if item.figure not in NOMINAL_FIGURES]
    for corner in stretch_corners:
        out += stretch_table(main, at_stretch, corner, stretch_vpp)

    out += [
        "",
        "## Trim",
        "",
        "The production trim is done at 27 C with the typical supplies of Operating conditions. OUT is held high with 1 mA sunk, and the drop from VPP to OUT is read 10 us after the rising edge. The tester starts at code 0, steps upward and keeps the first code that gives 150 mV or less. A part with no passing code is a reject and is kept at code 7. The code then stays fixed across supply and temperature. Stopping at the first pass is the recommended procedure, and the stress over the codes stepped through and over the whole table is under Device stress. trim/tester.py emulates the procedure.",
        "",
        f"The drop against code below is the tester's table at each process corner of the {main.name} run (trimmed_part, {main.netlist('trimmed_part')}), in mV.",
        "",
    ]
    out += trim_tables(main, corners)
    out += ["", "![Drop against code](plots/drop_against_code.png)", "", f"The code that each corner's part takes, and the spread over its {samples} mismatch samples:", ""]
    out += trim_codes(main, corners)
    out += [
        "",
        "The trim inputs set which legs each rising edge's VGN2 enables, so a new code takes effect on the next rising edge of IN, and the level set by an earlier edge stays until then. "
        f"A trim translator settles within {settle} ns of a TRIM edge, at the {settle_corner} crossing (tb_translator, schematic, crossings record). Change TRIM only while IN is low.",
        "",
        f"At a fixed code the gp6 step moves by up to {movement} V over VPP 6 to 9 V, VDDL 4.5 to 5.5 V and 0 to 70 C at the {movement_process} process, and by up to {vddl_term} V with VDDL alone ({vddl_process}), against an aim of 0.3 V (`make gp6-step`, schematic, gp6 step record).",
        "",
        "## Safe timing region",
        "",
        f"The sweep of C1 against the gap from the end of the rising VGN1 to the start of VGN2 judges the whole trimmed part at each point, on the schematic without mismatch (`{safe_command}`, safe-region record). Every point with a C1 at or above the smallest safe value is safe over the whole range of gaps swept.",
        "",
    ]
    out += safe_lines
    out += ["", "![Safe region](plots/safe_region.png)", ""]

    out += ["## Energy", ""] + energy_section(root) + [""]

    out += [
        "## Long holds",
        "",
        "In the OUT-high state the net leakage on gp6 is a pull-up, so a long hold weakens M6 and never raises the gate stress, and the drop rises slowly. The longest OUT-high time is the time at which the drop at 1 mA reaches the limit of the drop row, extrapolated from a 50 ms hold at the tester's code (`make long-hold`, schematic, long-hold record). A valve held open for longer needs a refresh, IN taken low and high again, which returns gp6 to its trimmed level.",
        "",
    ]
    out += long_holds(root)

    out += [
        "",
        "## Input pulses",
        "",
        f"tb_glitch drives high and low input pulses of {PULSE_WIDTHS} after the tester emulation, so each width figure is one of these. A pulse between the longest ignored and the shortest followed width moves OUT part of the way and back. After any pulse gp6 settles at VPP or at its trimmed level, within the limits of the rows below.",
        "",
    ]
    out += characteristics(main, PULSES, corners)

    out += [
        "",
        "## Power-up",
        "",
        "IN must stay low until VDD, VDDL and VPP are all valid and the trim code is applied, and OUT is defined from the first input edge after that. With VDD absent every translator output rests low, so neither IN nor a trim bit can start a sequence, and gp6 follows VPP through C1. tb_powerup ramps each supply over 10 us, one after another, in each of the six orders at code 3. With IN high during power-up OUT may end high or low. With IN high while VDDL rises, the legs can empty gp6 before the pulse generator ends VGN2, and at higher codes or slower ramps the gate stress passes 5.4 V and M6's 5.5 V gate rating (failing). IN must therefore stay low during power-up to avoid damage, not only for a defined OUT. With IN low and VDDL rising last over 100 us or more, OUT can rise above 0.5 V (failing) until VDDL drives GN3.",
        "",
    ]
    out += characteristics(main, POWERUP, corners)
    out += [
        "",
        "A supply that drops out of its range and returns starts a new power-up. OUT is defined again from the first input edge after all three supplies are valid, so with IN held high through a VPP drop OUT returns low.",
    ]

    out += ["", "## Layout", "", f"From the {core.name} run, which checks the drawn cells alone:", ""]
    out += layout(core)
    out += ["", "![Core](plots/layout_weylift_core.png)", ""]

    out += ["## Real-number model", ""] + row_section(main, model_benches(main), "real-number model") + [""]
    out += ["## Trim register", ""] + row_section(main, logic_benches(main), "trim register") + [""]

    out += ["## Rows not met", "", "Every row that is missed or has no figure, with its worst figure over the corners and the reason that signoff/pending gives.", ""]
    out += unmet_lines
    if open_items:
        out += ["", "Other open items in signoff/pending:", "", "| Item | Reason |", "|---|---|"] + open_items
    out += [
        "",
        "The plots are made by `python3 doc/plots.py` from the same weylift run, on the netlists that the run simulated, and the layout pictures by `make layout`.",
    ]
    missing = sorted(set().union(*(configuration.missing or set() for configuration in (main, crossings, core))))
    if missing:
        out[marker:marker] = ["", f"These runs were made before their benches printed {', '.join(missing)}, which are marked {NOT_IN_RUN}."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="Write the datasheet from the sign-off runs and the committed records.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff", help="folder that holds one sign-off run a configuration")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md", help="file to write")
    parser.add_argument("--allow-missing", action="store_true", help="write 'not in run' for a figure that the runs did not print, and list it")
    arguments = parser.parse_args(argv)
    try:
        text = document(arguments.runs, allow_missing=arguments.allow_missing)
    except (DatasheetError, results.TableError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
