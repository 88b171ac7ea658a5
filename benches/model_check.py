import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import model_fit as fit
import simulation
import production_trim
import tester
import waveform as wf
from model_fit import FitError
from simulation import SimulationError, printed, setting, signoff_files, simulate
from waveform import MeasureError

DECKS = ROOT / "benches" / "model_check"
MODEL = ROOT / "model" / "weylift.sv"
BENCH = ROOT / "benches" / "model_check.sv"

US = 1e-6
NS = 1e-9
PC = 1e-12
MS = 1e-3
CLOAD = 20e-12

# the levelup deck's two codes span the table, and the node deck holds gp6 near a trimmed part's drive
FIRST_CODE = 0
SECOND_CODE = 7
NODE_DRIVE = 3.4
NODE_STEP = 0.05

# whole part: cycles at 40, 50 and 60 us, the hold from 70 us, gp6 read 2 us after the third rising edge
PERIOD = 10 * US
CYCLE_RISES = (40 * US, 50 * US, 60 * US)
HOLD_RISE = 70 * US
DRIVE_AFTER = 2 * US
DROOP_FROM = HOLD_RISE + 0.2 * MS

UNITS = {
    "d_pon_rise": "s", "d_gn3_fall": "s", "d_pon_fall": "s", "d_gn3_rise": "s", "gn3_edge": "s", "gn3_high": "V",
    "d_vgn2": "s", "d_leg_start": "s", "t_meter": "s", "d_return_start": "s", "d_return_end": "s",
    "q_unit": "C", "q_base": "C", "c_gp6": "F", "c_gd": "F", "c_hold": "F", "i_leak": "A",
    "beta6": "A/V2", "vth6": "V", "beta6_sat": "A/V2", "vth6_sat": "V", "beta3": "A/V2", "vth3": "V",
    "q_rise": "C", "c_rise": "F", "q_fall": "C", "c_fall": "F", "i_static_low": "A", "i_static_high": "A",
}


def run_deck(name, run_dir, parameters=None):
    extra = [f".param {key}={value:g}" for key, value in (parameters or {}).items()]
    text = (DECKS / f"{name}.sp").read_text()
    # a deck's own .param line comes after the extra ones and would win, so the extra ones replace it
    if extra:
        text = "\n".join(line for line in text.split("\n") if not line.startswith(".param")) + "\n"
    simulate(simulation.compose(text, *signoff_files(), extra), run_dir, name)


def columns(path, names):
    raw = wf.read_wrdata(path)
    data = {"time": raw.time}
    data.update({key: raw[vector] for key, vector in names.items()})
    return data


def fit_front(run_dir, vdd):
    run_deck("front", run_dir)
    data = columns(run_dir / "front_wave.txt", {"in": "v(in)", "pon": "v(pon)", "gn3": "v(gn3)", "vddl": "v(vddl)"})
    return fit.front_timing(data, vdd)


def fit_devices(run_dir, vpp):
    run_deck("devices", run_dir)
    triode = wf.read_wrdata(run_dir / "devices_triode.txt")
    drops = [supply - out for supply, out in zip(triode["v(vpp)"], triode["v(triode_out)"])]
    beta6, vth6 = fit.triode_parameters(triode.time, drops)
    m6 = wf.read_wrdata(run_dir / "devices_m6.txt")
    beta6_sat, vth6_sat = fit.saturation_parameters(m6.time, m6["i(vsaturated_out)"])
    m3 = wf.read_wrdata(run_dir / "devices_m3.txt")
    beta3, vth3 = fit.saturation_parameters(m3.time, [-current for current in m3["i(vsaturated_out)"]])
    return {"beta6": beta6, "vth6": vth6, "beta6_sat": beta6_sat, "vth6_sat": vth6_sat, "beta3": beta3, "vth3": vth3}


def fit_node(run_dir, vpp):
    run_deck("node", run_dir, {"drive": NODE_DRIVE, "step": NODE_STEP})
    data = columns(run_dir / "node_wave.txt", {
        "charge_drive": "i(vcharge_drive)",
        "high_drive": "i(vhigh_drive)",
        "high_supply": "i(vhigh_supply)",
        "low_supply": "i(vlow_supply)",
    })
    data["vpp_value"] = vpp
    return fit.node_parameters(data, NODE_DRIVE, NODE_STEP)


def fit_levelup(run_dir, node):
    run_deck("levelup", run_dir, {"first_code": FIRST_CODE, "second_code": SECOND_CODE})
    data = columns(run_dir / "levelup_wave.txt", {
        "pon": "v(pon)", "vgn2": "v(vgn2)", "gp6": "v(gp6)", "load": "v(load)", "vpp": "v(vpp)", "vddl": "v(vddl)", "ivpp": "i(vvpp)",
    })
    runs = [fit.sequence(data, *window) for window in fit.SEQUENCES]
    return fit.levelup_parameters(runs[0], runs[1], FIRST_CODE, SECOND_CODE, node)


def parameters(run_dir, vdd, vpp):
    sources = {}
    for bench, found in (
        ("front", fit_front(run_dir, vdd)),
        ("devices", fit_devices(run_dir, vpp)),
    ):
        sources.update({name: (value, bench) for name, value in found.items()})
    node = fit_node(run_dir, vpp)
    sources.update({name: (value, "node") for name, value in node.items()})
    sources.update({name: (value, "levelup") for name, value in fit_levelup(run_dir, node).items()})
    if missing := [name for name in UNITS if name not in sources]:
        raise FitError(f"the fit gave no {', '.join(missing)}")
    return sources


