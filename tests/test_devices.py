import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import devices
import waveform as wf
from devices import Transistor

CASES = ROOT / "tests" / "cases" / "devices"
BLOCKS = ("weylift_levelup", "weylift_outpair")
DECK = "bench\nxdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift\n.end\n"

EXPECTED = [
    Transistor("xdut.xlevelup.xm1", "xdut.xlevelup.restore", "xdut.vgn1", "0", "0"),
    Transistor("xdut.xlevelup.xm5_0", "xdut.gp6", "xdut.xlevelup.gp4", "vpp", "vpp"),
    Transistor("xdut.xlevelup.xunit_0.xlimit", "xdut.gp6", "vddl", "xdut.xlevelup.xunit_0.mid", "0"),
    Transistor("xdut.xlevelup.xunit_0.xswitch", "xdut.xlevelup.xunit_0.mid", "vddl", "0", "0"),
    Transistor("xdut.xlevelup.xunit_1.xlimit", "xdut.gp6", "vddl", "xdut.xlevelup.xunit_1.mid", "0"),
    Transistor("xdut.xlevelup.xunit_1.xswitch", "xdut.xlevelup.xunit_1.mid", "vddl", "0", "0"),
    Transistor("xdut.xoutpair.xm6a", "out", "xdut.gp6", "vpp", "vpp"),
    Transistor("xdut.xoutpair.xm3", "out", "xdut.gn3", "0", "0"),
]


def copy_cases(tmp_path, name=None, old=None, new=None):
    for path in CASES.glob("*.spice"):
        text = path.read_text()
        if path.name == name:
            assert old in text
            text = text.replace(old, new)
        (tmp_path / path.name).write_text(text)
    return tmp_path


# device list


def test_every_transistor_with_its_nets():
    assert devices.transistors(CASES, BLOCKS, DECK) == EXPECTED


def test_nets_to_probe():
    assert devices.nets(EXPECTED) == [
        "out",
        "vddl",
        "vpp",
        "xdut.gn3",
        "xdut.gp6",
        "xdut.vgn1",
        "xdut.xlevelup.gp4",
        "xdut.xlevelup.restore",
        "xdut.xlevelup.xunit_0.mid",
        "xdut.xlevelup.xunit_1.mid",
    ]


def test_bench_nets_follow_the_deck():
    deck = DECK.replace("out vdd vddl vpp 0", "pin vdd supply_low supply_high ground")
    found = devices.transistors(CASES, ("weylift_outpair",), deck)
    assert found == [
        Transistor("xdut.xoutpair.xm6a", "pin", "xdut.gp6", "supply_high", "supply_high"),
        Transistor("xdut.xoutpair.xm3", "pin", "xdut.gn3", "ground", "ground"),
    ]


def test_the_project_cells_are_read():
    deck = (ROOT / "benches" / "trimmed_part.sp").read_text()
    found = devices.transistors(ROOT / "cells", BLOCKS, deck)
    assert {device.name.split(".")[1] for device in found} == {"xlevelup", "xoutpair"}
    assert all(net == "0" or net in ("in", "out", "vdd", "vddl", "vpp") or net.startswith("xdut.") for net in devices.nets(found))


# lines that must fail


@pytest.mark.parametrize(
    "name, old, new, words",
    [
        ("weylift_outpair.spice", "xm3 OUT GN3 VSS VSS", "xm3 OUT GN3 VSS", "terminals"),
        ("weylift_outpair.spice", "sky130_fd_pr__nfet_g5v0d10v5 w=8", "nfet_thick w=8", "neither"),
        ("weylift_outpair.spice", "xm3 OUT GN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1", "mm3 OUT GN3 VSS VSS nmos", "cannot read"),
        ("weylift_outpair.spice", "w=8 l=1 ad=2.32", "w=8 l=1 ad=2.32 VSS", "cannot read"),
        ("weylift_levelup.spice", "cwire_gp4 gp4 VSS 10f", "cwire_gp4 gp4", "cannot read"),
        ("weylift_levelup.spice", "xunit_1 GP6 VDDL VSS unit", "xunit_1 GP6 VDDL unit", "ports"),
        ("weylift_levelup.spice", "rbleed restore VSS 1e9\n.ends", "rbleed restore VSS 1e9", "no .ends"),
        ("weylift_outpair.spice", ".subckt weylift_outpair", ".subckt weylift_pair", "no subcircuit"),
        ("weylift.spice", "xoutpair gp6 gn3 OUT VPP VSS weylift_outpair", "", "0 times"),
        ("weylift.spice", "cwire_gp6", "xoutpair2 gp6 gn3 OUT VPP VSS weylift_outpair\ncwire_gp6", "2 times"),
        ("weylift.spice", "xlevelup vgn1 gp6 VPP VDDL VSS", "xlevelup vgn1 gp6 VPP VDDL", "ports"),
    ],
)
def test_a_line_that_cannot_be_read_fails(tmp_path, name, old, new, words):
    cells = copy_cases(tmp_path, name, old, new)
    with pytest.raises(devices.DeviceError) as caught:
        devices.transistors(cells, BLOCKS, DECK)
    assert words in str(caught.value)


