import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trimmed_part as bench
import waveform as wf
from devices import Capacitor, Transistor
from production_trim import Row, Trim
from simulation import SimulationError
from waveform import MeasureError

NS = 1e-9
US = 1e-6
PC = 1e-12
VPP = 9.0
VDD = 1.8
VDDL = 5.0

RISES = bench.CYCLE_RISES + [bench.HOLD_RISE]
FALLS = [rise + bench.PERIOD / 2 for rise in bench.CYCLE_RISES]

PAIR = [
    Transistor("xdut.xoutpair.xm6a", "out", "xdut.gp6", "vpp", "vpp"),
    Transistor("xdut.xoutpair.xm3", "out", "xdut.gn3", "0", "0"),
]

# one value a cycle, or a rising edge with the hold edge last; the first cycle is not measured
PART = {
    "tpd_rise_ns": [30.0, 21.0, 23.0],
    "tpd_fall_ns": [18.0, 14.0, 15.0],
    "charge_pc": [270.0, 270.0, 207.0],
    "low_peak_v": [0.30, -0.18, 0.12],
    "gn3_on_ns": [9.5, 10.5, 11.0],
    "gp6_left_ns": [24.0, 22.0, 25.0, 23.0],
    "m5_charge_pc": [1.0, 1.5, 0.8, 1.2],
    "gp4_depth_v": [3.3, 3.45, 3.2, 3.4],
    "peak_v": [4.0, 4.1, 4.05, 4.3],
    "out_rise_ramp_ns": [4.0, 2.5, 3.0],
    "out_fall_ramp_ns": [5.0, 3.5, 2.0],
    "vdd_rise_pc": [5.0, 4.0, 0.9],
    "vdd_fall_pc": [6.0, 7.0, 0.3],
    "vddl_rise_pc": [3.0, 3.5, 2.0],
    "vddl_fall_pc": [2.5, 2.7, 1.1],
}

KNOWN = {
    "edges_ok": 4,
    "tpd_rise_ns": 23.0,
    "tpd_fall_ns": 15.0,
    "overhead_pct": 15.0,
    "vgs_low_v": 0.18,
    "drop_mv": 150.0,
    "stress_v": 4.3,
    "bbm_fall_ns": 2.5,
    "bbm_rise_ns": 18.0,
    "m5_charge_pc": 1.5,
    "device_vgs_max_v": 6.0,
    "device_vds_max_v": 9.0,
    "m5_vgs_max_v": 3.45,
}

# OUT ramps linearly, so 10 to 90 % takes 0.8 of the ramp; the charges are those of the third cycle
INTEGRATION = {
    "out_rise_ns": 2.4,
    "out_fall_ns": 2.8,
    "vdd_rise_pc": 0.9,
    "vdd_fall_pc": 0.3,
    "vddl_rise_pc": 2.0,
    "vddl_fall_pc": 1.1,
    "vpp_rise_pc": 207.0,
    "vpp_fall_pc": 0.0,
}


def part(**changes):
    values = {name: list(series) for name, series in PART.items()}
    values.update(changes)
    return values