def write_parameters(sources, path, corner):
    lines = [
        "# weylift model parameters, written by python3 benches/model_check.py from its block decks",
        f"# corner {corner['name']}: VDD {corner['vdd']:g} V, VDDL {corner['vddl']:g} V, VPP {corner['vpp']:g} V, {corner['temp']:g} C",
        "# name value unit bench",
    ]
    lines += [f"{name} {value:.9g} {UNITS[name]} {bench}" for name, (value, bench) in sources.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def part_figures(path, vdd, vpp):
    data = columns(path, {"in": "v(in)", "out": "v(out)", "vpp": "v(vpp)", "gp6": "v(xdut.gp6)", "ivpp": "i(vvpp)"})
    time = data["time"]
    drive = wf.difference(data["vpp"], data["gp6"])
    rising, falling = [], []
    for rise in CYCLE_RISES[1:]:
        fall = rise + PERIOD / 2
        rising.append(wf.delay(time, data["in"], data["out"], vdd / 2, vpp / 2, "rise", rise - 10 * NS, fall))
        falling.append(wf.delay(time, data["in"], data["out"], vdd / 2, vpp / 2, "fall", fall - 10 * NS, rise + PERIOD))
    start = CYCLE_RISES[2] - 0.5 * US
    charge = -wf.integral(time, data["ivpp"], start, start + PERIOD)
    stop = time[-1]
    droop = (wf.value_at(time, drive, DROOP_FROM) - wf.value_at(time, drive, stop)) / (stop - DROOP_FROM)
    return {
        "tpd_rise_ns": max(rising) / NS,
        "tpd_fall_ns": max(falling) / NS,
        "drive_v": wf.value_at(time, drive, CYCLE_RISES[2] + DRIVE_AFTER),
        "overhead_pc": (charge - CLOAD * vpp) / PC,
        "droop_mv_ms": droop * 1000 * MS,
        "drop_mv": 1000 * wf.value_at(time, wf.difference(data["vpp"], data["out"]), stop),
    }


def model_figures(run_dir, parameter_file, corner, code):
    program = Path(run_dir) / "model_check.vvp"
    log = Path(run_dir) / "model_check_icarus.log"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(BENCH), str(MODEL)], capture_output=True, text=True)
        if built.returncode != 0:
            raise SimulationError(f"iverilog failed: {built.stderr.strip()[:400]}")
        ran = subprocess.run(
            ["vvp", "-n", str(program), f"+parameters={parameter_file}", f"+vdd={corner['vdd']:g}", f"+vddl={corner['vddl']:g}",
             f"+vpp={corner['vpp']:g}", f"+code={code}"],
            capture_output=True, text=True, timeout=600,
        )
    except OSError as error:
        raise SimulationError(f"cannot run Icarus ({error.strerror})") from None
    except subprocess.TimeoutExpired:
        raise SimulationError("the model's run did not end within 600 s") from None
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout.upper() or "ERROR" in ran.stdout.upper():
        raise SimulationError(f"the model's run failed, see {log}")
    figures = printed(ran.stdout)
    wanted = ["model_tpd_rise_ns", "model_tpd_fall_ns", "model_drive_v", "model_overhead_pc", "model_droop_mv_ms", "model_drop_mv"]
    if missing := [name for name in wanted if name not in figures]:
        raise SimulationError(f"the model's run printed no {', '.join(missing)}, see {log}")
    return figures


def comparison(model, part):
    rise = fit.error_pct(model["model_tpd_rise_ns"], part["tpd_rise_ns"])
    fall = fit.error_pct(model["model_tpd_fall_ns"], part["tpd_fall_ns"])
    return {
        "delay_error_pct": max(rise, fall),
        "rise_error_pct": rise,
        "fall_error_pct": fall,
        "drive_error_mv": 1000 * abs(model["model_drive_v"] - part["drive_v"]),
        "charge_error_pct": fit.error_pct(model["model_overhead_pc"], part["overhead_pc"]),
        "droop_error_pct": fit.error_pct(model["model_droop_mv_ms"], part["droop_mv_ms"]),
    }


def main():
    try:
        run_dir = Path(setting("SIGNOFF_DIR"))
        corner = production_trim.corner()
        corner["name"] = setting("SIGNOFF_CORNER")

        sources = parameters(run_dir, corner["vdd"], corner["vpp"])
        parameter_file = run_dir / "parameters.txt"
        write_parameters(sources, parameter_file, corner)

        trim, _ = production_trim.session((DECKS / "part.sp").read_text(), run_dir, "part")
        if trim.decision.reject:
            print(f"model_check: no code gives {tester.LIMIT_MV:g} mV or less, so the part is a reject kept at code {trim.decision.code}", file=sys.stderr)
        part = part_figures(run_dir / "part_wave.txt", corner["vdd"], corner["vpp"])
        model = model_figures(run_dir, parameter_file, corner, trim.decision.code)
        errors = comparison(model, part)
    except (SimulationError, MeasureError, FitError, tester.TableError, OSError, ValueError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1

    print(f"code = {trim.decision.code}")
    for name, value in {**errors, **{f"part_{key}": value for key, value in part.items()}, **model}.items():
        print(f"{name} = {value:.6g}")
    for name, (value, _) in sources.items():
        print(f"fit_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
