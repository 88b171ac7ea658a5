import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "trim"))

import production_trim
import tester
import waveform as wf
from production_trim import CODES, NOMINAL, STOP, SUPPLIES, Trim
from simulation import SimulationError, printed, signoff_files, simulate, with_trim
from waveform import MeasureError


def parameter(channel):
    return f"code{channel}"


def probes(count):
    names = [f"v(out{channel})" for channel in range(count)] + ["v(vpp)"]
    return names + [f"v(xdut.gp6_{channel})" for channel in range(count)]


def table_path(run_dir, channel):
    return Path(run_dir) / f"trim_table{channel}.txt"


def control(run_dir, corner, count, parameters=None):
    run_dir = Path(run_dir)
    lines = ["* production trim of every channel at once, each code from power-up at 27 C and nominal supplies"]
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    lines += [f"alterparam {name}={NOMINAL[name]:g}" for name in SUPPLIES]
    lines += [f"alterparam {name}={value:g}" for name, value in (parameters or {}).items()]
    # Every channel runs each code in the same run, with its own sink. The 1 us step bounds only the quiet
    # stretches, since ngspice's own control resolves each edge, and it reads the same drops as 100 ns to 3 uV.
    for code in CODES:
        lines += [f"alterparam {parameter(channel)}={code}" for channel in range(count)]
        lines += ["reset", f"option temp={NOMINAL['temp']:g}"]
        lines += [f"tran 1u {STOP:g}", f"wrdata {production_trim.wave_path(run_dir, code)} {' '.join(probes(count))}"]

    # each channel's pick from its own table, then the corner at those codes
    lines += [f"shell {sys.executable} {Path(__file__).resolve()} pick {run_dir} {count}"]
    lines += [f"load {run_dir / 'pick.raw'}"]
    for channel in range(count):
        name = parameter(channel)
        lines += [f"let picked{channel} = {name}", f'echo "{name} = $&picked{channel}"', f"alterparam {name} = $&picked{channel}"]
    lines += [f"alterparam {name}={corner[name]:g}" for name in SUPPLIES]
    lines += ["reset", f"option temp={corner['temp']:g}"]
    return lines


def load(path, count):
    raw = wf.read_wrdata(path)
    data = {"time": raw.time, "vpp": raw["v(vpp)"]}
    for channel in range(count):
        data[f"out{channel}"] = raw[f"v(out{channel})"]
        data[f"gp6_{channel}"] = raw[f"v(xdut.gp6_{channel})"]
    return data


def tables(run_dir, count):
    found = [[] for _ in range(count)]
    for code in CODES:
        data = load(production_trim.wave_path(run_dir, code), count)
        for channel in range(count):
            own = {"time": data["time"], "vpp": data["vpp"], "out": data[f"out{channel}"], "gp6": data[f"gp6_{channel}"]}
            found[channel].append(production_trim.row(code, own))
    return found


def write_pick(decisions, path):
    names = [f"code{channel}" for channel in range(len(decisions))]
    names += [f"reject{channel}" for channel in range(len(decisions))]
    values = [decision.code for decision in decisions] + [int(decision.reject) for decision in decisions]
    variables = "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names))
    numbers = f" 0\t{values[0]}\n" + "".join(f"\t{value}\n" for value in values[1:])
    Path(path).write_text(
        "Title: production trim\nDate: none\nPlotname: tester\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: 1\nVariables:\n{variables}Values:\n{numbers}"
    )


def decide(run_dir, rows):
    # each channel's table is read as written, as the tester would on the production floor
    return [Trim(tester.choose_code(tester.read_table(table_path(run_dir, channel))), own) for channel, own in enumerate(rows)]


def pick(run_dir, count):
    run_dir = Path(run_dir)
    (run_dir / "pick.raw").unlink(missing_ok=True)
    rows = tables(run_dir, count)
    for channel, own in enumerate(rows):
        production_trim.write_table(own, table_path(run_dir, channel))
    write_pick([trim.decision for trim in decide(run_dir, rows)], run_dir / "pick.raw")


def result(run_dir, count):
    return decide(run_dir, tables(run_dir, count))


def session(deck, run_dir, name, count, extra=(), after=(), parameters=None):
    # after holds control lines that run at the corner between the pick and the deck's own control block
    run_dir = Path(run_dir)
    for code in CODES:
        production_trim.wave_path(run_dir, code).unlink(missing_ok=True)
    for channel in range(count):
        table_path(run_dir, channel).unlink(missing_ok=True)
    header, netlist = signoff_files()
    saved = ".save " + " ".join(probes(count))
    lines = control(run_dir, production_trim.corner(), count, parameters) + list(after)
    figures = printed(simulate(with_trim(deck, header, netlist, lines, [saved, *extra]), run_dir, name))
    trims = result(run_dir, count)
    for channel, trim in enumerate(trims):
        ran = figures.get(parameter(channel))
        if ran != trim.decision.code:
            raise SimulationError(f"channel {channel} ran at code {ran}, not at its picked code {trim.decision.code}")
    return trims, figures


def main(argv):
    if len(argv) != 4 or argv[1] != "pick" or not argv[3].isdigit() or int(argv[3]) < 1:
        print("usage: channel_trim.py pick RUN_DIR CHANNELS", file=sys.stderr)
        return 2
    try:
        pick(argv[2], int(argv[3]))
    except (MeasureError, tester.TableError, ValueError) as error:
        print(f"channel_trim.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
