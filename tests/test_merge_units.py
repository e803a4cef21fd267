"""Tests of the merge of parallel MOS units in an extracted netlist."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "scripts", "merge_units.py")
CASES = os.path.join(HERE, "cases", "extracted")


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)


def instances(path):
    with open(path) as f:
        return [line.split() for line in f if line.startswith("X")]


def test_parallel_units_become_one_instance(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(os.path.join(CASES, "units.spice"), str(target))
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    lines = instances(target)
    names = [words[0] for words in lines]

    # X0 and X1 share nets with drain and source swapped; X2 has another L
    assert "X1" not in names and "X0" in names and "X2" in names
    merged = next(words for words in lines if words[0] == "X0")
    assert "m=2" in merged
    assert "ad=5.1e-13" in merged and "as=3.4e-13" in merged

    # shorted dummies go, npn units stay one instance each
    assert "X3" not in names and "X6" not in names
    assert "X4" in names and "X5" in names
    assert all("m=" not in " ".join(words) for words in lines if words[0] != "X0" and words[0] != "X2")

    # wiring caps and floating-net ties are copied
    text = target.read_text()
    assert "Cw0 a n1 7.3e-16" in text and "Rfloat0 n2 0 1e15" in text


def test_missing_netlist_fails(tmp_path):
    result = run(os.path.join(CASES, "absent.spice"), str(tmp_path / "merged.spice"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_size_fails(tmp_path):
    result = run(os.path.join(CASES, "garbled.spice"), str(tmp_path / "merged.spice"))
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not (tmp_path / "merged.spice").exists()
