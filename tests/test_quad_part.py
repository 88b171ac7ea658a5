import bisect
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import quad_part as bench
import waveform as wf
from devices import Capacitor, Transistor
import production_trim as trim
from production_trim import Row, Trim
from simulation import SimulationError
from waveform import MeasureError

CASES = ROOT / "tests" / "cases" / "quad"
NS = 1e-9
US = 1e-6
VPP = 9.0
VDD = 1.8
VDDL = 5.0
LOAD = bench.CLOAD * VPP

OFFSETS = {"offset_inside": 0.5 * NS, "offset_outside": 3 * NS, "offset_fall": 15 * NS}
OUTSIDE = (1, 71.0, True)

ELEMENTS = [
    Transistor("xdut.xoutpair0.xm6a", "out0", "xdut.gp6_0", "vpp", "vpp"),
    Transistor("xdut.xoutpair3.xm3a", "out3", "xdut.gn3_3", "0", "0"),
    Capacitor("xdut.xlevelup2.xc1a", "xdut.gp6_2", "vpp"),
]

# the second channel outside the grant waits 25 ns for the next VGN2, and the cycles' charges give 15, 20 and 10 %
PART = {
    "wait_ns": {OUTSIDE: 25.0},
    "charge": {(0, 35.0, True): 1.2, (3, 58.0, True): 1.1},
    "tpd_fall_ns": {(2, 68.0, False): 14.0},
    "peak_v": {(2, 45.0, True): 4.3},
    "low_peak_v": {(1, 50.0, False): 0.2},
    "drops_mv": [140.0, 130.0, 145.0, 150.0],
    "bumps": [("gate", 3, 71.05, 0.03), ("out", 2, 71.06, 0.02)],
    "dips": [(58.1, 0.05)],
}

KNOWN = {
    "edges_ok": 34,
    "edges_missed": 0,
    "tpd_rise_ns": 47.0,
    "tpd_fall_ns": 14.0,
    "overhead_pct": 20.0,
    "overhead_alone_low_pct": 20.0,
    "overhead_together_pct": 15.0,
    "overhead_alone_high_pct": 10.0,
    "drop_mv": 150.0,
    "stress_v": 4.3,
    "vgs_low_v": 0.2,
    "disturb_gp6_mv": 30.0,
    "disturb_out_mv": 20.0,
    "disturb_out_pin_mv": 50.0,
    "grant_outside_offset_ns": 3.0,
    "grant_outside_vgn2": 2,
    "grant_inside_offset_ns": 0.5,
    "grant_inside_vgn2": 1,
    "vpp_dip_mv": 50.0,
    "device_vgs_max_v": VDDL,
    "device_vds_max_v": VPP,
    "mim_v_max_v": 4.3,
}


def part(**changes):
    values = {name: (dict(value) if isinstance(value, dict) else list(value)) for name, value in PART.items()}
    for name, value in changes.items():
        if isinstance(value, dict):
            values[name].update(value)
        else:
            values[name] = value
    return values


def key(edge):
    return (edge.channel, round(edge.time / US, 3), edge.rising)


class Series:
    def __init__(self, start):
        self.points = [(0.0, start)]

    def add(self, *points):
        self.points += points

    def at(self, moments):
        self.points.sort(key=lambda point: point[0])
        times = [t for t, _ in self.points]
        found = []
        for moment in moments:
            k = bisect.bisect_right(times, moment)
            if k == len(times):
                found.append(self.points[-1][1])
                continue
            (t0, v0), (t1, v1) = self.points[k - 1], self.points[k]
            found.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
        return found


