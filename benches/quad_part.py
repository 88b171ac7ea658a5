import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import channel_trim
import devices
import tester
import waveform as wf
from simulation import SimulationError, setting
from waveform import MeasureError

DECK = ROOT / "benches" / "quad_part.sp"
CHANNELS = 4
BLOCKS = ("weylift_levelup", "weylift_outpair")
MIM_BLOCKS = ("weylift_levelup", "weylift_pulse")
COPIES = {"weylift_levelup": CHANNELS, "weylift_outpair": CHANNELS, "weylift_pulse": 1}

US = 1e-6
NS = 1e-9
CLOAD = 20e-12


class Edge(NamedTuple):
    channel: int
    time: float
    rising: bool
    offset: str = ""


class Pattern(NamedTuple):
    name: str
    start: float
    edges: list


def together(time, rising, channels=range(CHANNELS)):
    return [Edge(channel, time, rising) for channel in channels]


# Each pattern runs from its start to the next one's, and a channel without an edge in it holds.
# The deck's inputs follow this table, and the offsets are parameters that the probe run sets.
PATTERNS = [
    Pattern("alone_low", 34.5 * US, [Edge(0, 35 * US, True), Edge(0, 40 * US, False)]),
    Pattern("together", 44.5 * US, together(45 * US, True) + together(50 * US, False)),
    Pattern("others_high", 54.5 * US, together(55 * US, True, (0, 1, 2))),
    Pattern("alone_high", 57.5 * US, [Edge(3, 58 * US, True), Edge(3, 63 * US, False)]),
    Pattern("three_fall_one_rises", 67.5 * US, together(68 * US, False, (0, 1, 2)) + [Edge(3, 68 * US, True)]),
    Pattern("grant_outside", 70.5 * US, [Edge(0, 71 * US, True), Edge(1, 71 * US, True, "offset_outside")] + together(74 * US, False, (0, 1))),
    Pattern("grant_inside", 76.5 * US, [Edge(0, 77 * US, True), Edge(1, 77 * US, True, "offset_inside")]),
    Pattern("fall_into_vgn2", 79.5 * US, [Edge(2, 80 * US, True), Edge(0, 80 * US, False, "offset_fall")]),
    Pattern("release", 82.5 * US, together(83 * US, False, (1, 2, 3))),
    Pattern("hold", 85.5 * US, together(86 * US, True)),
]
STOP = 286 * US

# one 100 kHz cycle of each, its start and the channels that switch
CYCLES = {"alone_low": (34.5 * US, 1), "together": (44.5 * US, 4), "alone_high": (57.5 * US, 1)}
PERIOD = 10 * US

# the probe run stops after the first edge of the first pattern, a channel rising alone
PROBE_EDGE = 35 * US
PROBE_STOP = 35.5 * US
PROBE_VECTORS = ("v(in0)", "v(vddl)", "v(xdut.ready_0)", "v(xdut.vgn2)", "v(xdut.line_base_0)")

# the VGN2 that serves each grant pattern's second channel, counted from the first channel's
GRANTS = {"grant_inside": 1, "grant_outside": 2}

# an edge is complete when OUT passes 90 % or 10 % of VPP within this time of IN
EDGE_WINDOW = 2 * US
OUT_HIGH = 0.9
OUT_LOW = 0.1
GN3_LEVEL = 0.5
GP6_LEFT = 1.0

PROBES = {"vpp": "v(vpp)", "vddl": "v(vddl)", "vgn2": "v(xdut.vgn2)", "ivpp": "i(vvpp)"}
CHANNEL_PROBES = {"in": "v(in{n})", "out": "v(out{n})", "gp6": "v(xdut.gp6_{n})", "gn3": "v(xdut.gn3_{n})"}


def vector(raw, name):
    # ngspice writes saved node voltages under their bare names and currents as SOURCE#branch
    if name.startswith("v("):
        return raw[name[2:-1]]
    return raw[name[2:-1] + "#branch"]


def probes(raw):
    data = {"time": raw.time}
    data.update({key: vector(raw, name) for key, name in PROBES.items()})
    for channel in range(CHANNELS):
        data.update({f"{key}{channel}": vector(raw, name.format(n=channel)) for key, name in CHANNEL_PROBES.items()})
    return data


