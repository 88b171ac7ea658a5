import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "trim"))

import tester
import waveform as wf
from waveform import MeasureError

US = 1e-6
NS = 1e-9
CLOAD = 20e-12
SINK = 1e-3

# tester emulation timing, one slot per code
RAMP = 10 * US
TRIM_START = 20 * US
TRIM_SLOT = 14 * US
TRIM_DROP_AFTER = 10 * US
TRIM_STOP = TRIM_START + 8 * TRIM_SLOT

# measurement timing
PERIOD = 10 * US
CYCLE_RISES = [20 * US, 30 * US, 40 * US]
HOLD_RISE = 50 * US
HOLD_TIME = 200 * US
MEASURE_STOP = HOLD_RISE + HOLD_TIME

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

NOMINAL = {"vdd": 1.8, "vddl": 5.0, "vpp": 7.5, "temp": 27.0}

PROBES = {
    "in": "v(in)",
    "out": "v(out)",
    "vpp": "v(vpp)",
    "vddl": "v(vddl)",
    "gp6": "v(xdut.gp6)",
    "gp4": "v(xdut.xlevelup.gp4)",
    "restore": "v(xdut.xlevelup.restore)",
    "leg": "v(xdut.xlevelup.leg_base0)",
    "vgn1": "v(xdut.vgn1)",
    "vgn2": "v(xdut.vgn2)",
    "gn3": "v(xdut.gn3)",
    "ivpp": "i(vvpp)",
}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def pulse_train(edges, level, low="0", rise=1 * NS):
    # edges: list of (time, high) in order, starting low at zero
    points = [(0, low)]
    state = False
    for moment, high in edges:
        if high == state:
            continue
        points.append((moment, level if not high else low))
        points.append((moment + rise, level if high else low))
        state = high
    return pwl(points)


def trim_edges():
    input_edges, bit_edges, sink_edges = [], [[], [], []], []
    for code in range(8):
        rise = TRIM_START + code * TRIM_SLOT
        for bit in range(3):
            bit_edges[bit].append((rise - 1.5 * US, bool(code >> bit & 1)))
        input_edges += [(rise, True), (rise + TRIM_DROP_AFTER + 0.6 * US, False)]
        sink_edges += [(rise + 0.5 * US, True), (rise + TRIM_DROP_AFTER + 0.5 * US, False)]
    return input_edges, bit_edges, sink_edges


def measure_edges():
    input_edges = []
    for rise in CYCLE_RISES:
        input_edges += [(rise, True), (rise + PERIOD / 2, False)]
    input_edges.append((HOLD_RISE, True))
    sink_edges = [(HOLD_RISE + 0.5 * US, True)]
    return input_edges, sink_edges