def signals(values):
    level = 4.0
    points = {
        "in": [(0.0, 0.0)],
        "out": [(0.0, 0.0)],
        "gn3": [(0.0, VDDL)],
        "stress": [(0.0, 0.05), (14.9 * US, 0.05), (15 * US, 6.0), (15.1 * US, 0.05)],
        "vgn2": [(0.0, 0.0)],
        "gp4": [(0.0, VPP)],
        "m5_unit": [(0.0, 0.0)],
        "ivpp": [(0.0, 0.0)],
        "ivdd": [(0.0, 0.0)],
        "ivddl": [(0.0, 0.0)],
    }

    for k, rise in enumerate(RISES):
        hold = rise == bench.HOLD_RISE
        tpd = 22.0 if hold else values["tpd_rise_ns"][k]
        left = rise + values["gp6_left_ns"][k] * NS
        charge = 300.0 if hold else values["charge_pc"][k]
        # sixteen units of M5 pass the charge, each for 5 ns
        unit = values["m5_charge_pc"][k] * PC / (16 * 5 * NS)
        ramp = 2.0 if hold else values["out_rise_ramp_ns"][k]
        points["in"] += [(rise, 0.0), (rise + 1 * NS, VDD)]
        points["out"] += [(rise + (tpd + 0.5 - ramp / 2) * NS, 0.0), (rise + (tpd + 0.5 + ramp / 2) * NS, VPP)]
        points["gn3"] += [(rise + 3 * NS, VDDL), (rise + 4 * NS, 0.5), (rise + 5 * NS, 0.0)]
        points["vgn2"] += [(rise + t * NS, v) for t, v in ((20, 0), (21, 2.5), (22, 5), (34, 5), (35, 2.5), (36, 0))]
        points["gp4"] += [(rise + 5 * NS, VPP), (rise + 8 * NS, VPP - values["gp4_depth_v"][k]), (rise + 12 * NS, VPP - values["gp4_depth_v"][k]), (rise + 15 * NS, VPP)]
        # a current before VGN2 that must not count as M5's charge during it
        points["m5_unit"] += [(rise + t * NS, a) for t, a in ((10, 0), (11, 100e-6), (15, 100e-6), (16, 0))]
        points["m5_unit"] += [(rise + t * NS, a) for t, a in ((25, 0), (26, unit), (30, unit), (31, 0))]
        current = -charge * PC / (101 * NS)
        points["ivpp"] += [(rise + t * NS, i) for t, i in ((100, 0), (101, current), (201, current), (202, 0))]
        for supply in ("vdd", "vddl"):
            current = -(9.0 if hold else values[f"{supply}_rise_pc"][k]) * PC / (101 * NS)
            points[f"i{supply}"] += [(rise + t * NS, i) for t, i in ((100, 0), (101, current), (201, current), (202, 0))]
        level = 3.6 + 0.1 * k
        points["stress"] += [(left - 2 * NS, 0.05), (left, 1.0), (rise + 35 * NS, level), (rise + 40 * NS, values["peak_v"][k]), (rise + 60 * NS, level)]

        if hold:
            continue
        fall = rise + bench.PERIOD / 2
        on = fall + values["gn3_on_ns"][k] * NS
        tpd = values["tpd_fall_ns"][k]
        ramp = values["out_fall_ramp_ns"][k]
        points["in"] += [(fall, VDD), (fall + 1 * NS, 0.0)]
        points["out"] += [(fall + (tpd + 0.5 - ramp / 2) * NS, VPP), (fall + (tpd + 0.5 + ramp / 2) * NS, 0.0)]
        for supply in ("vdd", "vddl"):
            current = -values[f"{supply}_fall_pc"][k] * PC / (101 * NS)
            points[f"i{supply}"] += [(fall + t * NS, i) for t, i in ((100, 0), (101, current), (201, current), (202, 0))]
        points["gn3"] += [(on - 1 * NS, 0.0), (on, 0.5), (on + 1 * NS, VDDL)]
        # gp6 back within 0.4 V of VPP at 7 ns, and the feedthrough after GN3 but before OUT crosses half VPP
        points["stress"] += [(fall + 5 * NS, level), (fall + 7 * NS, 0.4), (fall + 8 * NS, 0.1), (on, 0.1)]
        points["stress"] += [(fall + 12 * NS, values["low_peak_v"][k]), (fall + 20 * NS, 0.05)]
        # gp4 kicked above VPP, which is no gate drive for M5
        points["gp4"] += [(fall + 20 * NS, VPP), (fall + 22 * NS, VPP + 4.0), (fall + 24 * NS, VPP)]

    # the hold, the drop read at its end
    points["out"] += [(bench.HOLD_RISE + 10 * US, VPP - 0.1), (bench.MEASURE_STOP, VPP - 0.15)]
    points["stress"] += [(bench.MEASURE_STOP, level)]
    return points