def test_subcircuit_parameters_are_not_ports(tmp_path):
    cells = copy_cases(tmp_path, "weylift_levelup.spice", ".subckt weylift_levelup VGN1 GP6 VPP VDDL VSS", ".subckt weylift_levelup VGN1 GP6 VPP VDDL VSS c1_side=27")
    assert devices.transistors(cells, BLOCKS, DECK) == EXPECTED


def test_a_port_after_a_parameter_fails(tmp_path):
    cells = copy_cases(tmp_path, "weylift_levelup.spice", ".subckt weylift_levelup VGN1 GP6 VPP VDDL VSS", ".subckt weylift_levelup VGN1 GP6 c1_side=27 VPP VDDL VSS")
    with pytest.raises(devices.DeviceError) as caught:
        devices.transistors(cells, BLOCKS, DECK)
    assert "follows its parameters" in str(caught.value)


def test_a_missing_cell_fails(tmp_path):
    cells = copy_cases(tmp_path)
    (cells / "weylift_outpair.spice").unlink()
    with pytest.raises(devices.DeviceError):
        devices.transistors(cells, BLOCKS, DECK)


def test_a_deck_without_the_part_fails():
    with pytest.raises(devices.DeviceError):
        devices.transistors(CASES, BLOCKS, "bench\nxother a b c weylift_outpair\n.end\n")


# maxima


def waveform(columns):
    names = ["time"] + list(columns)
    return wf.Waveform(names, [[0.0, 1.0, 2.0, 3.0]] + list(columns.values()))


PAIR = [
    Transistor("xm6a", "out", "gp6", "vpp", "vpp"),
    Transistor("xm3", "out", "gn3", "0", "0"),
]


def test_maxima_known_answer():
    data = waveform(
        {
            "vpp": [9.0, 9.0, 9.0, 9.0],
            "gp6": [9.0, 4.6, 9.0, 9.1],
            "gn3": [5.0, 0.0, 0.0, 5.06],
            "out": [-0.2, 9.0, 9.0, 0.0],
        }
    )
    (gate, gate_device), (drain, drain_device) = devices.maxima(data, PAIR)
    assert (gate, gate_device) == (pytest.approx(5.06), "xm3")
    assert (drain, drain_device) == (pytest.approx(9.2), "xm6a")


@pytest.mark.parametrize("order", [PAIR, PAIR[::-1]])
def test_maxima_take_the_magnitude_in_either_order(order):
    # a PMOS reads negative gate and drain voltages, an NMOS positive ones
    data = waveform(
        {
            "vpp": [9.0, 9.0, 9.0, 9.0],
            "gp6": [9.0, 3.5, 3.5, 9.0],
            "gn3": [5.2, 0.0, 0.0, 5.2],
            "out": [0.0, 8.9, 8.9, 0.3],
        }
    )
    assert devices.maxima(data, order) == ((pytest.approx(5.5), "xm6a"), (pytest.approx(9.0), "xm6a"))
    data = waveform(
        {
            "vpp": [9.0, 9.0, 9.0, 9.0],
            "gp6": [9.0, 4.5, 4.5, 9.0],
            "gn3": [5.4, 0.0, 0.0, 5.2],
            "out": [0.0, 8.9, 8.9, 9.3],
        }
    )
    assert devices.maxima(data, order) == ((pytest.approx(5.4), "xm3"), (pytest.approx(9.3), "xm3"))


def test_maxima_of_a_missing_net_fail():
    data = waveform({"vpp": [9.0] * 4, "gp6": [9.0] * 4, "out": [0.0] * 4})
    with pytest.raises(wf.MeasureError):
        devices.maxima(data, PAIR)