def synthetic(values, drop=(), stop=bench.STOP):
    wait = values["wait_ns"]
    series = {"vpp": Series(VPP), "vgn2": Series(0.0)}
    for channel in range(4):
        for name, start in (("ivpp", 0.0), ("in", 0.0), ("high", 0.0), ("margin", 0.0), ("low", 0.0), ("gn3", VDDL), ("stress", 0.05), ("bump", 0.0)):
            series[f"{name}{channel}"] = Series(start)

    pulses = []
    for edge in bench.edges():
        n = edge.channel
        t = edge.time + OFFSETS.get(edge.offset, 0.0)
        half = t + 0.5 * NS
        old, new = (0.0, VDD) if edge.rising else (VDD, 0.0)
        series[f"in{n}"].add((t, old), (t + 1 * NS, new))
        if edge.rising:
            late = wait.get(key(edge), 0.0) * NS
            out = half + 22 * NS + late
            series[f"high{n}"].add((out - 1 * NS, 0.0), (out + 1 * NS, 1.0))
            series[f"gn3{n}"].add((t + 3 * NS, VDDL), (t + 5 * NS, 0.0))
            peak = values["peak_v"].get(key(edge), 4.0)
            series[f"stress{n}"].add((t + 22 * NS + late, 0.05), (t + 30 * NS + late, 4.0), (t + 40 * NS + late, peak), (t + 60 * NS + late, 4.0))
            pulses.append(t + 20 * NS + late)
            # charge of the rising edge, a share of the load's above it
            current = -values["charge"].get(key(edge), 1.15) * LOAD / (101 * NS)
            series[f"ivpp{n}"].add((t + 100 * NS, 0.0), (t + 101 * NS, current), (t + 201 * NS, current), (t + 202 * NS, 0.0))
        else:
            out = half + values["tpd_fall_ns"].get(key(edge), 12.0) * NS
            series[f"high{n}"].add((out - 1 * NS, 1.0), (out + 1 * NS, 0.0))
            series[f"gn3{n}"].add((t + 9 * NS, 0.0), (t + 11 * NS, VDDL))
            low_peak = values["low_peak_v"].get(key(edge), 0.1)
            series[f"stress{n}"].add((t + 5 * NS, 4.0), (t + 7 * NS, 0.05), (t + 12 * NS, low_peak), (t + 20 * NS, 0.05))

    # VGN2 pulses of 15 ns, one for every edge that comes before the running one ends
    served = []
    for start in sorted(pulses):
        if served and start < served[-1] + 16 * NS:
            continue
        served.append(start)
        series["vgn2"].add((start, 0.0), (start + 1 * NS, VDDL), (start + 15 * NS, VDDL), (start + 16 * NS, 0.0))

    # the hold and its drop at 1 mA
    for n, drop_mv in enumerate(values["drops_mv"]):
        series[f"margin{n}"].add((128.5 * US, 0.0), (129 * US, drop_mv / 1000), (bench.STOP, drop_mv / 1000))
    for kind, n, moment, size in values["bumps"]:
        name = f"bump{n}" if kind == "gate" else (f"margin{n}" if bench.holding(pattern_at(moment))[n] else f"low{n}")
        series[name].add((moment * US, 0.0), (moment * US + 10 * NS, size), (moment * US + 100 * NS, 0.0))
    for moment, size in values["dips"]:
        series["vpp"].add((moment * US, VPP), (moment * US + 10 * NS, VPP - size), (moment * US + 50 * NS, VPP))

    time = sorted({t for item in series.values() for t, _ in item.points if t <= stop} | {stop})
    columns = {name: item.at(time) for name, item in series.items()}
    vpp = columns["vpp"]
    supply = [sum(currents) for currents in zip(*(columns[f"ivpp{n}"] for n in range(4)))]
    vectors = {"vpp": vpp, "vddl": [VDDL] * len(time), "xdut.vgn2": columns["vgn2"], "vvpp#branch": supply}
    for n in range(4):
        high, margin, low = columns[f"high{n}"], columns[f"margin{n}"], columns[f"low{n}"]
        vectors[f"in{n}"] = columns[f"in{n}"]
        vectors[f"out{n}"] = [h * (v - m) + (1 - h) * l for h, v, m, l in zip(high, vpp, margin, low)]
        vectors[f"xdut.gp6_{n}"] = [v - s - b for v, s, b in zip(vpp, columns[f"stress{n}"], columns[f"bump{n}"])]
        vectors[f"xdut.gn3_{n}"] = columns[f"gn3{n}"]
    for name in drop:
        del vectors[name]
    return wf.Waveform(["time", *vectors], [time, *vectors.values()])


def pattern_at(moment):
    return max(k for k, pattern in enumerate(bench.PATTERNS) if pattern.start <= moment * US)


def measured(values, elements=ELEMENTS):
    raw = synthetic(values)
    return bench.measure(bench.probes(raw), raw, elements, VDD, VPP)


def check(figures, known=KNOWN):
    for name, value in known.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


# known answers


def test_measure_known_answer():
    figures = measured(part())
    assert list(figures) == list(KNOWN)
    check(figures)


