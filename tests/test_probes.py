import importlib.util
from pathlib import Path

PROBES = Path(__file__).resolve().parents[1] / "scripts" / "probes"


def load(name):
    spec = importlib.util.spec_from_file_location(f"probe_{name}", PROBES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_a21oi_2_b1_states_imports_without_running():
    assert callable(load("a21oi_2_b1_states").main)


def test_conditional_groups_imports_without_running():
    probe = load("conditional_groups")
    assert callable(probe.main)
    assert probe.LATE in probe.WHENS and probe.SLOW in probe.WHENS


def test_mux2_1_off_grid_imports_without_running():
    assert callable(load("mux2_1_off_grid").main)


def test_tmax_rule_imports_without_running():
    assert callable(load("tmax_rule").main)


def test_path_step_imports_without_running():
    probe = load("path_step")
    assert callable(probe.main) and probe.GATE_SHARE == 0.005


def test_receiver_dqdv_imports_without_running():
    probe = load("receiver_dqdv")
    assert callable(probe.main) and 0.9 in probe.LEVELS
