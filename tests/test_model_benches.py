"""Model benches: figures, progress and failures"""

import importlib.util
import json
import os
import pathlib
import subprocess
import sys

import pytest

from model import ideal

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def run(script, *arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(BENCHES / script), *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=300)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


@pytest.fixture
def saved(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(ideal.parameters().to_json())
    return path


def test_nominal_bench_prints_both_figures(saved):
    print("model benches: model_nominal on the ideal parameter set")
    result = run("model_nominal.py", "--parameters", str(saved))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"sndr_30mhz_nominal_db", "sndr_49mhz_nominal_db"}
    assert 30 < values["sndr_30mhz_nominal_db"] < 38
    assert values["sndr_49mhz_nominal_db"] < values["sndr_30mhz_nominal_db"]
    assert result.stderr.strip() and " = " not in result.stderr


@pytest.mark.parametrize("script", ("model_monte_carlo.py", "model_nominal.py"))
def test_bench_without_the_corner_fails(script):
    print(f"model benches: {script} outside signoff")
    result = run(script)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("script", ("model_monte_carlo.py", "model_nominal.py"))
def test_bench_fails_when_the_blocks_cannot_be_simulated(script, tmp_path):
    print(f"model benches: {script} with missing header and netlist")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "no.lib"),
                   "SIGNOFF_NETLIST": str(tmp_path / "no.spice"), "SIGNOFF_CORNER": "tt"}
    result = run(script, environment=environment)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("script", ("model_monte_carlo.py", "model_nominal.py"))
def test_bench_fails_on_a_garbled_parameter_file(script, tmp_path):
    print(f"model benches: {script} with a garbled parameter file")
    path = tmp_path / "garbled.json"
    data = json.loads(ideal.parameters().to_json())
    data["folders"]["widths_v"][0] = data["folders"]["widths_v"][0][:8]
    path.write_text(json.dumps(data))
    result = run(script, "--parameters", str(path))
    assert result.returncode != 0
    assert "ParameterError" in result.stderr


def test_monte_carlo_bench_needs_the_mismatch_sigmas(tmp_path):
    print("model benches: model without mismatch sigmas")
    path = tmp_path / "nominal.json"
    path.write_text(ideal.parameters(mismatch=False).to_json())
    result = run("model_monte_carlo.py", "--parameters", str(path))
    assert result.returncode != 0
    assert "mismatch" in result.stderr


def test_monte_carlo_figures_on_few_instances(monkeypatch):
    print("model benches: model's figures on 40 instances")
    specification = importlib.util.spec_from_file_location("model_bench", BENCHES / "model_monte_carlo.py")
    bench = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(bench)
    monkeypatch.setattr(bench, "INSTANCES", 40)
    values = bench.monte_carlo(ideal.parameters())
    assert set(values) == {"yield_pct", "sndr_30mhz_db", "sndr_49mhz_db", "offset_n28_mv",
                           "sigma_scale_97"}
    assert 0 <= values["yield_pct"] <= 100
    assert 20 < values["sndr_49mhz_db"] < values["sndr_30mhz_db"] < 38
    assert 2 < values["offset_n28_mv"] < 12
    assert 0.2 < values["sigma_scale_97"] < 1.5


def test_progress_lines_never_read_as_figures(capsys):
    print("model benches: progress lines")
    sys.path.insert(0, str(BENCHES))
    try:
        import model_parameters
    finally:
        sys.path.remove(str(BENCHES))
    model_parameters.progress("transition n = 28")
    captured = capsys.readouterr()
    assert " = " not in captured.err
    assert captured.out.count("\n") == 1
