import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import devices

DECK = ROOT / "benches" / "quad_static.sp"


def bench_net(net, instance):
    # every channel's trim bit b comes from the shared source trim{b}, and each block on VPP has its own supply
    bit = re.fullmatch(r"trim\d_(\d)", net)
    if bit:
        return f"trim{bit.group(1)}"
    if net == "vpp":
        return f"vpp_{instance[1:]}"
    return "0" if net == "vss" else net


def placed():
    text = DECK.read_text().split("\n", 1)[1]
    found = [statement.fields for statement in devices.statements(text, "quad_static.sp")]
    return {fields[0]: fields for fields in found if fields[0][0] in "xc" and not fields[0].startswith(("xbuffer", "cload"))}


def test_static_bench_places_the_blocks_as_the_top_level():
    top = devices.subcircuits(ROOT / "cells" / "weylift4.spice")["weylift4"]
    expected = {}
    for statement in top.body:
        fields = list(statement.fields)
        expected[fields[0]] = [fields[0]] + [bench_net(net, fields[0]) for net in fields[1:-1]] + [fields[-1]]
    assert placed() == expected


def test_every_vpp_block_has_a_source_and_a_share():
    text = DECK.read_text()
    on_vpp = sorted(name[1:] for name, fields in placed().items() if any(net.startswith("vpp_") for net in fields))
    assert on_vpp == sorted([f"levelup{n}" for n in range(4)] + [f"outpair{n}" for n in range(4)])
    for block in on_vpp:
        assert re.search(rf"^vvpp_{block} vpp_{block} 0 pwl\(0 0 10u \{{vpp\}}\)$", text, re.M), block
        assert f"i(vvpp_{block})" in text
    # the total is the four channels' sum, and each channel's share its two blocks
    assert "let ivpp = channel0 + channel1 + channel2 + channel3" in text
    for n in range(4):
        assert f"let channel{n} = -i(vvpp_levelup{n})*1e9 + outpair{n}" in text
        assert f"let outpair{n} = -i(vvpp_outpair{n})*1e9" in text
