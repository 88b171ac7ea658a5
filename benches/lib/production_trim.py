import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "trim"))

import tester
import waveform as wf
from simulation import SimulationError, printed, setting, signoff_files, simulate, with_trim
from waveform import MeasureError

US = 1e-6

NOMINAL = {"vdd": 1.8, "vddl": 5.0, "vpp": 7.5, "temp": 27.0}
SUPPLIES = ("vdd", "vddl", "vpp")
CODES = range(8)

# Every bench deck begins with the tester's slot: IN rises at 20 us, 1 mA is sunk from 0.5 us after it,
# and the drop is read 10 us after the edge.
EDGE = 20 * US
DROP_AFTER = 10 * US
STOP = EDGE + DROP_AFTER + 0.5 * US

PROBES = {"out": "v(out)", "vpp": "v(vpp)", "gp6": "v(xdut.gp6)"}


class Row(NamedTuple):
    code: int
    drop_mv: float
    stress_v: float


class Trim(NamedTuple):
    decision: tester.Decision
    rows: list


def wave_path(run_dir, code):
    return Path(run_dir) / f"production_trim_code{code}.txt"


def control(run_dir, corner, parameters=None):
    run_dir = Path(run_dir)
    probes = " ".join(PROBES.values())
    lines = ["* production trim, each code from power-up at 27 C and nominal supplies"]
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    lines += [f"alterparam {name}={NOMINAL[name]:g}" for name in SUPPLIES]

    # A deck's own .param defaults come after the header and override its values, so swept parameters are set again here.
    lines += [f"alterparam {name}={value:g}" for name, value in (parameters or {}).items()]
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", f"option temp={NOMINAL['temp']:g}"]
        lines += [f"tran 100n {STOP:g}", f"wrdata {wave_path(run_dir, code)} {probes}"]

    # the tester's pick, then the corner at that code
    lines += [f"shell {sys.executable} {Path(__file__).resolve()} pick {run_dir}"]
    lines += [f"load {run_dir / 'pick.raw'}", "let picked = code", 'echo "code = $&picked"', "alterparam code = $&picked"]
    lines += [f"alterparam {name}={corner[name]:g}" for name in SUPPLIES]
    lines += ["reset", f"option temp={corner['temp']:g}"]
    return lines


def load(path):
    raw = wf.read_wrdata(path)
    data = {"time": raw.time}
    data.update({key: raw[vector] for key, vector in PROBES.items()})
    return data


def row(code, data):
    time = data["time"]
    drop = [supply - out for supply, out in zip(data["vpp"], data["out"])]
    stress = [supply - gate for supply, gate in zip(data["vpp"], data["gp6"])]
    drop_mv = 1000 * wf.value_at(time, drop, EDGE + DROP_AFTER)
    return Row(code, drop_mv, wf.maximum(time, stress, EDGE, EDGE + DROP_AFTER))


def table(run_dir):
    return [row(code, load(wave_path(run_dir, code))) for code in CODES]


def write_table(rows, path):
    Path(path).write_text("code drop\n" + "".join(f"{row.code} {row.drop_mv:.3f} mV\n" for row in rows))


def write_pick(decision, path):
    Path(path).write_text(
        "Title: production trim\nDate: none\nPlotname: tester\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\tcode\tvoltage\n\t1\treject\tvoltage\n"
        f"Values:\n 0\t{decision.code}\n\t{int(decision.reject)}\n"
    )


def decide(run_dir, rows):
    # the tester reads the table as written, as it would on the production floor
    return Trim(tester.choose_code(tester.read_table(Path(run_dir) / "trim_table.txt")), rows)


def pick(run_dir):
    run_dir = Path(run_dir)
    (run_dir / "pick.raw").unlink(missing_ok=True)
    rows = table(run_dir)
    write_table(rows, run_dir / "trim_table.txt")
    write_pick(decide(run_dir, rows).decision, run_dir / "pick.raw")


def result(run_dir):
    return decide(run_dir, table(run_dir))


def corner():
    return {name: float(setting(f"SIGNOFF_{name.upper()}")) for name in (*SUPPLIES, "temp")}


def session(deck, run_dir, name, extra=(), parameters=None):
    run_dir = Path(run_dir)
    for code in CODES:
        wave_path(run_dir, code).unlink(missing_ok=True)
    header, netlist = signoff_files()
    saved = ".save " + " ".join(PROBES.values())
    text = with_trim(deck, header, netlist, control(run_dir, corner(), parameters), [saved, *extra])
    figures = printed(simulate(text, run_dir, name))
    trim = result(run_dir)
    if figures.get("code") != trim.decision.code:
        raise SimulationError(f"the deck ran at code {figures.get('code')}, not at the picked code {trim.decision.code}")
    return trim, figures


def sweep_stress(trim):
    return max(row.stress_v for row in trim.rows if row.code <= trim.decision.code)


def table_stress(trim):
    return max(row.stress_v for row in trim.rows)


def main(argv):
    if len(argv) != 3 or argv[1] != "pick":
        print("usage: production_trim.py pick RUN_DIR", file=sys.stderr)
        return 2
    try:
        pick(argv[2])
    except (MeasureError, tester.TableError, ValueError) as error:
        print(f"production_trim.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