def test_the_grant_patterns_are_told_apart():
    # without the wait the outside edge is served by the first VGN2, so the offsets bound nothing
    with pytest.raises(MeasureError, match="grant_outside"):
        measured(part(wait_ns={OUTSIDE: 0.0}))


def test_an_inside_edge_that_waits_fails():
    with pytest.raises(MeasureError, match="grant_inside"):
        measured(part(wait_ns={(1, 77.0, True): 25.0}))


@pytest.mark.parametrize("channel", [0, 3])
def test_the_worst_delay_in_either_channel(channel):
    edge = {0: (0, 45.0, True), 3: (3, 58.0, True)}[channel]
    figures = measured(part(wait_ns={edge: 33.0}))
    assert figures["tpd_rise_ns"] == pytest.approx(55.0, rel=1e-6)
    fall = {0: (0, 74.0, False), 3: (3, 63.0, False)}[channel]
    assert measured(part(tpd_fall_ns={fall: 18.0}))["tpd_fall_ns"] == pytest.approx(18.0, rel=1e-6)


def test_edges_are_not_swapped():
    # a slow falling edge raises the falling delay alone
    figures = measured(part(tpd_fall_ns={(0, 40.0, False): 30.0}))
    assert (figures["tpd_rise_ns"], figures["tpd_fall_ns"]) == (pytest.approx(47.0), pytest.approx(30.0))


@pytest.mark.parametrize("drops", [[150.0, 130.0, 145.0, 140.0], [140.0, 130.0, 145.0, 150.0]])
def test_drop_of_the_worst_channel_in_either_order(drops):
    assert measured(part(drops_mv=drops))["drop_mv"] == pytest.approx(150.0, rel=1e-6)


@pytest.mark.parametrize("edge", [(0, 35.0, True), (3, 86.0, True)])
def test_stress_of_the_worst_channel_in_either_order(edge):
    figures = measured(part(peak_v={(2, 45.0, True): 4.0, edge: 4.6}), ELEMENTS[:2])
    assert figures["stress_v"] == pytest.approx(4.6, rel=1e-6)


@pytest.mark.parametrize("charges", [{(0, 35.0, True): 1.2, (3, 58.0, True): 1.1}, {(0, 35.0, True): 1.1, (3, 58.0, True): 1.2}])
def test_overhead_takes_the_worse_alone_cycle_in_either_order(charges):
    figures = measured(part(charge=charges))
    assert figures["overhead_pct"] == pytest.approx(20.0, rel=1e-6)


def test_overhead_of_four_together_counts_four_loads():
    # 1.25 times the load on each of the four channels, and an edge outside the cycle that must not count
    changes = {(channel, 45.0, True): 1.25 for channel in range(4)}
    changes[(0, 55.0, True)] = 3.0
    figures = measured(part(charge=changes))
    assert figures["overhead_together_pct"] == pytest.approx(25.0, rel=1e-6)
    assert figures["overhead_pct"] == pytest.approx(25.0, rel=1e-6)


def test_a_returned_charge_reads_below_the_load():
    figures = measured(part(charge={(3, 58.0, True): 0.9}))
    assert figures["overhead_alone_high_pct"] == pytest.approx(-10.0, rel=1e-6)


