"""Tests of the parallel unit merge"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_units  # noqa: E402

NETLIST = """* core
.subckt core d g s
X0 d g s s sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=8u pre_layout=0
X1 s g d s sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=8u pre_layout=0
X2 d s s s sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=8u pre_layout=0
X3 d g s s sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.4u l=0.5u pre_layout=0
Cw0 d g 1.5e-15
.ends core
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_units_add_up_with_source_and_drain_either_way():
    merged, before, after = merge_units.merge(NETLIST.splitlines(keepends=True))
    assert (before, after) == (4, 3)
    first = devices(merged)[0]
    params = dict(field.split("=") for field in first[6:])
    assert first[:6] == ["X0", "d", "g", "s", "s", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(0.8e-6)
    assert float(params["as"]) == pytest.approx(0.272e-12)
    assert params["ng"] == "2" and params["l"] == "8u"


def test_other_gate_or_length_stays_apart_and_capacitors_are_kept():
    merged, _, _ = merge_units.merge(NETLIST.splitlines(keepends=True))
    names = [fields[0] for fields in devices(merged)]
    assert names == ["X0", "X2", "X3"]
    assert "Cw0 d g 1.5e-15\n" in merged


def test_device_without_width_fails():
    with pytest.raises(ValueError, match="no w or l"):
        merge_units.merge(["X0 d g s s sg13_lv_nmos l=8u\n"])


def test_garbled_size_fails():
    with pytest.raises(ValueError, match="cannot read"):
        merge_units.merge(["X0 d g s s sg13_lv_nmos w=0.4q l=8u\n"])
