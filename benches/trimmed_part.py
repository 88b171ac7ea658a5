import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import devices
import production_trim
import tester
import waveform as wf
from simulation import SimulationError, setting
from waveform import MeasureError

DECK = ROOT / "benches" / "trimmed_part.sp"
BLOCKS = ("weylift_levelup", "weylift_outpair")
MIM_BLOCKS = ("weylift_levelup", "weylift_pulse")

US = 1e-6
NS = 1e-9
PC = 1e-12
CLOAD = 20e-12
M5_UNITS = 16

PERIOD = 10 * US
CYCLE_RISES = [40 * US, 50 * US, 60 * US]
HOLD_RISE = 70 * US
MEASURE_STOP = 270 * US

# output edge levels, as shares of VPP
OUT_LOW = 0.1
OUT_HIGH = 0.9

# gate drive and break-before-make levels
GN3_LEVEL = 0.5
GP6_RETURNED = 0.4
GP6_LEFT = 1.0

PROBES = {
    "in": "in",
    "out": "out",
    "vpp": "vpp",
    "vddl": "vddl",
    "gp6": "xdut.gp6",
    "gp4": "xdut.xlevelup.gp4",
    "vgn2": "xdut.vgn2",
    "gn3": "xdut.gn3",
    "ivpp": "vvpp#branch",
    "m5_unit": "vm5_sense#branch",
}

# the input buffer has a VDD source of its own, so vvdd feeds the part alone
SUPPLIES = {"vdd": "vvdd#branch", "vddl": "vvddl#branch", "vpp": "vvpp#branch"}


def probes(raw):
    data = {"time": raw.time}
    data.update({key: raw[vector] for key, vector in PROBES.items()})
    return data


def load(path):
    return probes(wf.read_wrdata(path))


def edge_figures(data, vdd, vpp):
    time = data["time"]
    rising, falling, edges_ok = [], [], 0
    for rise in CYCLE_RISES[1:]:
        fall = rise + PERIOD / 2
        rising.append(wf.delay(time, data["in"], data["out"], vdd / 2, vpp / 2, "rise", rise - 10 * NS, fall))
        falling.append(wf.delay(time, data["in"], data["out"], vdd / 2, vpp / 2, "fall", fall - 10 * NS, rise + PERIOD))
        for edge, level, start, stop in (("rise", 0.9 * vpp, rise, rise + 2 * US), ("fall", 0.1 * vpp, fall, fall + 2 * US)):
            try:
                wf.crossing(time, data["out"], level, edge, start, stop)
                edges_ok += 1
            except MeasureError:
                pass
    return max(rising), max(falling), edges_ok


def gate_drive_low(data, stress):
    # the window opens as GN3 turns M3 on, so the whole falling-edge feedthrough is inside
    time = data["time"]
    worst = 0.0
    for rise in CYCLE_RISES[1:]:
        fall = rise + PERIOD / 2
        start = wf.crossing(time, data["gn3"], GN3_LEVEL, "rise", fall, rise + PERIOD)
        worst = max(worst, wf.maximum(time, [abs(v) for v in stress], start, rise + PERIOD))
    return worst


def break_before_make(data, stress):
    time = data["time"]
    falling, rising = [], []
    for fall in [rise + PERIOD / 2 for rise in CYCLE_RISES]:
        returned = wf.crossing(time, stress, GP6_RETURNED, "fall", fall, fall + 2 * US)
        on = wf.crossing(time, data["gn3"], GN3_LEVEL, "rise", fall, fall + 2 * US)
        falling.append(on - returned)
    for rise in CYCLE_RISES + [HOLD_RISE]:
        off = wf.crossing(time, data["gn3"], GN3_LEVEL, "fall", rise, rise + 2 * US)
        left = wf.crossing(time, stress, GP6_LEFT, "rise", rise, rise + 2 * US)
        rising.append(left - off)
    return min(falling), min(rising)


def m5_charge(data):
    # charge from VPP through M5 while VGN2 is above half VDDL
    time = data["time"]
    current = [M5_UNITS * unit for unit in data["m5_unit"]]
    worst = 0.0
    for rise in CYCLE_RISES + [HOLD_RISE]:
        half = wf.value_at(time, data["vddl"], rise) / 2
        start = wf.crossing(time, data["vgn2"], half, "rise", rise, rise + 2 * US)
        stop = wf.crossing(time, data["vgn2"], half, "fall", start, rise + 2 * US)
        worst = max(worst, wf.integral(time, current, start, stop))
    return worst


def output_edges(data, vpp):
    # 10 to 90 % of VPP at the pin, slowest of the measured cycles
    time, out = data["time"], data["out"]
    rising, falling = [], []
    for rise in CYCLE_RISES[1:]:
        fall = rise + PERIOD / 2
        low = wf.crossing(time, out, OUT_LOW * vpp, "rise", rise, fall)
        rising.append(wf.crossing(time, out, OUT_HIGH * vpp, "rise", low, fall) - low)
        high = wf.crossing(time, out, OUT_HIGH * vpp, "fall", fall, rise + PERIOD)
        falling.append(wf.crossing(time, out, OUT_LOW * vpp, "fall", high, rise + PERIOD) - high)
    return max(rising), max(falling)