def test_gate_drive_window_opens_at_gn3():
    # the gate is still returning when the falling edge starts, which must not count
    figures = measured(part(low_peak_v={(1, 50.0, False): 0.05}))
    assert figures["vgs_low_v"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("bump", [("gate", 0, 60.0, 0.03), ("gate", 3, 72.0, 0.03)])
def test_disturbance_of_either_holding_channel(bump):
    figures = measured(part(bumps=[bump]))
    assert figures["disturb_gp6_mv"] == pytest.approx(30.0, rel=1e-6)
    assert figures["disturb_out_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bump", [("out", 1, 60.0, 0.04), ("out", 2, 78.0, 0.04)])
def test_out_disturbance_high_and_low(bump):
    # channel 1 holds high in the one-alone pattern, channel 2 low in the inside grant
    figures = measured(part(bumps=[bump]))
    assert figures["disturb_out_mv"] == pytest.approx(40.0, rel=1e-6)


def test_a_supply_dip_moves_no_holding_channel():
    # channels 0 to 2 hold high while the supply dips, and their gate and OUT follow it
    figures = measured(part(bumps=[], dips=[(60.0, 0.12)]))
    assert figures["vpp_dip_mv"] == pytest.approx(120.0, rel=1e-6)
    assert (figures["disturb_gp6_mv"], figures["disturb_out_mv"]) == (pytest.approx(0.0, abs=1e-9), pytest.approx(0.0, abs=1e-9))
    assert figures["disturb_out_pin_mv"] == pytest.approx(120.0, rel=1e-6)


def test_a_dip_where_no_channel_holds_high_moves_no_pin():
    # every channel switches in the four-together pattern
    figures = measured(part(bumps=[], dips=[(45.1, 0.12)]))
    assert figures["vpp_dip_mv"] == pytest.approx(120.0, rel=1e-6)
    assert figures["disturb_out_pin_mv"] == pytest.approx(0.0, abs=1e-9)


def test_a_switching_channel_is_no_disturbance():
    # channel 0's own edges in the one-alone pattern are not counted against it
    figures = measured(part(bumps=[("gate", 0, 36.0, 0.5)]))
    assert figures["disturb_gp6_mv"] == pytest.approx(0.0, abs=1e-9)


def test_holding_channels_and_their_levels():
    names = [pattern.name for pattern in bench.PATTERNS]
    assert bench.holding(names.index("alone_low")) == {1: False, 2: False, 3: False}
    assert bench.holding(names.index("alone_high")) == {0: True, 1: True, 2: True}
    assert bench.holding(names.index("grant_outside")) == {2: False, 3: True}
    assert bench.holding(names.index("fall_into_vgn2")) == {1: True, 3: True}
    assert bench.holding(names.index("hold")) == {}


def test_a_missing_output_edge_is_counted():
    raw = synthetic(part())
    data = bench.probes(raw)
    # channel 2 stays high after its fall at 68 us, until its next rise
    data["out2"] = [VPP if 68 * US < t < 80 * US else v for t, v in zip(data["time"], data["out2"])]
    rise, fall, completed, missed = bench.edge_figures(data, VDD, VPP)
    assert (completed, missed) == (33, 1)
    assert fall == pytest.approx(bench.EDGE_WINDOW)


def test_an_output_short_of_90_percent_is_missed():
    raw = synthetic(part())
    data = bench.probes(raw)
    data["out3"] = [min(v, 0.85 * VPP) for v in data["out3"]]
    _, _, completed, missed = bench.edge_figures(data, VDD, VPP)
    # channel 3 rises four times in the patterns
    assert (completed, missed) == (30, 4)


def test_device_maxima_cover_the_list_given():
    figures = measured(part(), ELEMENTS[:1])
    assert figures["device_vgs_max_v"] == pytest.approx(4.0, rel=1e-6)
    assert "mim_v_max_v" not in figures


# inputs that must fail


@pytest.mark.parametrize("name", ["xdut.gn3_2", "xdut.gp6_3", "out1", "in0", "xdut.vgn2", "vvpp#branch"])
def test_a_missing_vector_fails(name):
    with pytest.raises(MeasureError, match=re.escape(name)):
        bench.probes(synthetic(part(), drop=[name]))


def test_a_missing_device_net_fails():
    raw = synthetic(part())
    with pytest.raises(MeasureError):
        bench.measure(bench.probes(raw), raw, [Transistor("xm", "out0", "xdut.kick_0", "0", "0")], VDD, VPP)


def test_a_short_run_fails():
    raw = synthetic(part(), stop=280 * US)
    with pytest.raises(MeasureError):
        bench.measure(bench.probes(raw), raw, ELEMENTS, VDD, VPP)


def test_a_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="not a number"):
        wf.read_wrdata(CASES / "measure_garbled.txt")


def test_a_missing_gn3_edge_fails():
    raw = synthetic(part())
    data = bench.probes(raw)
    data["gn30"] = [0.0] * len(data["time"])
    with pytest.raises(MeasureError):
        bench.measure(data, raw, ELEMENTS, VDD, VPP)


# grant offsets from the probe run


def test_offsets_known_answer():
    found = bench.offsets(bench.load_probe(CASES / "probe.txt"), VDD)
    # IN at 35.0005 us, READY at 35.021 us, VGN2 from 35.023 us and the base line at 35.025 us
    assert found["offset_inside"] == pytest.approx(1.0 * NS, rel=1e-6)
    assert found["offset_outside"] == pytest.approx(4.0 * NS, rel=1e-6)
    assert found["offset_fall"] == pytest.approx(22.5 * NS, rel=1e-6)


