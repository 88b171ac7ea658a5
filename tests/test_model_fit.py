import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import model_fit as fit
from waveform import MeasureError

NS = 1e-9
US = 1e-6


def ramp(time, start, width, low, high):
    # a straight edge from low to high between start and start + width
    values = []
    for t in time:
        share = min(max((t - start) / width, 0.0), 1.0)
        values.append(low + share * (high - low))
    return values


def grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + k * step for k in range(count + 1)]


def edges(time, level, moments):
    # a signal that steps between 0 and level at each (moment, up) with 0.2 ns edges
    values = [0.0] * len(time)
    for moment, up in moments:
        edge = ramp(time, moment - 0.1 * NS, 0.2 * NS, 0.0, level) if up else ramp(time, moment - 0.1 * NS, 0.2 * NS, level, 0.0)
        values = [v + e - (0.0 if up else level) for v, e in zip(values, edge)]
    return values


def front_case(pon_rise=6 * NS, gn3_fall=0.5 * NS, pon_fall=1.5 * NS, gn3_rise=11 * NS, gn3_edge=1.6 * NS):
    time = grid(11.9 * US, 14.1 * US, 0.05 * NS)
    rise, fall = fit.FRONT_RISE, fit.FRONT_FALL
    gn3_high = 4.0
    gn3_down = ramp(time, rise + gn3_fall - 0.1 * NS, 0.2 * NS, gn3_high, 0.0)
    gn3_up = ramp(time, fall + gn3_rise - gn3_edge / 1.6, gn3_edge / 0.8, 0.0, gn3_high)
    return {
        "time": time,
        "in": edges(time, 1.8, [(rise, True), (fall, False)]),
        "pon": edges(time, 5.0, [(rise + pon_rise, True), (fall + pon_fall, False)]),
        "gn3": [down if t < fall else up for t, down, up in zip(time, gn3_down, gn3_up)],
        "vddl": [5.0] * len(time),
    }


def test_front_delays_known_answer():
    figures = fit.front_timing(front_case(), 1.8)
    assert figures["d_pon_rise"] == pytest.approx(6 * NS, abs=0.02 * NS)
    assert figures["d_gn3_fall"] == pytest.approx(0.5 * NS, abs=0.02 * NS)
    assert figures["d_pon_fall"] == pytest.approx(1.5 * NS, abs=0.02 * NS)
    assert figures["d_gn3_rise"] == pytest.approx(11 * NS, abs=0.02 * NS)
    assert figures["gn3_edge"] == pytest.approx(1.6 * NS, abs=0.02 * NS)
    assert figures["gn3_high"] == pytest.approx(4.0)


def test_front_edges_are_not_swapped():
    figures = fit.front_timing(front_case(pon_rise=3 * NS, pon_fall=9 * NS), 1.8)
    assert figures["d_pon_rise"] == pytest.approx(3 * NS, abs=0.02 * NS)
    assert figures["d_pon_fall"] == pytest.approx(9 * NS, abs=0.02 * NS)


def test_front_without_gn3_high_fails():
    case = front_case()
    case["gn3"] = [0.0] * len(case["time"])
    with pytest.raises(MeasureError):
        fit.front_timing(case, 1.8)


def test_front_without_a_pon_edge_fails():
    case = front_case()
    case["pon"] = [0.0] * len(case["time"])
    with pytest.raises(MeasureError):
        fit.front_timing(case, 1.8)