def deck(run_dir, corner):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    table_input, table_bits, table_sink = trim_edges()
    measure_input, measure_sink = measure_edges()
    bits = ["code-2*floor(code/2)", "floor(code/2)-2*floor(code/4)", "floor(code/4)"]

    lines = ["trimmed part, tester emulation then measurement", header, netlist]
    lines += [f".include {kit}", f".include {ROOT / 'cells' / 'weylift.spice'}"]
    lines += [".param sweep=1 code=0", ""]
    lines += ["xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift"]
    # supplies ramp together from zero, so no run starts from an ambiguous operating point
    lines += [f"v{name} {name} 0 pwl(0 0 {RAMP:.6g} {{{name}}})" for name in ("vdd", "vddl", "vpp")]

    # input through the kit buffer
    lines += ["xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2"]
    lines += ["vinput_table input input_measure " + pulse_train(table_input, "{sweep*vdd}")]
    lines += ["vinput_measure input_measure 0 " + pulse_train(measure_input, "{(1-sweep)*vdd}")]

    # trim bits, stepped in the table, then the picked code
    for bit in range(3):
        lines += [f"vtrim{bit}_table trim{bit}_source trim{bit}_code " + pulse_train(table_bits[bit], "{sweep*vdd}")]
        lines += [f"vtrim{bit}_code trim{bit}_code 0 {{(1-sweep)*vdd*({bits[bit]})}}"]
        lines += [f"rtrim{bit} trim{bit}_source trim{bit} 1k"]

    # load and tester sink
    lines += ["rload out load 2k", "cload load 0 20p"]
    lines += ["isink_table out 0 " + pulse_train(table_sink, "{sweep*1m}")]
    lines += ["isink_measure out 0 " + pulse_train(measure_sink, "{(1-sweep)*1m}")]

    probes = " ".join(PROBES.values())
    table_wave = run_dir / "table_wave.txt"
    measure_wave = run_dir / "measure_wave.txt"
    pick = run_dir / "pick.raw"
    lines += [".save " + probes, ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    lines += [f"alterparam {name}={NOMINAL[name]}" for name in ("vdd", "vddl", "vpp")]
    lines += ["alterparam sweep=1", "reset", f"option temp={NOMINAL['temp']}"]
    lines += [f"tran 100n {TRIM_STOP:.6g}", f"wrdata {table_wave} {probes}"]
    lines += [f"shell {sys.executable} {Path(__file__).resolve()} pick {run_dir}"]
    lines += [f"load {pick}", "let picked = code", "echo measured at code $&picked", "alterparam code = $&picked"]
    lines += [f"alterparam {name}={corner[name]}" for name in ("vdd", "vddl", "vpp")]
    lines += ["alterparam sweep=0", "reset", f"option temp={corner['temp']}"]
    lines += [f"tran 100n {MEASURE_STOP:.6g}", f"wrdata {measure_wave} {probes}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def named(data):
    return {key: data[vector] for key, vector in PROBES.items()}


def difference(a, b):
    return [x - y for x, y in zip(a, b)]


def trim_table(data):
    time = data["time"]
    drop = difference(data["vpp"], data["out"])
    stress = difference(data["vpp"], data["gp6"])
    rows = []
    for code in range(8):
        rise = TRIM_START + code * TRIM_SLOT
        drop_mv = 1000 * wf.value_at(time, drop, rise + TRIM_DROP_AFTER)
        stress_v = wf.maximum(time, stress, rise, rise + TRIM_DROP_AFTER)
        rows.append((code, drop_mv, stress_v))
    return rows


def write_table(rows, path):
    text = "code drop\n" + "".join(f"{code} {drop:.3f} mV\n" for code, drop, _ in rows)
    path.write_text(text)


def write_pick(decision, path):
    path.write_text(
        "Title: trim\nDate: none\nPlotname: tester\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\tcode\tvoltage\n\t1\treject\tvoltage\n"
        f"Values:\n 0\t{decision.code}\n\t{int(decision.reject)}\n"
    )


def load(path):
    raw = wf.read_wrdata(path)
    data = {"time": raw.time}
    data.update({key: raw[vector] for key, vector in PROBES.items()})
    return data


def pick(run_dir):
    rows = trim_table(load(run_dir / "table_wave.txt"))
    write_table(rows, run_dir / "trim_table.txt")
    decision = tester.choose_code(tester.read_table(run_dir / "trim_table.txt"))
    write_pick(decision, run_dir / "pick.raw")
    return 0


def edge_figures(data, vpp):
    time = data["time"]
    vdd_half = float(os.environ["SIGNOFF_VDD"]) / 2
    rises, falls, edges_ok = [], [], 0
    for rise in CYCLE_RISES[1:]:
        fall = rise + PERIOD / 2
        rises.append(wf.delay(time, data["in"], data["out"], vdd_half, vpp / 2, "rise", rise - 10 * NS, fall))
        falls.append(wf.delay(time, data["in"], data["out"], vdd_half, vpp / 2, "fall", fall - 10 * NS, rise + PERIOD))
        for edge, level, start, stop in (("rise", 0.9 * vpp, rise, rise + 2 * US), ("fall", 0.1 * vpp, fall, fall + 2 * US)):
            try:
                wf.crossing(time, data["out"], level, edge, start, stop)
                edges_ok += 1
            except MeasureError:
                pass
    return max(rises), max(falls), edges_ok


def measure(run_dir, corner):
    rows = trim_table(load(run_dir / "table_wave.txt"))
    decision = tester.choose_code(tester.read_table(run_dir / "trim_table.txt"))
    data = load(run_dir / "measure_wave.txt")
    time = data["time"]
    vpp = corner["vpp"]
    stress = difference(data["vpp"], data["gp6"])
    figures = {}

    tpd_rise, tpd_fall, edges_ok = edge_figures(data, vpp)
    figures["edges_ok"] = edges_ok
    figures["tpd_rise_ns"] = tpd_rise / NS
    figures["tpd_fall_ns"] = tpd_fall / NS

    # charge over the third cycle
    start = CYCLE_RISES[2] - 0.5 * US
    charge = -wf.integral(time, data["ivpp"], start, start + PERIOD)
    figures["overhead_pct"] = 100 * (charge - CLOAD * vpp) / (CLOAD * vpp)

    # gate drive while OUT is low
    worst = 0.0
    for rise in CYCLE_RISES[1:]:
        fall = rise + PERIOD / 2
        low = wf.crossing(time, data["out"], vpp / 2, "fall", fall, rise + PERIOD)
        worst = max(worst, wf.maximum(time, [abs(v) for v in stress], low, rise + PERIOD))
    figures["vgs_low_v"] = worst

    figures["drop_mv"] = 1000 * wf.value_at(time, difference(data["vpp"], data["out"]), MEASURE_STOP)
    figures["stress_v"] = wf.maximum(time, stress, CYCLE_RISES[0], MEASURE_STOP)
    figures["drop_pretrim_mv"] = rows[0][1]
    figures["code"] = decision.code
    figures["sweep_stress_v"] = max(stress for code, _, stress in rows if code <= decision.code)
    figures["table_stress_v"] = max(stress for _, _, stress in rows)

    # device maxima over the measurement
    def peak(values):
        return wf.maximum(time, [abs(v) for v in values], time[0], time[-1])

    across = {
        "m1": (data["vgn1"], data["restore"]),
        "m2": (difference(data["vddl"], data["leg"]), difference(data["gp6"], data["leg"])),
        "m4": (difference(data["vpp"], data["gp4"]), difference(data["vpp"], data["gp4"])),
        "m5": (difference(data["vpp"], data["gp4"]), stress),
        "m6": (stress, difference(data["vpp"], data["out"])),
        "m3": (data["gn3"], data["out"]),
    }
    for device, (vgs, vds) in across.items():
        figures[f"{device}_vgs_max_v"] = peak(vgs)
        figures[f"{device}_vds_max_v"] = peak(vds)
    figures["device_vgs_max_v"] = max(figures[f"{d}_vgs_max_v"] for d in across)
    figures["device_vds_max_v"] = max(figures[f"{d}_vds_max_v"] for d in across)
    return decision, figures


def corner_conditions():
    return {
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddl": float(os.environ["SIGNOFF_VDDL"]),
        "vpp": float(os.environ["SIGNOFF_VPP"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def main(argv):
    if len(argv) == 3 and argv[1] == "pick":
        try:
            return pick(Path(argv[2]))
        except (MeasureError, tester.TableError, ValueError) as error:
            print(f"trimmed_part: {error}", file=sys.stderr)
            return 2

    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = corner_conditions()
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck_path = run_dir / "trimmed_part.sp"
    deck_path.write_text(deck(run_dir, corner))
    log = run_dir / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=handle, stderr=subprocess.STDOUT, cwd=run_dir)
    text = log.read_text()
    if result.returncode != 0 or "Error" in text:
        print(f"trimmed_part: ngspice failed, see {log}", file=sys.stderr)
        return 1
    try:
        decision, figures = measure(run_dir, corner)
    except (MeasureError, tester.TableError, ValueError) as error:
        print(f"trimmed_part: {error}", file=sys.stderr)
        return 1
    if f"measured at code {decision.code}" not in text:
        print("trimmed_part: the measurement did not run at the code that the tester picked", file=sys.stderr)
        return 1
    if decision.reject:
        print(f"trimmed_part: no code gives {tester.LIMIT_MV:g} mV or less, the part is a reject", file=sys.stderr)
        print(f"code = {decision.code}")
        print(f"drop_pretrim_mv = {figures['drop_pretrim_mv']:.4g}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
