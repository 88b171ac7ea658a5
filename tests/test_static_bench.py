import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import devices

BENCH_NETS = {"in": "in", "trim0": "trim0", "trim1": "trim1", "trim2": "trim2", "out": "out"}
BENCH_NETS.update({"vdd": "vdd", "vddl": "vddl", "vss": "0"})


def test_static_bench_places_the_blocks_as_the_top_level():
    # the bench repeats the top level block by block, with a VPP source for each block on VPP
    top = devices.subcircuits(ROOT / "cells" / "weylift.spice")["weylift"]
    text = (ROOT / "benches" / "tb_static.sp").read_text().split("\n", 1)[1]
    placed = [statement.fields for statement in devices.statements(text, "tb_static.sp")]
    placed = {fields[0]: fields for fields in placed if fields[0][0] in "xc" and fields[0] != "xbuffer" and fields[0] != "cload"}

    expected = {}
    for statement in top.body:
        fields = list(statement.fields)
        block = fields[-1].removeprefix("weylift_")
        expected[fields[0]] = [fields[0]] + [
            f"vpp_{block}" if net == "vpp" else BENCH_NETS.get(net, net) for net in fields[1:]
        ]
    assert placed == expected