def sequence_case(drive=3.0, vgn2_delay=8 * NS, meter=13 * NS, leg_start=0.5 * NS, rise_charge=20e-12, fall_charge=3e-12):
    # one rising sequence at 12 us and one falling at 15 us, VPP 9 V, the load taking 180 pC
    time = grid(11.9 * US, 16 * US, 0.1 * NS)
    pon_rise, pon_fall = fit.SEQUENCES[0]
    vpp = 9.0
    start = pon_rise + vgn2_delay + leg_start
    fall_drive = ramp(time, pon_fall + 2 * NS, 4 * NS, drive, 0.0)
    rise_drive = ramp(time, start, meter, 0.0, drive)
    gate_drive = [r if t < pon_fall else f for t, r, f in zip(time, rise_drive, fall_drive)]
    supply = []
    for t in time:
        # a square pulse of current on each edge, of the given charge beyond the load's own on the rising one
        if pon_rise <= t < pon_rise + 100 * NS:
            supply.append(-(rise_charge + fit.CLOAD * vpp) / (100 * NS))
        elif pon_fall <= t < pon_fall + 100 * NS:
            supply.append(-fall_charge / (100 * NS))
        else:
            supply.append(0.0)
    return {
        "time": time,
        "pon": edges(time, 5.0, [(pon_rise, True), (pon_fall, False)]),
        "vgn2": edges(time, 5.0, [(pon_rise + vgn2_delay, True), (pon_rise + vgn2_delay + meter, False)]),
        "gp6": [vpp - d for d in gate_drive],
        "load": ramp(time, pon_rise + 20 * NS, 50 * NS, 0.0, vpp),
        "vpp": [vpp] * len(time),
        "vddl": [5.0] * len(time),
        "ivpp": supply,
    }


def test_sequence_known_answer():
    figures = fit.sequence(sequence_case(), *fit.SEQUENCES[0])
    assert figures["d_vgn2"] == pytest.approx(8 * NS, abs=0.05 * NS)
    assert figures["t_meter"] == pytest.approx(13 * NS, abs=0.05 * NS)
    assert figures["d_leg_start"] == pytest.approx(0.5 * NS, abs=0.05 * NS)
    assert figures["drive"] == pytest.approx(3.0)
    assert figures["d_return_start"] == pytest.approx(2 * NS, abs=0.05 * NS)
    assert figures["d_return_end"] == pytest.approx(6 * NS, abs=0.05 * NS)
    assert figures["overhead_rise"] == pytest.approx(20e-12, rel=1e-3)
    assert figures["overhead_fall"] == pytest.approx(3e-12, rel=1e-3)


def test_sequence_without_vgn2_fails():
    case = sequence_case()
    case["vgn2"] = [0.0] * len(case["time"])
    with pytest.raises(MeasureError):
        fit.sequence(case, *fit.SEQUENCES[0])


NODE = {"c_gp6": 5e-12, "c_gd": 0.1e-12}


def run(drive, rise=18e-12, fall=3e-12, vpp=9.0):
    return {"vpp": vpp, "drive": drive, "drive_before_fall": drive, "overhead_rise": rise, "overhead_fall": fall,
            "d_vgn2": 8 * NS, "d_leg_start": 0.4 * NS, "t_meter": 13 * NS, "d_return_start": 1.3 * NS, "d_return_end": 6.5 * NS}


@pytest.mark.parametrize("swap", [False, True])
def test_levelup_charges_known_answer_in_either_order(swap):
    # removed charge = c_gp6*drive + c_gd*vpp: 15.9 pC at code 0 and 22.2 pC at code 7, so 0.9 pC a unit
    first = run(3.0, rise=17e-12, fall=2e-12)
    second = run(4.26, rise=21.2e-12, fall=3.26e-12)
    codes = (0, 7)
    if swap:
        first, second, codes = second, first, (7, 0)
    found = fit.levelup_parameters(first, second, *codes, NODE)
    assert found["q_unit"] == pytest.approx(0.9e-12)
    assert found["q_base"] == pytest.approx(15.9e-12)
    assert found["c_rise"] == pytest.approx(4.2e-12 / 1.26)
    assert found["q_rise"] == pytest.approx(17e-12 - 3.0 * 4.2e-12 / 1.26)
    assert found["c_fall"] == pytest.approx(1e-12)
    assert found["q_fall"] == pytest.approx(-1e-12)


def test_levelup_at_one_code_fails():
    with pytest.raises(fit.FitError):
        fit.levelup_parameters(run(3.0), run(3.0), 2, 2, NODE)


def test_levelup_with_a_deeper_lower_code_fails():
    with pytest.raises(fit.FitError):
        fit.levelup_parameters(run(4.0), run(3.0), 0, 7, NODE)


