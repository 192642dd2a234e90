import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers_in.spice"


def run(source, tmp_path):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(output)],
                            capture_output=True, text=True)
    return result, output


def instances(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            found[words[0]] = (nets, params)
    return found


def test_fingers_merge_into_one_instance(tmp_path):
    result, output = run(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    merged = instances(output)

    # X1 is drawn the other way round, so its junctions swap before they add up
    nets, params = merged["X0"]
    assert nets == ["OUTP", "INP", "TAIL", "TAIL", "sg13_lv_pmos"]
    assert params["ng"] == "3"
    assert params["w"] == "12u"
    assert params["l"] == "0.5u"
    assert params["as"] == "2.88p"
    assert params["ad"] == "2.28p"
    assert params["ps"] == "17.44u"
    assert params["pd"] == "13.14u"
    assert params["pre_layout"] == "0"
    assert "X1" not in merged and "X2" not in merged


def test_unequal_lengths_stay_apart(tmp_path):
    _, output = run(CASE, tmp_path)
    merged = instances(output)
    assert merged["X3"][1]["l"] == "0.5u" and merged["X3"][1]["ng"] == "1"
    assert merged["X4"][1]["l"] == "1u" and merged["X4"][1]["ng"] == "1"
    assert merged["X5"][1]["w"] == "0.5u"


def test_passives_are_kept(tmp_path):
    _, output = run(CASE, tmp_path)
    merged = instances(output)
    assert merged["X6"][0] == ["OUTP", "OUTN", "cap_cmim"]
    assert merged["X7"][0] == ["OUTN", "VSS", "VSS", "rppd"]
    assert merged["Cw0"][0] == ["OUTP", "OUTN", "1.5e-15"]
    assert merged["Cw1"][0] == ["INP", "VSS", "2.25e-16"]
    assert len(merged) == 8


def test_missing_file_fails(tmp_path):
    result, output = run(tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert not output.exists()


@pytest.mark.parametrize("text", [
    "",
    "X0 OUTP INP TAIL TAIL sg13_lv_pmos w=4u l=0.5u\n",
    ".subckt pair A B\nX0 OUTP INP TAIL sg13_lv_pmos w=4u l=0.5u\n.ends pair\n",
    ".subckt pair A B\nX0 OUTP INP TAIL TAIL sg13_lv_pmos w=4u\n.ends pair\n",
    ".subckt pair A B\nX0 OUTP INP TAIL TAIL sg13_lv_pmos w=four l=0.5u\n.ends pair\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    source = tmp_path / "garbled.spice"
    source.write_text(text)
    result, output = run(source, tmp_path)
    assert result.returncode != 0
    assert not output.exists()
