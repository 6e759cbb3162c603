import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import adc_analysis as analysis  # noqa: E402
import model_figures as figures  # noqa: E402

SOURCES = ["model/naiadc_model_pkg.sv", "model/naiadc_stage1.sv", "model/naiadc_stage2.sv",
           "model/naiadc_stage_1p5.sv", "model/naiadc_flash.sv", "model/naiadc_model.sv",
           "rtl/naiadc_digital.sv", "model/naiadc_model_bench.sv"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "bench"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(ROOT / name) for name in SOURCES], check=True)
    return path


def run(bench, tmp_path, params, *extra):
    (tmp_path / "params.txt").write_text(params)
    return subprocess.run(["vvp", "-n", str(bench), f"+params={tmp_path / 'params.txt'}",
                           f"+codes={tmp_path / 'codes.txt'}", f"+weights_out={tmp_path / 'weights.txt'}", *extra],
                          capture_output=True, text=True)


def test_input_noise_sets_the_sndr(bench, tmp_path):
    # 1 mV rms of input noise beside 338 uV of quantization noise, -1 dBFS: 51.1 dB
    result = run(bench, tmp_path, "noise_s1_uv 1000\nnoise_backend_uv 60\n")
    assert result.returncode == 0, result.stdout
    _, codes = analysis.read_record(tmp_path / "codes.txt", 4096)
    assert 50.6 < analysis.spectrum(codes)["sndr_db"] < 51.5


@pytest.mark.xfail(strict=True, reason="listed miss: the sequencer's worst step is 0.109 LSB off here, "
                   "against the plan's 0.1 LSB (model_step_error misses at tt and ss_hot too)")
def test_a_known_step_error_shows_in_the_drawn_weights_and_is_calibrated(bench, tmp_path):
    result = run(bench, tmp_path, "s1_dac_error_lsb 1\nnoise_s1_uv 100\nnoise_backend_uv 60\n")
    assert result.returncode == 0, result.stdout
    stored, measured, true = figures.read_weights(tmp_path / "weights.txt")
    # C2 to C4 scaled by 129/128 while C1 stays, so every step is 129 LSB
    assert true[8] == pytest.approx(516.0, abs=0.05)
    assert true[0] == pytest.approx(-516.0, abs=0.05)
    error, _ = figures.step_error(measured, true)
    assert error < 0.1


def test_ideal_weights_leave_the_known_error(bench, tmp_path):
    result = run(bench, tmp_path, "s1_dac_error_lsb 1\nnoise_s1_uv 100\n", "+weights=ideal")
    assert result.returncode == 0, result.stdout
    stored, measured, true = figures.read_weights(tmp_path / "weights.txt")
    assert list(stored) == [128.0 * code for code in range(-4, 5)]
    assert figures.step_error(measured, true)[0] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("params", ["bogus 1\n", "noise_s1_uv abc\n", "s9_tau_ns 1\n"])
def test_a_bad_parameter_file_stops_the_model(bench, tmp_path, params):
    assert run(bench, tmp_path, params).returncode != 0


def test_a_missing_parameter_file_stops_the_model(bench, tmp_path):
    result = subprocess.run(["vvp", "-n", str(bench), f"+params={tmp_path / 'none.txt'}",
                             f"+codes={tmp_path / 'codes.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