def saved():
    names = list(PROBES.values()) + list(PROBE_VECTORS)
    names += [name.format(n=channel) for channel in range(CHANNELS) for name in CHANNEL_PROBES.values()]
    return ".save " + " ".join(dict.fromkeys(names))


def edges():
    return sorted((edge for pattern in PATTERNS for edge in pattern.edges), key=lambda edge: (edge.time, edge.channel))


def pattern_stop(k):
    return PATTERNS[k + 1].start if k + 1 < len(PATTERNS) else STOP


def own_edges(channel):
    return [edge for edge in edges() if edge.channel == channel]


def input_edge(data, edge, vdd):
    direction = "rise" if edge.rising else "fall"
    return wf.crossing(data["time"], data[f"in{edge.channel}"], vdd / 2, direction, edge.time - 10 * NS, edge.time + EDGE_WINDOW)


def edge_figures(data, vdd, vpp):
    # An output that never reaches half VPP within the window gives the window as its delay, a bound that fails the row.
    time = data["time"]
    delays = {True: [], False: []}
    completed = missed = 0
    for edge in edges():
        direction = "rise" if edge.rising else "fall"
        start = input_edge(data, edge, vdd)
        out = data[f"out{edge.channel}"]
        try:
            delays[edge.rising].append(wf.crossing(time, out, vpp / 2, direction, start, start + EDGE_WINDOW) - start)
        except MeasureError:
            delays[edge.rising].append(EDGE_WINDOW)
        try:
            wf.crossing(time, out, (OUT_HIGH if edge.rising else OUT_LOW) * vpp, direction, start, start + EDGE_WINDOW)
            completed += 1
        except MeasureError:
            missed += 1
    return max(delays[True]), max(delays[False]), completed, missed


def overheads(data, vpp):
    time = data["time"]
    shares = {}
    for name, (start, switching) in CYCLES.items():
        charge = -wf.step_integral(time, data["ivpp"], start, start + PERIOD)
        load = switching * CLOAD * vpp
        shares[name] = 100 * (charge - load) / load
    return shares


def low_windows(data, channel):
    # Each window after a fall opens as GN3 turns M3 on, so the whole falling-edge feedthrough is inside. The
    # first opens with the first pattern, every input having been low since power-up.
    time = data["time"]
    own = own_edges(channel)
    rises = [edge.time for edge in own if edge.rising] + [STOP]
    windows = [(PATTERNS[0].start, rises[0])]
    for edge in own:
        if not edge.rising:
            start = wf.crossing(time, data[f"gn3{channel}"], GN3_LEVEL, "rise", edge.time, edge.time + EDGE_WINDOW)
            windows.append((start, min(rise for rise in rises if rise > edge.time)))
    return windows


def gate_drive_low(data, stress):
    time = data["time"]
    worst = 0.0
    for channel in range(CHANNELS):
        for start, stop in low_windows(data, channel):
            worst = max(worst, wf.maximum(time, [abs(v) for v in stress[channel]], start, stop))
    return worst


def holding(k):
    # channels without an edge of their own in pattern k, each with the level it holds
    pattern = PATTERNS[k]
    moving = {edge.channel for edge in pattern.edges}
    before = [edge for edge in edges() if edge.time < pattern.start]
    held = {}
    for channel in range(CHANNELS):
        if channel in moving:
            continue
        last = [edge for edge in before if edge.channel == channel]
        held[channel] = last[-1].rising if last else False
    return held


def disturbances(data, stress):
    # A holding channel's gate drive, and its OUT against the rail it holds, each from its level at the pattern's
    # start. The supply's own dip through its source resistance moves both rails together, so OUT against VSS
    # is given apart.
    time = data["time"]
    gate, out, pin = 0.0, 0.0, 0.0
    for k, pattern in enumerate(PATTERNS):
        start, stop = pattern.start, pattern_stop(k)
        for channel, high in holding(k).items():
            level = data[f"out{channel}"]
            gate = max(gate, movement(time, stress[channel], start, stop))
            out = max(out, movement(time, wf.difference(data["vpp"], level) if high else level, start, stop))
            pin = max(pin, movement(time, level, start, stop))
    return gate, out, pin


def movement(time, values, start, stop):
    reference = wf.value_at(time, values, start)
    return max(abs(value - reference) for value in wf.samples(time, values, start, stop))