def supply_charges(raw):
    # charge drawn from each supply over the half period that follows each edge of the third cycle, from 0.5 us before it
    time = raw.time
    rise = CYCLE_RISES[2]
    fall = rise + PERIOD / 2
    windows = {"rise": (rise - 0.5 * US, fall - 0.5 * US), "fall": (fall - 0.5 * US, rise + PERIOD - 0.5 * US)}
    figures = {}
    for supply, vector in SUPPLIES.items():
        current = raw[vector]
        for edge, (start, stop) in windows.items():
            figures[f"{supply}_{edge}_pc"] = -wf.step_integral(time, current, start, stop) / PC
    return figures


def integration_figures(raw, vpp):
    out_rise, out_fall = output_edges(probes(raw), vpp)
    figures = {"out_rise_ns": out_rise / NS, "out_fall_ns": out_fall / NS}
    figures.update(supply_charges(raw))
    return figures


def measure(data, raw, elements, vdd, vpp):
    time = data["time"]
    stress = wf.difference(data["vpp"], data["gp6"])
    figures = {}

    tpd_rise, tpd_fall, edges_ok = edge_figures(data, vdd, vpp)
    figures["edges_ok"] = edges_ok
    figures["tpd_rise_ns"] = tpd_rise / NS
    figures["tpd_fall_ns"] = tpd_fall / NS

    # charge over the third cycle
    start = CYCLE_RISES[2] - 0.5 * US
    charge = -wf.step_integral(time, data["ivpp"], start, start + PERIOD)
    figures["overhead_pct"] = 100 * (charge - CLOAD * vpp) / (CLOAD * vpp)

    figures["vgs_low_v"] = gate_drive_low(data, stress)
    figures["drop_mv"] = 1000 * wf.value_at(time, wf.difference(data["vpp"], data["out"]), MEASURE_STOP)
    figures["stress_v"] = wf.maximum(time, stress, CYCLE_RISES[0], MEASURE_STOP)

    bbm_fall, bbm_rise = break_before_make(data, stress)
    figures["bbm_fall_ns"] = bbm_fall / NS
    figures["bbm_rise_ns"] = bbm_rise / NS
    figures["m5_charge_pc"] = m5_charge(data) / PC

    # device maxima over the measurement
    gated = [device for device in elements if isinstance(device, devices.Transistor)]
    plates = [device for device in elements if isinstance(device, devices.Capacitor)]
    (gate, _), (drain, _) = devices.maxima(raw, gated)
    figures["device_vgs_max_v"] = gate
    figures["device_vds_max_v"] = drain
    if plates:
        figures["mim_v_max_v"] = devices.mim_maximum(raw, plates)[0]
    figures["m5_vgs_max_v"] = max(wf.difference(data["vpp"], data["gp4"]))
    return figures


def trimmed(deck_path, name, run_dir, parameters=None):
    deck = Path(deck_path).read_text()
    elements = devices.transistors(ROOT / "cells", BLOCKS, deck) + devices.capacitors(ROOT / "cells", MIM_BLOCKS, deck)
    saved = ".save " + " ".join(f"v({net})" for net in devices.nets(elements))
    trim, _ = production_trim.session(deck, run_dir, name, [saved], parameters)
    return trim, elements


def part_figures(trim, elements, raw, vdd, vpp):
    figures = measure(probes(raw), raw, elements, vdd, vpp)
    figures["drop_pretrim_mv"] = trim.rows[0].drop_mv
    figures["code"] = trim.decision.code
    figures["sweep_stress_v"] = production_trim.sweep_stress(trim)
    figures["table_stress_v"] = production_trim.table_stress(trim)
    return figures


def main():
    try:
        run_dir = Path(setting("SIGNOFF_DIR"))
        vdd = float(setting("SIGNOFF_VDD"))
        vpp = float(setting("SIGNOFF_VPP"))
        trim, elements = trimmed(DECK, "trimmed_part", run_dir)
        if trim.decision.reject:
            print(f"trimmed_part: no code gives {tester.LIMIT_MV:g} mV or less, the part is a reject", file=sys.stderr)
            print(f"code = {trim.decision.code}")
            print(f"drop_pretrim_mv = {trim.rows[0].drop_mv:.4g}")
            return 1
        raw = wf.read_wrdata(run_dir / "measure_wave.txt")
        figures = part_figures(trim, elements, raw, vdd, vpp)
        figures.update(integration_figures(raw, vpp))
    except (SimulationError, MeasureError, devices.DeviceError, tester.TableError, ValueError) as error:
        print(f"trimmed_part: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
