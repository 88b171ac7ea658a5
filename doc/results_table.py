import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "weylift.limits.toml"
VALUES = ROOT / "build" / "signoff" / "weylift" / "spec" / "values.csv"
CORNERS = ["tt", "slow", "fast"]


def worst(values, row):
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


def limit(row):
    unit = row.get("unit", "")
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return "printed"


def main():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    values = {}
    with open(VALUES, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows:
        found = [values.get((row["name"], corner), []) for corner in CORNERS]
        every = [value for corner in found for value in corner]
        kind = " (stretch)" if row.get("stretch") else ""
        cells = " | ".join(cell(values_at, row, corner) for values_at, corner in zip(found, CORNERS))
        print(f"| {row['name']}{kind} | {limit(row)} | {cells} | {status(every, row)} |")


if __name__ == "__main__":
    sys.exit(main())
