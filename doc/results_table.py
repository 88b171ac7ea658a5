import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = ["weylift", "weylift_crossings", "weylift_core", "weylift4"]


EXTRACTED = re.compile(r"^\* (\S+), extracted by ")

# printed under each table that holds the row, and taken by the datasheet
NOTES = {
    "mim_voltage": "mim_voltage is taken from a run that starts with the supplies ramped from zero. After a rest the kick capacitor's upper unit holds nearly VPP, beyond the kit's 5.0 V MIM rating (failing).",
    "mim_voltage4": "mim_voltage4 is taken from a run that starts with the supplies ramped from zero. After a rest each channel's kick capacitor holds nearly VPP across its upper unit, beyond the kit's 5.0 V MIM rating (failing).",
}


class TableError(Exception):
    pass


def worst(values, row):
    if "min" in row and "max" in row:
        # the value that lies furthest past either bound, or nearest to one when all lie inside
        return max(values, key=lambda value: max(value - row["max"], row["min"] - value))
    if "min" in row:
        return min(values)
    if "max" in row:
        return max(values)
    return None


def cell(values, row, corner):
    if "corners" in row and corner not in row["corners"]:
        return "not in row"
    if not values:
        return "not run"
    if "min" not in row and "max" not in row:
        return f"{min(values):.4g} to {max(values):.4g}"
    return f"{worst(values, row):.4g}"


def status(values, row):
    if not values:
        return "not measured"
    value = worst(values, row)
    if value is None:
        return "printed"
    met = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
    return "met" if met else "missed"


def bounds(row):
    if "max" in row and "min" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return "printed"


def limit(row):
    if "max" not in row and "min" not in row:
        return "printed"
    return f"{bounds(row)} {row.get('unit', '')}".strip()


def netlist(kinds):
    if not kinds:
        return "none"
    if len(kinds) == 1:
        return next(iter(kinds))
    return " and ".join(sorted(kinds))


def extracted_cells(folder):
    # signoff labels every row of a models configuration as schematic, so the cells that a run took from an extracted
    # layout are read from the header that precedes each cell in the netlists that the runs simulated
    found = set()
    for netlist_file in sorted(Path(folder).glob("*/cells.spice")):
        inside = False
        try:
            with open(netlist_file) as handle:
                for line in handle:
                    word = line.split(maxsplit=1)[0].lower() if line.strip() else ""
                    if word == ".subckt":
                        inside = True
                    elif word == ".ends":
                        inside = False
                    elif not inside:
                        match = EXTRACTED.match(line)
                        if match:
                            found.add(match.group(1))
        except OSError as error:
            raise TableError(f"cannot read {netlist_file} ({error.strerror})") from None
    return found


def configured_label(bench, configuration, extracted, figure=""):
    # a logic bench runs no netlist, and a model bench compares the model with the circuit of its cells,
    # except for its part_ figures, which the circuit alone gives
    entry = {item["name"]: item for item in configuration.get("bench", [])}.get(bench)
    if entry is None:
        return None
    if "no_corners" in entry:
        return "logic"
    if "model" in entry["name"].split("_") and not figure.startswith("part_"):
        cells = entry.get("cell", [])
        cells = {cells} if isinstance(cells, str) else set(cells)
        drawn = {item["name"] for item in configuration.get("cell", []) if "layout" in item}
        return "model against extracted core" if extracted or cells & drawn else "model against schematic"
    return None


def extracted_label(configuration):
    # runs that took the drawn cells from their layouts and the rest from schematics are core extracted
    library = (configuration or {}).get("library", {})
    cells = set(library.get("cells", []))
    drawn = cells if "layout" in library else {item["name"] for item in (configuration or {}).get("cell", []) if "layout" in item}
    return "core extracted" if cells - drawn else "extracted"


def run_kinds(spec_folder, rows, kinds, configuration=None):
    result, extracted = {}, {}
    for row in rows:
        labelled = {"extracted" if kind == "layout" else kind for kind in kinds.get(row["name"], set())}
        bench = row.get("figure", "").split(".")[0]
        if bench and bench not in extracted:
            extracted[bench] = extracted_cells(Path(spec_folder) / bench)
        if labelled and bench and extracted[bench]:
            labelled = {extracted_label(configuration)}
        figure = row.get("figure", "").split(".", 1)[-1]
        label = configured_label(bench, configuration or {}, extracted.get(bench), figure) if bench else None
        result[row["name"]] = {label} if label else labelled
    return result


def configuration_of(name, root=ROOT):
    configuration = tomllib.loads((root / "signoff" / f"{name}.toml").read_text())
    limits = tomllib.loads((root / configuration["include"]).read_text())
    return configuration, limits


def rows_of(name):
    # the rows, and the corners in the order that the locked limits give them
    configuration, limits = configuration_of(name)
    rows = limits.get("spec", []) + configuration.get("spec", [])
    return rows, [corner["name"] for corner in limits.get("corner", [])]


def read_values(path):
    values, kinds = {}, {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"cannot read {path} ({error.strerror})") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no header with row, where, value and netlist")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value '{record['value']}' is not a number") from None
            corner = record["where"].split()[0]
            values.setdefault((record["row"], corner), []).append(value)
            kinds.setdefault(record["row"], set()).add(record["netlist"])
    return values, kinds


def table(rows, values, kinds, corners):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Status | Netlist |", "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        found = [values.get((row["name"], corner), []) for corner in corners]
        every = [value for corner in found for value in corner]
        kind = " (stretch)" if row.get("stretch") else ""
        cells = " | ".join(cell(values_at, row, corner) for values_at, corner in zip(found, corners))
        lines.append(f"| {row['name']}{kind} | {limit(row)} | {cells} | {status(every, row)} | {netlist(kinds.get(row['name'], set()))} |")
    return lines


def notes(rows):
    return [NOTES[row["name"]] for row in rows if row["name"] in NOTES]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results_table.py", description="Print the README's results tables from the sign-off runs.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff", help="folder that holds one sign-off run a configuration")
    arguments = parser.parse_args(argv)
    output = []
    try:
        for name in CONFIGURATIONS:
            spec = arguments.runs / name / "spec"
            values, kinds = read_values(spec / "values.csv")
            rows, corners = rows_of(name)
            configuration, _ = configuration_of(name)
            output += [f"### {name}", ""] + table(rows, values, run_kinds(spec, rows, kinds, configuration), corners) + [""]
            output += [line for note in notes(rows) for line in (note, "")]
    except TableError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
