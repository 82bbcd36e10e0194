# ==============================================================================
# test_noise_plot.py        phase-noise plot reads bench noise's record
# ==============================================================================

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

PLOT = Path(__file__).resolve().parent.parent / "doc" / "plots" / "noise.py"


@pytest.fixture(scope="module")
def plot():
    spec = importlib.util.spec_from_file_location("noise_plot", PLOT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(bench="noise", points=5):
    offsets = np.geomspace(100e3, 62.5e6, 5).tolist()
    return {"bench": bench, "offsets": offsets,
            "ssb": {"osc_tank": [-120.0] * points, "pump": [-110.0] * 5},
            "free": {"osc_tank": [-90.0] * 5}}


def test_record_of_bench_noise_is_read(plot, tmp_path):
    path = tmp_path / "noise_budget.json"
    path.write_text(json.dumps(record()))
    offsets, ssb, free = plot.load(path)
    assert offsets.size == 5 and sorted(ssb) == ["osc_tank", "pump"]
    assert 10 * np.log10(plot.power([ssb["osc_tank"], ssb["pump"]]))[0] == pytest.approx(-109.586, abs=1e-3)


@pytest.mark.parametrize("text", [
    json.dumps(record(bench="model")),
    json.dumps(record(points=4)),
    '{"bench": "noise", "offsets": [',
])
def test_other_or_garbled_record_fails(plot, tmp_path, text):
    path = tmp_path / "noise_budget.json"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plot.load(path)


def test_missing_record_fails(plot, tmp_path):
    with pytest.raises(SystemExit):
        plot.load(tmp_path / "none.json")
