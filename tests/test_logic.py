import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

RUN_OUTPUT = """\
ERROR 40202100: expected code 12 (sample 1002, DOUT 001101, DVALID 1)
errors = 1
checks = 1487
bubble_checks = 211
benches/logic/tb_logic.sv:300: $finish called at 60123100 (1ps)
"""


# PARSER
def test_known_answer():
    assert logic.parse(RUN_OUTPUT, ["errors", "checks", "bubble_checks"]) == {
        "errors": 1, "checks": 1487, "bubble_checks": 211}


def test_error_lines_are_not_figures():
    assert logic.parse(RUN_OUTPUT, ["errors"]) == {"errors": 1}


@pytest.mark.parametrize("text", [
    "checks = 1487\n",
    "errors = \nchecks = 1487\n",
    "errors = x\nchecks = 1487\n",
    "errors = 1.5\nchecks = 1487\n",
    "errors = -1\nchecks = 1487\n",
    "errors = 0 codes\nchecks = 1487\n",
    "errors = 0\nerrors = 0\nchecks = 1487\n",
])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, ["errors", "checks"])


# WHOLE BENCH
def test_bench_passes(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    figures = logic.parse(result.stdout, ["errors", "checks", "reset_unknowns",
                                          "unknowns_without_reset"])
    assert figures["errors"] == 0
    assert figures["checks"] >= 1000
    assert figures["reset_unknowns"] == 0
    assert figures["unknowns_without_reset"] > 0


def test_compile_failure_prints_no_figures(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES + [str(broken)])
    with pytest.raises(logic.BenchError):
        logic.main()
    assert "=" not in capsys.readouterr().out
