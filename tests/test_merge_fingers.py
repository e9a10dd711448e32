import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import merge_fingers

NETLIST = """* cell, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=3p pd=6u as=1p ps=4u w=5u l=1u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=2u pre_layout=0
X3 d s vss cap_cmim w=9u l=9u
Cw0 d vss 1e-15
.ends cell
"""


def test_parallel_fingers_merge_with_their_areas_summed():
    merged, fingers, devices = merge_fingers.merge(NETLIST)
    assert (fingers, devices) == (3, 2)
    first = next(line for line in merged.splitlines() if line.startswith("X0 "))
    fields = dict(item.split("=") for item in first.split()[6:])
    assert fields["ng"] == "2" and float(fields["w"]) == pytest.approx(10e-6)
    # X1 runs the other way round, so its drain side is the others' source side
    assert float(fields["ad"]) + float(fields["as"]) == pytest.approx(7e-12)
    assert "X2 " in merged and "X1 " not in merged
    assert "X3 d s vss cap_cmim w=9u l=9u" in merged and "Cw0 d vss 1e-15" in merged


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError, match="unexpected"):
        merge_fingers.merge(NETLIST.replace("pre_layout=0\nX1", "m=2 pre_layout=0\nX1"))