def vgn2_rises(data, start, stop):
    time, vgn2 = data["time"], data["vgn2"]
    rises, moment = [], start
    while True:
        half = wf.value_at(time, data["vddl"], moment) / 2
        try:
            moment = wf.crossing(time, vgn2, half, "rise", moment, stop)
        except MeasureError:
            return rises
        rises.append(moment)
        moment += 0.1 * NS


def served(data, stress, vdd):
    # the VGN2, counted from the first channel's edge, in which each channel's gp6 left VPP
    time = data["time"]
    found = {}
    for pattern in PATTERNS:
        if pattern.name not in GRANTS:
            continue
        first, second = [edge for edge in pattern.edges if edge.rising]
        begin = input_edge(data, first, vdd)
        rises = vgn2_rises(data, begin, begin + EDGE_WINDOW)
        counts = []
        for edge in (first, second):
            left = wf.crossing(time, stress[edge.channel], GP6_LEFT, "rise", input_edge(data, edge, vdd), begin + EDGE_WINDOW)
            counts.append(sum(1 for rise in rises if rise <= left))
        if counts != [1, GRANTS[pattern.name]]:
            raise MeasureError(
                f"{pattern.name}: the two channels' gp6 left VPP in VGN2 {counts[0]} and {counts[1]} from the first edge, "
                f"not 1 and {GRANTS[pattern.name]}, so the grant latch did not close between the two offsets"
            )
        found[pattern.name] = (counts[1], input_edge(data, second, vdd) - begin)
    return found


def measure(data, raw, elements, vdd, vpp):
    time = data["time"]
    stress = [wf.difference(data["vpp"], data[f"gp6{channel}"]) for channel in range(CHANNELS)]
    figures = {}

    # edges and delays
    tpd_rise, tpd_fall, completed, missed = edge_figures(data, vdd, vpp)
    figures["edges_ok"] = completed
    figures["edges_missed"] = missed
    figures["tpd_rise_ns"] = tpd_rise / NS
    figures["tpd_fall_ns"] = tpd_fall / NS

    # charge per cycle
    shares = overheads(data, vpp)
    figures["overhead_pct"] = max(shares.values())
    figures.update({f"overhead_{name}_pct": share for name, share in shares.items()})

    # gate drive, drop and holding channels
    figures["drop_mv"] = 1000 * max(wf.value_at(time, wf.difference(data["vpp"], data[f"out{channel}"]), STOP) for channel in range(CHANNELS))
    figures["stress_v"] = max(wf.maximum(time, values, PATTERNS[0].start, STOP) for values in stress)
    figures["vgs_low_v"] = gate_drive_low(data, stress)
    gate, out, pin = disturbances(data, stress)
    figures["disturb_gp6_mv"] = 1000 * gate
    figures["disturb_out_mv"] = 1000 * out
    figures["disturb_out_pin_mv"] = 1000 * pin

    # grants and supply
    for name, (count, offset) in served(data, stress, vdd).items():
        figures[f"{name}_offset_ns"] = offset / NS
        figures[f"{name}_vgn2"] = count
    figures["vpp_dip_mv"] = 1000 * (vpp - min(wf.samples(time, data["vpp"], PATTERNS[0].start, PATTERNS[-1].start)))

    # device maxima over the measurement, every channel
    gated = [device for device in elements if isinstance(device, devices.Transistor)]
    plates = [device for device in elements if isinstance(device, devices.Capacitor)]
    (gate, _), (drain, _) = devices.maxima(raw, gated)
    figures["device_vgs_max_v"] = gate
    figures["device_vds_max_v"] = drain
    if plates:
        figures["mim_v_max_v"] = devices.mim_maximum(raw, plates)[0]
    return figures


def offsets(data, vdd):
    # The inside offset sets the second READY halfway between the first READY and VGN2's start. The outside one
    # sets it as the first channel's base line reaches half VDD, which the channel starts only after its grant
    # latch has closed, so the second channel waits nearly a whole VGN2 and the meter's reset.
    time = data["time"]
    half = wf.value_at(time, data["vddl"], PROBE_EDGE) / 2
    start = wf.crossing(time, data["in0"], vdd / 2, "rise", PROBE_EDGE - 10 * NS, PROBE_STOP)
    ready = wf.crossing(time, data["ready0"], half, "rise", start, PROBE_STOP)
    begin = wf.crossing(time, data["vgn2"], half, "rise", start, PROBE_STOP)
    line = wf.crossing(time, data["line0"], vdd / 2, "rise", start, PROBE_STOP)
    if not ready <= begin <= line:
        raise MeasureError(f"READY, VGN2 and the base line rose at {ready:g}, {begin:g} and {line:g} s, not in that order")
    return {"offset_inside": (begin - ready) / 2, "offset_outside": line - ready, "offset_fall": begin - start}


