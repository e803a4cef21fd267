"""Known-answer tests of the held-core mismatch breakdown's netlist edits and statistics."""
import importlib.util
import os

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "breakdown.py")
spec = importlib.util.spec_from_file_location("breakdown", SCRIPT)
breakdown = importlib.util.module_from_spec(spec)
spec.loader.exec_module(breakdown)

CELL = """.subckt ferla_core a b vdd vss
XMNA_x da_x fhx tn_x vss sg13_hv_nmos w=8u l=4u ng=1 $ pair, 32 um2
XMND1_x0 cd_x0 na_x0 vss vss sg13_hv_nmos w=2u l=8u ng=1 m=2
Xq4_001_d sum ix0 iref vss npn13G2 Nx=1 selft=0
XR1_r rhr r1_r vss rppd w=1u l=40u b=0
Xsub a b vdd vss ferla_other
.ends ferla_core
"""


def test_groups_follow_the_instance_names():
    assert breakdown.group_of("ferla_core", "Xq1_017_d") == "npn quad"
    assert breakdown.group_of("ferla_core", "Xrl12_d") == "rppd"
    assert breakdown.group_of("ferla_core", "XMcascode_d") == "divider MOS"
    assert breakdown.group_of("ferla_core", "XMNA_x0") == "X and X0 OTAs"
    assert breakdown.group_of("ferla_core", "XMNA_r") == "reference cell"
    assert breakdown.group_of("ferla_core", "XMNSH_x") == "X and X0 standing"
    assert breakdown.group_of("ferla_core", "XMNO_x") == "X and X0 copy path"
    assert breakdown.group_of("ferla_buffer", "XMinsum") == "buffer"
    assert breakdown.group_of("ferla_bias_vtop", "XQ1A") == "bias"


def test_only_the_active_group_keeps_its_mismatch():
    text, counts = breakdown.netlist(CELL, "npn quad")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert not lines["Xq4_001_d"].endswith("mm_ok=0")
    for name in ("XMNA_x", "XMND1_x0", "XR1_r"):
        assert lines[name].endswith("mm_ok=0")
    assert "mm_ok" not in lines["Xsub"]
    assert "$" not in text
    assert counts == {"X and X0 OTAs": 1, "X and X0 copy path": 1, "npn quad": 1, "rppd": 1}


def test_all_and_a_device_pattern():
    text, _ = breakdown.netlist(CELL, "all")
    assert "mm_ok=0" not in text
    text, _ = breakdown.netlist(CELL, "core:XMND1_x0?")
    kept = [line.split()[0] for line in text.splitlines() if line.startswith("X") and "mm_ok=0" not in line]
    assert kept == ["XMND1_x0", "Xsub"]


def test_sigma_has_a_known_answer_in_both_orders():
    spread, mean = breakdown.sigma([1.0, 2.0, 3.0, 4.0])
    assert spread == pytest.approx(1.2909944, rel=1e-6) and mean == pytest.approx(2.5)
    assert breakdown.sigma([4.0, 3.0, 2.0, 1.0]) == (spread, mean)


def test_power_up_ramps_the_sources_and_delays_en():
    text = breakdown.power_up("Vdd vdd 0 {vdd}\nVen en_src 0 {vddd}\nVbo out outb dc 0 ac 0\n")
    assert "Vdd vdd 0 PWL(0 0 20n {vdd})" in text
    assert "Ven en_src 0 PWL(0 0 1.2u 0 1.201u {vddd})" in text
    assert "Vbo out outb dc 0 ac 0" in text


def test_a_run_without_a_figure_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "vout measurement failed\n"
        stderr = ""

    monkeypatch.setattr(breakdown.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(RuntimeError):
        breakdown.run(str(tmp_path), 1, "/nowhere", "cells.spice", "held.inc")