def sample(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def synthetic(values, drop=()):
    points = signals(values)
    time = sorted({t for series in points.values() for t, _ in series} | {bench.MEASURE_STOP})
    columns = {name: [sample(series, t) for t in time] for name, series in points.items()}
    stress = columns.pop("stress")
    vectors = {
        "in": columns["in"],
        "out": columns["out"],
        "vpp": [VPP] * len(time),
        "vddl": [VDDL] * len(time),
        "xdut.gp6": [VPP - s for s in stress],
        "xdut.xlevelup.gp4": columns["gp4"],
        "xdut.vgn2": columns["vgn2"],
        "xdut.gn3": columns["gn3"],
        "vvpp#branch": columns["ivpp"],
        "vm5_sense#branch": columns["m5_unit"],
        "vvdd#branch": columns["ivdd"],
        "vvddl#branch": columns["ivddl"],
    }
    for name in drop:
        del vectors[name]
    return wf.Waveform(["time", *vectors], [time, *vectors.values()])


def measured(values, transistors=PAIR):
    raw = synthetic(values)
    return bench.measure(bench.probes(raw), raw, transistors, VDD, VPP)


# known answers


def test_measure_known_answer():
    figures = measured(part())
    assert list(figures) == list(KNOWN)
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


@pytest.mark.parametrize(
    "changes",
    [
        {"tpd_rise_ns": [30.0, 23.0, 21.0], "tpd_fall_ns": [18.0, 15.0, 14.0]},
        {"low_peak_v": [0.30, 0.12, -0.18]},
        {"gn3_on_ns": [11.0, 9.5, 10.5]},
        {"gp6_left_ns": [25.0, 23.0, 22.0, 24.0]},
        {"m5_charge_pc": [1.2, 0.8, 1.0, 1.5]},
        {"gp4_depth_v": [3.45, 3.2, 3.3, 3.4], "peak_v": [4.3, 4.1, 4.05, 4.0]},
    ],
)
def test_the_worst_edge_is_found_in_either_order(changes):
    figures = measured(part(**changes))
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_overhead_takes_the_third_cycle_with_its_sign():
    figures = measured(part(charge_pc=[180.0, 360.0, 234.0]))
    assert figures["overhead_pct"] == pytest.approx(30.0, rel=1e-6)


def test_gate_drive_window_opens_at_gn3():
    # the only feedthrough lies between GN3 at 0.5 V and OUT at half VPP
    figures = measured(part(low_peak_v=[0.05, 0.2, 0.05]))
    assert figures["vgs_low_v"] == pytest.approx(0.2, rel=1e-6)


def test_break_before_make_reads_negative_when_the_order_is_lost():
    # GN3 at 0.5 V 1 ns before gp6 is back within 0.4 V of VPP
    values = part(gn3_on_ns=[9.5, 6.0, 11.0], low_peak_v=[0.30, 0.10, 0.12])
    values["gp6_left_ns"] = [24.0, 22.0, 25.0, 3.0]
    figures = measured(values)
    assert figures["bbm_fall_ns"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["bbm_rise_ns"] == pytest.approx(-1.0, rel=1e-6)


def test_m5_charge_counts_sixteen_units():
    figures = measured(part(m5_charge_pc=[2.0, 2.0, 2.0, 2.0]))
    assert figures["m5_charge_pc"] == pytest.approx(2.0, rel=1e-6)


PLATES = [Capacitor("xdut.xlevelup.xc1a", "xdut.gp6", "vpp")]


def test_mim_maximum_is_the_plates_difference():
    # C1 sits from gp6 to VPP, and the plates are read over the whole record, the 6 V step at 15 us included
    figures = measured(part(), PAIR + PLATES)
    assert figures["mim_v_max_v"] == pytest.approx(6.0, rel=1e-6)
    assert figures["device_vgs_max_v"] == pytest.approx(KNOWN["device_vgs_max_v"], rel=1e-6)


def test_no_mim_figure_without_plates():
    assert "mim_v_max_v" not in measured(part())


def test_device_maxima_cover_the_list_given():
    figures = measured(part(), PAIR[1:])
    assert figures["device_vgs_max_v"] == pytest.approx(VDDL)
    assert figures["device_vds_max_v"] == pytest.approx(VPP)


# figures for integration


def integration(values, drop=()):
    return bench.integration_figures(synthetic(values, drop), VPP)


def test_integration_known_answer():
    figures = integration(part())
    assert list(figures) == list(INTEGRATION)
    for name, value in INTEGRATION.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_slowest_output_edge_in_either_order():
    figures = integration(part(out_rise_ramp_ns=[4.0, 3.0, 2.5], out_fall_ramp_ns=[5.0, 2.0, 3.5]))
    assert figures["out_rise_ns"] == pytest.approx(2.4, rel=1e-6)
    assert figures["out_fall_ns"] == pytest.approx(2.8, rel=1e-6)


def test_output_edges_are_not_swapped():
    figures = integration(part(out_rise_ramp_ns=[2.0, 1.0, 1.0], out_fall_ramp_ns=[2.0, 4.0, 4.0]))
    assert (figures["out_rise_ns"], figures["out_fall_ns"]) == (pytest.approx(0.8, rel=1e-6), pytest.approx(3.2, rel=1e-6))


def test_supply_charge_is_taken_per_edge_of_the_third_cycle():
    figures = integration(part(vdd_rise_pc=[5.0, 4.0, 0.3], vdd_fall_pc=[6.0, 7.0, 0.9]))
    assert (figures["vdd_rise_pc"], figures["vdd_fall_pc"]) == (pytest.approx(0.3, rel=1e-6), pytest.approx(0.9, rel=1e-6))


def test_a_returned_charge_is_negative():
    values = part(vddl_fall_pc=[2.5, 2.7, -0.4])
    assert integration(values)["vddl_fall_pc"] == pytest.approx(-0.4, rel=1e-6)


@pytest.mark.parametrize("name", ["vvdd#branch", "vvddl#branch", "vvpp#branch"])
def test_a_missing_supply_current_fails(name):
    with pytest.raises(MeasureError):
        integration(part(), drop=[name])


def test_an_output_that_stops_short_of_90_percent_fails():
    raw = synthetic(part())
    out = raw["out"]
    out[:] = [min(v, 0.85 * VPP) for v in out]
    with pytest.raises(MeasureError):
        bench.integration_figures(raw, VPP)


# inputs that must fail


@pytest.mark.parametrize("name", ["xdut.gn3", "vm5_sense#branch", "xdut.xlevelup.gp4", "vvpp#branch"])
def test_a_missing_vector_fails(name):
    with pytest.raises(MeasureError):
        bench.probes(synthetic(part(), drop=[name]))


def test_a_missing_device_net_fails():
    raw = synthetic(part())
    with pytest.raises(MeasureError):
        bench.measure(bench.probes(raw), raw, [Transistor("xm", "out", "xdut.kick", "0", "0")], VDD, VPP)


def test_a_missing_gn3_edge_fails():
    raw = synthetic(part())
    data = bench.probes(raw)
    data["gn3"] = [0.0] * len(data["time"])
    with pytest.raises(MeasureError):
        bench.measure(data, raw, PAIR, VDD, VPP)


def test_a_short_run_fails():
    raw = synthetic(part())
    keep = [k for k, moment in enumerate(raw.time) if moment < 200 * US]
    short = wf.Waveform(raw.names, [[column[k] for k in keep] for column in (raw[name] for name in raw.names)])
    with pytest.raises(MeasureError):
        bench.measure(bench.probes(short), short, PAIR, VDD, VPP)


def test_a_missing_output_edge_is_counted():
    values = part()
    raw = synthetic(values)
    data = bench.probes(raw)
    fall = FALLS[2]
    data["out"] = [VPP if fall < t < fall + 3 * US else v for t, v in zip(data["time"], data["out"])]
    edges = bench.edge_figures(data, VDD, VPP)
    assert edges[2] == 3
    assert edges[1] > 1 * US


# the whole bench with the session replaced


def fake_trim(reject=False):
    rows = [Row(code, 151.7 - 14 * code, 3.2 + 0.3 * code) for code in range(8)]
    decision = bench.tester.Decision(7 if reject else 1, reject, True, 137.7, 2, ())
    return Trim(decision, rows)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VPP", str(VPP))
    monkeypatch.setattr(bench.devices, "transistors", lambda cells, blocks, deck: PAIR)
    monkeypatch.setattr(bench.devices, "capacitors", lambda cells, blocks, deck: PLATES)
    return tmp_path


def fake_session(reject=False, seen=None):
    def session(deck, run_dir, name, extra=(), parameters=None):
        if seen is not None:
            seen.append((deck, name, extra, parameters))
        raw = synthetic(part())
        lines = [" ".join(raw.names)] + [" ".join(repr(raw[name][k]) for name in raw.names) for k in range(len(raw.time))]
        (Path(run_dir) / "measure_wave.txt").write_text("\n".join(lines) + "\n")
        return fake_trim(reject), {"code": 7.0 if reject else 1.0}

    return session


def test_bench_prints_every_figure(signoff, monkeypatch, capsys):
    seen = []
    monkeypatch.setattr(bench.production_trim, "session", fake_session(seen=seen))
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    known = list(KNOWN)
    known.insert(known.index("device_vds_max_v") + 1, "mim_v_max_v")
    assert list(printed) == known + ["drop_pretrim_mv", "code", "sweep_stress_v", "table_stress_v"] + list(INTEGRATION)
    assert float(printed["mim_v_max_v"]) == pytest.approx(6.0, rel=1e-6)
    assert float(printed["vpp_rise_pc"]) == pytest.approx(207.0, rel=1e-5)
    assert float(printed["overhead_pct"]) == pytest.approx(15.0, rel=1e-5)
    assert (printed["code"], float(printed["drop_pretrim_mv"])) == ("1", pytest.approx(151.7))
    assert float(printed["sweep_stress_v"]) == pytest.approx(3.5)
    assert float(printed["table_stress_v"]) == pytest.approx(5.3)
    deck, name, extra, parameters = seen[0]
    assert (deck, name, parameters) == (bench.DECK.read_text(), "trimmed_part", None)
    assert extra == [".save v(out) v(vpp) v(xdut.gn3) v(xdut.gp6)"]


def test_bench_fails_for_a_reject(signoff, monkeypatch, capsys):
    monkeypatch.setattr(bench.production_trim, "session", fake_session(reject=True))
    assert bench.main() == 1
    assert capsys.readouterr().out.split("\n")[:2] == ["code = 7", "drop_pretrim_mv = 151.7"]


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1


def test_bench_fails_when_the_simulation_fails(signoff, monkeypatch, capsys):
    def failed(deck, run_dir, name, extra=(), parameters=None):
        raise SimulationError("ngspice reported 'error'")

    monkeypatch.setattr(bench.production_trim, "session", failed)
    assert bench.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_without_its_waveform(signoff, monkeypatch, capsys):
    monkeypatch.setattr(bench.production_trim, "session", lambda deck, run_dir, name, extra=(), parameters=None: (fake_trim(), {}))
    assert bench.main() == 1
    assert capsys.readouterr().out == ""