# capacitors and a top with several channels

QUAD = CASES / "quad"
QUAD_DECK = "bench\nxdut in0 in1 out0 out1 vdd vddl vpp 0 weylift4\n.end\n"
QUAD_COPIES = {"weylift_levelup": 2, "weylift_outpair": 2}


def test_every_mim_with_its_plates():
    found = devices.capacitors(QUAD, ("weylift_levelup", "weylift_pulse"), QUAD_DECK, "weylift4", QUAD_COPIES)
    assert found == [
        devices.Capacitor("xdut.xlevelup0.xc1a", "xdut.gp6_0", "vpp"),
        devices.Capacitor("xdut.xlevelup0.xkick_upper", "xdut.xlevelup0.gp4", "xdut.xlevelup0.middle"),
        devices.Capacitor("xdut.xlevelup1.xc1a", "xdut.gp6_1", "vpp"),
        devices.Capacitor("xdut.xlevelup1.xkick_upper", "xdut.xlevelup1.gp4", "xdut.xlevelup1.middle"),
        devices.Capacitor("xdut.xpulse.xmeter_cap", "xdut.meter", "0"),
    ]


def test_every_copy_of_a_block_is_walked():
    found = devices.transistors(QUAD, BLOCKS, QUAD_DECK, "weylift4", QUAD_COPIES)
    assert len(found) == 2 * len(EXPECTED)
    assert Transistor("xdut.xoutpair1.xm6a", "out1", "xdut.gp6_1", "vpp", "vpp") in found


def test_a_top_with_fewer_copies_than_expected_fails():
    with pytest.raises(devices.DeviceError) as caught:
        devices.transistors(QUAD, BLOCKS, QUAD_DECK, "weylift4", {"weylift_levelup": 4, "weylift_outpair": 4})
    assert "2 times, not 4 times" in str(caught.value)


def test_a_block_without_a_mim_fails():
    with pytest.raises(devices.DeviceError) as caught:
        devices.capacitors(QUAD, ("weylift_outpair",), QUAD_DECK, "weylift4", QUAD_COPIES)
    assert "no MIM" in str(caught.value)


PLATES = [devices.Capacitor("xkick_upper", "gp4", "middle"), devices.Capacitor("xmeter_cap", "meter", "0")]


@pytest.mark.parametrize("order", [PLATES, PLATES[::-1]])
def test_mim_maximum_in_either_order(order):
    data = waveform({"gp4": [9.0, 9.0, 3.0, 9.0], "middle": [4.5, 6.0, 6.0, 4.8], "meter": [4.3, 1.7, 4.3, 4.3]})
    assert devices.mim_maximum(data, order) == (pytest.approx(4.5), "xkick_upper")
    # a plate below the other reads the same magnitude
    data = waveform({"gp4": [9.0, 9.0, 3.0, 9.0], "middle": [4.5, 6.0, 7.9, 4.8], "meter": [4.3, 1.7, 4.3, 4.3]})
    assert devices.mim_maximum(data, order) == (pytest.approx(4.9), "xkick_upper")
    data = waveform({"gp4": [9.0, 9.0, 6.0, 9.0], "middle": [6.0, 6.0, 6.0, 6.0], "meter": [4.3, 1.7, 4.95, 4.3]})
    assert devices.mim_maximum(data, order) == (pytest.approx(4.95), "xmeter_cap")


def test_mim_maximum_of_a_missing_plate_fails():
    data = waveform({"gp4": [9.0] * 4, "meter": [4.3] * 4})
    with pytest.raises(wf.MeasureError):
        devices.mim_maximum(data, PLATES)


def test_a_placement_continued_on_the_next_line_is_read():
    deck = "bench\nxdut in0 in1\n+ out0 out1 vdd vddl vpp 0 weylift4\n.end\n"
    assert devices.transistors(QUAD, BLOCKS, deck, "weylift4", QUAD_COPIES) == devices.transistors(QUAD, BLOCKS, QUAD_DECK, "weylift4", QUAD_COPIES)
    deck = "bench\nxdut in0 in1\n+out0 out1 vdd vddl vpp 0 weylift4\n.end\n"
    assert devices.transistors(QUAD, BLOCKS, deck, "weylift4", QUAD_COPIES) == devices.transistors(QUAD, BLOCKS, QUAD_DECK, "weylift4", QUAD_COPIES)
