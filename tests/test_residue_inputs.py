import importlib.util
from pathlib import Path

INCLUDE = Path(__file__).resolve().parents[1] / "benches" / "include"


def generator():
    spec = importlib.util.spec_from_file_location("residue_inputs", INCLUDE / "residue_inputs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_table_is_generated():
    assert (INCLUDE / "residue_inputs.inc").read_text() == generator().deck_text()


def test_levels_cover_the_range_and_the_thresholds():
    levels = generator().LEVELS
    assert len(levels) >= 32
    assert min(levels) == -0.5 and max(levels) == 0.5
    for threshold in (0.125, 0.25):
        for sign in (-1, 1):
            assert any(0 < sign * level - threshold < 0.002 for level in levels)
            assert any(0 < threshold - sign * level < 0.002 for level in levels)