def node_case(c_gp6=5e-12, c_gd=0.1e-12, c_hold=5.2e-12, leak=3e-12, static_high=0.5e-9, static_low=55e-9, drive=3.4, step=0.05, vpp=9.0):
    time = sorted(set(grid(10 * US, 12.5 * US, 1 * NS) + grid(12.5 * US, 10.1e-3, 1 * US)))

    def pulse(t, start, charge):
        # the forcing source takes the charge over 20 ns, its branch current negative
        return -charge / (20 * NS) if start <= t < start + 20 * NS else 0.0

    charge_drive = [pulse(t, fit.CHARGE_DRIVE, c_gp6 * drive) + pulse(t, fit.CHARGE_OUT, c_gd * vpp) + pulse(t, fit.CHARGE_STEP, c_hold * step)
                    for t in time]
    return {
        "time": time,
        "charge_drive": charge_drive,
        "high_drive": [leak if t > fit.CHARGE_DRIVE else 0.0 for t in time],
        "high_supply": [-static_high] * len(time),
        "low_supply": [-static_low] * len(time),
        "vpp_value": vpp,
    }


def test_node_known_answer():
    found = fit.node_parameters(node_case(), 3.4, 0.05)
    assert found["c_gp6"] == pytest.approx(5e-12, rel=1e-3)
    assert found["c_gd"] == pytest.approx(0.1e-12, rel=1e-3)
    assert found["c_hold"] == pytest.approx(5.2e-12, rel=1e-3)
    assert found["i_leak"] == pytest.approx(-3e-12, rel=1e-3)
    assert found["i_static_high"] == pytest.approx(0.5e-9, rel=1e-3)
    assert found["i_static_low"] == pytest.approx(55e-9, rel=1e-3)


def test_node_pull_up_is_positive():
    # a pull-up flows out of gp6 into the forcing source, whose branch current is then negative
    found = fit.node_parameters(node_case(leak=-3e-12), 3.4, 0.05)
    assert found["i_leak"] == pytest.approx(3e-12, rel=1e-3)


def test_node_with_no_charge_fails():
    case = node_case()
    case["charge_drive"] = [0.0] * len(case["time"])
    with pytest.raises(fit.FitError):
        fit.node_parameters(case, 3.4, 0.05)


def test_node_cut_short_fails():
    case = node_case()
    keep = [k for k, t in enumerate(case["time"]) if t < 5e-3]
    for name in ("time", "charge_drive", "high_drive", "high_supply", "low_supply"):
        case[name] = [case[name][k] for k in keep]
    with pytest.raises(MeasureError):
        fit.node_parameters(case, 3.4, 0.05)


def triode_drops(beta, vth, drives):
    return [fit.drop_at(beta, vth, v) for v in drives]


def test_triode_known_answer():
    drives = [2.0 + 0.05 * k for k in range(61)]
    beta, vth = fit.triode_parameters(drives, triode_drops(2e-3, 0.8, drives))
    assert beta == pytest.approx(2e-3, rel=1e-6)
    assert vth == pytest.approx(0.8, abs=1e-6)
    # 2 mA/V2 * (2.6 x - x*x/2) = 1 mA gives x*x - 5.2 x + 1 = 0
    assert fit.drop_at(beta, vth, 3.4) == pytest.approx(0.2)


def test_triode_without_points_in_the_span_fails():
    with pytest.raises(fit.FitError):
        fit.triode_parameters([1.0, 1.5], [0.5, 0.4])


def test_saturation_known_answer():
    gates = [0.05 * k for k in range(101)]
    currents = [1.5e-3 * max(v - 0.7, 0.0) ** 2 for v in gates]
    beta, vth = fit.saturation_parameters(gates, currents)
    assert beta == pytest.approx(3e-3, rel=1e-6)
    assert vth == pytest.approx(0.7, abs=1e-6)


def test_saturation_of_a_falling_current_fails():
    gates = [1.0, 2.0, 3.0]
    with pytest.raises(fit.FitError):
        fit.saturation_parameters(gates, [3e-3, 2e-3, 1e-3])


def test_drop_beyond_the_device_is_infinite():
    assert math.isinf(fit.drop_at(2e-3, 0.8, 0.5))


@pytest.mark.parametrize("model, reference, expected", [(11.0, 10.0, 10.0), (9.0, 10.0, 10.0), (20.0, 10.0, 100.0)])
def test_error_known_answer(model, reference, expected):
    assert fit.error_pct(model, reference) == pytest.approx(expected)


def test_error_against_zero_fails():
    with pytest.raises(fit.FitError):
        fit.error_pct(1.0, 0.0)