def test_offsets_are_written_for_ngspice(tmp_path):
    (tmp_path / "probe_wave.txt").write_text((CASES / "probe.txt").read_text())
    assert bench.offsets_main(["quad_part.py", "offsets", str(tmp_path), "1.8"]) == 0
    text = (tmp_path / "offsets.raw").read_text()
    assert "No. Variables: 3\n" in text
    assert "\t1\toffset_outside\ttime\n" in text
    values = [float(line.split()[-1]) for line in text.split("Values:\n")[1].strip().split("\n")]
    assert values == pytest.approx([1.0 * NS, 4.0 * NS, 22.5 * NS], rel=1e-6)


@pytest.mark.parametrize(
    "name, message",
    [
        ("probe_no_vgn2.txt", "no rise"),
        ("probe_vgn2_first.txt", "not in that order"),
        ("probe_line_first.txt", "not in that order"),
        ("probe_garbled.txt", "columns"),
        ("probe_no_ready.txt", "xdut.ready_0"),
        ("absent.txt", "cannot read"),
    ],
)
def test_a_bad_probe_fails_and_leaves_no_offsets(tmp_path, capsys, name, message):
    if (CASES / name).exists():
        (tmp_path / "probe_wave.txt").write_text((CASES / name).read_text())
    (tmp_path / "offsets.raw").write_text("from an earlier run")
    assert bench.offsets_main(["quad_part.py", "offsets", str(tmp_path), "1.8"]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "offsets.raw").exists()


def test_probe_control_sets_the_offsets_at_the_corner(tmp_path):
    lines = bench.probe_control(tmp_path, 1.62, 70.0)
    assert lines[:3] == ["alterparam slot=0", "reset", "option temp=70"]
    assert lines[4] == "tran 1u 3.55e-05"
    assert lines[6].endswith(f"quad_part.py offsets {tmp_path} 1.62")
    assert "alterparam offset_outside = $&offset_outside_found" in lines
    assert lines[-2:] == ["reset", "option temp=70"]


# the deck against the pattern table


def number(text, parameters):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    text = text.strip("{}")
    total = 0.0
    for term in text.split("+"):
        if term in parameters:
            total += parameters[term]
        elif term[-1] in scale:
            total += float(term[:-1]) * scale[term[-1]]
        else:
            total += float(term)
    return total


def deck_sources(name, slot=0):
    text = bench.DECK.read_text().replace("\n+", " ")
    parameters = {"vdd": VDD, "vdd*slot": VDD * slot, "1m*slot": 1e-3 * slot, **OFFSETS}
    line = next(line for line in text.split("\n") if line.startswith(name + " "))
    values = [number(field, parameters) for field in line[line.index("pwl(") + 4 : line.rindex(")")].split()]
    return list(zip(values[::2], values[1::2]))


def deck_edges(points):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            assert t1 - t0 == pytest.approx(1 * NS)
            found.append((t0, v1 > v0))
    return found


@pytest.mark.parametrize("channel", range(4))
@pytest.mark.parametrize("slot", [0, 1])
def test_the_deck_follows_the_pattern_table(channel, slot):
    expected = [(20 * US, True), (30.6 * US, False)] if slot else []
    expected += [(edge.time + OFFSETS.get(edge.offset, 0.0), edge.rising) for edge in bench.own_edges(channel)]
    found = deck_edges(deck_sources(f"vinput{channel}", slot))
    assert [rising for _, rising in found] == [rising for _, rising in expected]
    assert [t for t, _ in found] == pytest.approx([t for t, _ in expected], abs=1e-12)


@pytest.mark.parametrize("channel", range(4))
def test_every_channel_has_the_tester_slot_and_the_hold_sink(channel):
    read = trim.EDGE + trim.DROP_AFTER
    sink = deck_sources(f"isink{channel}", slot=1)
    assert [t for t, current in sink if current] == pytest.approx([trim.EDGE + 0.501 * US, trim.STOP, 86.501 * US], abs=1e-12)
    assert trim.EDGE + 0.501 * US < read < trim.STOP
    assert [t for t, current in deck_sources(f"isink{channel}") if current] == pytest.approx([86.501 * US], abs=1e-12)
    assert sink[-1][1] == pytest.approx(1e-3)
    hold = [edge for edge in bench.own_edges(channel) if edge.time == 86 * US]
    assert hold == [bench.Edge(channel, 86 * US, True)]
    assert bench.STOP == pytest.approx(86 * US + 200 * US)