def load_probe(path):
    raw = wf.read_wrdata(path)
    keys = ("in0", "vddl", "ready0", "vgn2", "line0")
    return {"time": raw.time, **{key: raw[name] for key, name in zip(keys, PROBE_VECTORS)}}


def write_offsets(values, path):
    variables = "".join(f"\t{k}\t{name}\ttime\n" for k, name in enumerate(values))
    numbers = list(values.values())
    Path(path).write_text(
        "Title: grant offsets\nDate: none\nPlotname: probe\nFlags: real\n"
        f"No. Variables: {len(values)}\nNo. Points: 1\nVariables:\n{variables}"
        f"Values:\n 0\t{numbers[0]!r}\n" + "".join(f"\t{value!r}\n" for value in numbers[1:])
    )


def probe_control(run_dir, vdd, temperature):
    run_dir = Path(run_dir)
    # the tester's slot has served the trim, so the probe and the measurement start from the patterns
    lines = ["alterparam slot=0", "reset", f"option temp={temperature:g}"]
    lines += ["* one channel's VGN2 at the corner, for the grant offsets", f"tran 1u {PROBE_STOP:g}"]
    lines += [f"wrdata {run_dir / 'probe_wave.txt'} {' '.join(PROBE_VECTORS)}"]
    lines += [f"shell {sys.executable} {Path(__file__).resolve()} offsets {run_dir} {vdd!r}", f"load {run_dir / 'offsets.raw'}"]
    for name in ("offset_inside", "offset_outside", "offset_fall"):
        lines += [f"let {name}_found = {name}", f"alterparam {name} = $&{name}_found"]
    lines += ["reset", f"option temp={temperature:g}"]
    return lines


def offsets_main(argv):
    if len(argv) != 4:
        print("usage: quad_part.py offsets RUN_DIR VDD", file=sys.stderr)
        return 2
    run_dir = Path(argv[2])
    (run_dir / "offsets.raw").unlink(missing_ok=True)
    try:
        write_offsets(offsets(load_probe(run_dir / "probe_wave.txt"), float(argv[3])), run_dir / "offsets.raw")
    except (MeasureError, ValueError) as error:
        print(f"quad_part.py: {error}", file=sys.stderr)
        return 2
    return 0


def trimmed(run_dir, vdd, temperature):
    deck = DECK.read_text()
    cells = ROOT / "cells"
    elements = devices.transistors(cells, BLOCKS, deck, "weylift4", COPIES)
    elements += devices.capacitors(cells, MIM_BLOCKS, deck, "weylift4", COPIES)
    nets = ".save " + " ".join(f"v({net})" for net in devices.nets(elements))
    (Path(run_dir) / "offsets.raw").unlink(missing_ok=True)
    trims, _ = channel_trim.session(deck, run_dir, "quad_part", CHANNELS, [saved(), nets], probe_control(run_dir, vdd, temperature))
    return trims, elements


def main():
    try:
        run_dir = Path(setting("SIGNOFF_DIR"))
        vdd = float(setting("SIGNOFF_VDD"))
        vpp = float(setting("SIGNOFF_VPP"))
        temperature = float(setting("SIGNOFF_TEMP"))
        trims, elements = trimmed(run_dir, vdd, temperature)
        rejects = [channel for channel, trim in enumerate(trims) if trim.decision.reject]
        if rejects:
            print(f"quad_part: no code gives {tester.LIMIT_MV:g} mV or less on channel {', '.join(map(str, rejects))}, the part is a reject", file=sys.stderr)
            for channel, trim in enumerate(trims):
                print(f"code{channel} = {trim.decision.code}")
            return 1
        raw = wf.read_wrdata(run_dir / "measure_wave.txt")
        figures = measure(probes(raw), raw, elements, vdd, vpp)
        figures.update({f"code{channel}": trim.decision.code for channel, trim in enumerate(trims)})
    except (SimulationError, MeasureError, devices.DeviceError, tester.TableError, ValueError) as error:
        print(f"quad_part: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "offsets":
        sys.exit(offsets_main(sys.argv))
    sys.exit(main())
