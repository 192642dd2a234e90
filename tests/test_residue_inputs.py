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


def test_each_measured_level_follows_the_opposite_full_scale_residue():
    module = generator()
    levels = module.LEVELS
    for index in range(1, len(levels), 2):
        before, measured = module.residue(levels[index - 1]), module.residue(levels[index])
        assert abs(before) == 0.5
        assert before * measured <= 0 and before != measured


def test_residue_of_known_levels():
    module = generator()
    assert module.residue(0.5) == 0.5
    assert module.residue(-0.5) == -0.5
    assert abs(module.residue(0.126) - -0.248) < 1e-12
    assert abs(module.residue(0.124) - 0.248) < 1e-12
    assert abs(module.residue(-0.2) - 0.1) < 1e-12
