import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import model_figures as figures  # noqa: E402

IDEAL = 128.0 * np.arange(-4, 5)


def write_weights(path, measured, true, codes=range(-4, 5)):
    """A weight file whose stored weights are the measured ones rounded to 1/4 LSB."""
    with open(path, "w") as handle:
        handle.write("# code stored_lsb measured_lsb true_lsb\n")
        for code, first, second in zip(codes, measured, true):
            handle.write(f"{code} {round(4 * first) / 4:.4f} {first:.4f} {second:.4f}\n")


def test_a_single_step_error_is_found_at_its_step():
    calibrated = IDEAL.copy()
    calibrated[6:] += 0.3
    error, step = figures.step_error(calibrated, IDEAL)
    assert error == pytest.approx(0.3)
    assert step == 1


@pytest.mark.parametrize("low, high, expected", [(0.2, -0.45, 0.45), (-0.45, 0.2, 0.45)])
def test_the_larger_error_wins_in_either_order(low, high, expected):
    true = IDEAL.copy()
    true[1:] += low
    true[7:] += high
    error, _ = figures.step_error(IDEAL, true)
    assert error == pytest.approx(expected)


def test_an_error_shared_by_every_weight_is_no_step_error():
    error, _ = figures.step_error(IDEAL + 0.7, IDEAL)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_the_command_takes_the_measured_weights(tmp_path):
    path = tmp_path / "weights.txt"
    measured = IDEAL * 1.001
    write_weights(path, measured, IDEAL)
    result = subprocess.run([sys.executable, SCRIPTS / "model_figures.py", path],
                            capture_output=True, text=True, check=True)
    assert "\nstep_error_lsb = 0.1280" in "\n" + result.stdout
    # the stored weights are rounded to 1/4 LSB: 128.128 to 128 and 256.256 to 256.25
    assert "stored_step_error_lsb = 0.2500" in result.stdout


@pytest.mark.parametrize("case", ["missing", "short", "garbled", "order", "nan"])
def test_a_bad_weight_file_fails(tmp_path, case):
    path = tmp_path / "weights.txt"
    if case == "short":
        write_weights(path, IDEAL[:8], IDEAL[:8], codes=range(-4, 4))
    elif case == "garbled":
        write_weights(path, IDEAL, IDEAL)
        path.write_text(path.read_text().replace("128.0000 128.0000 128.0000", "128.0000 128.0000 x"))
    elif case == "order":
        write_weights(path, IDEAL, IDEAL, codes=[4, 3, 2, 1, 0, -1, -2, -3, -4])
    elif case == "nan":
        write_weights(path, IDEAL, IDEAL)
        path.write_text(path.read_text().replace("0 0.0000 0.0000 0.0000", "0 0.0000 nan 0.0000"))
    with pytest.raises(figures.WeightError):
        figures.read_weights(path)
    result = subprocess.run([sys.executable, SCRIPTS / "model_figures.py", path], capture_output=True, text=True)
    assert result.returncode != 0