def test_the_deck_places_the_part_first():
    # mismatch is drawn in the order of the deck
    lines = bench.DECK.read_text().split("\n")[1:]
    assert [line.split()[0] for line in lines if line.startswith("x")][0] == "xdut"


def test_the_measured_cycles_hold_one_pattern_each():
    for name, (start, switching) in bench.CYCLES.items():
        k = [pattern.name for pattern in bench.PATTERNS].index(name)
        assert bench.PATTERNS[k].start <= start and start + bench.PERIOD <= bench.pattern_stop(k)
        inside = [edge for edge in bench.PATTERNS[k].edges if start <= edge.time < start + bench.PERIOD]
        assert len({edge.channel for edge in inside}) == switching
        assert sum(edge.rising for edge in inside) == switching


# the whole bench with the session replaced


def fake_trims(codes=(2, 1, 3, 0), rejects=()):
    trims = []
    for channel, code in enumerate(codes):
        rows = [Row(k, 160.0 - 10 * k, 3.2 + 0.2 * k) for k in range(8)]
        decision = bench.tester.Decision(code, channel in rejects, True, rows[code].drop_mv, code + 1, ())
        trims.append(Trim(decision, rows))
    return trims


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VPP", str(VPP))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(bench.devices, "transistors", lambda cells, blocks, deck, top, copies: ELEMENTS[:2])
    monkeypatch.setattr(bench.devices, "capacitors", lambda cells, blocks, deck, top, copies: ELEMENTS[2:])
    return tmp_path


def fake_session(rejects=(), seen=None):
    def session(deck, run_dir, name, count, extra=(), after=(), parameters=None):
        if seen is not None:
            seen.append((deck, name, count, extra, after))
        raw = synthetic(part())
        lines = [" ".join(raw.names)] + [" ".join(repr(raw[name][k]) for name in raw.names) for k in range(len(raw.time))]
        (Path(run_dir) / "measure_wave.txt").write_text("\n".join(lines) + "\n")
        return fake_trims(rejects=rejects), {}

    return session


def test_bench_prints_every_figure(signoff, monkeypatch, capsys):
    seen = []
    monkeypatch.setattr(bench.channel_trim, "session", fake_session(seen=seen))
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert list(printed) == list(KNOWN) + ["code0", "code1", "code2", "code3"]
    assert [printed[f"code{channel}"] for channel in range(4)] == ["2", "1", "3", "0"]
    assert float(printed["tpd_rise_ns"]) == pytest.approx(47.0, rel=1e-5)
    deck, name, count, extra, after = seen[0]
    assert (deck, name, count) == (bench.DECK.read_text(), "quad_part", 4)
    assert "v(xdut.ready_0)" in extra[0] and "i(vvpp)" in extra[0]
    assert extra[1] == ".save v(out0) v(out3) v(vpp) v(xdut.gn3_3) v(xdut.gp6_0) v(xdut.gp6_2)"
    assert after == bench.probe_control(signoff, VDD, 27.0)


def test_bench_fails_for_a_reject_on_any_channel(signoff, monkeypatch, capsys):
    monkeypatch.setattr(bench.channel_trim, "session", fake_session(rejects=(3,)))
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "channel 3" in captured.err
    assert captured.out.split("\n")[:4] == ["code0 = 2", "code1 = 1", "code2 = 3", "code3 = 0"]


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1


def test_bench_fails_when_the_simulation_fails(signoff, monkeypatch, capsys):
    def failed(deck, run_dir, name, count, extra=(), after=(), parameters=None):
        raise SimulationError("ngspice reported 'error'")

    monkeypatch.setattr(bench.channel_trim, "session", failed)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ngspice reported" in captured.err


def test_bench_fails_without_its_waveform(signoff, monkeypatch, capsys):
    monkeypatch.setattr(bench.channel_trim, "session", lambda deck, run_dir, name, count, extra=(), after=(), parameters=None: (fake_trims(), {}))
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "measure_wave.txt" in captured.err
