import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(tmp_path, bench, rtl="rtl/naiadc_digital.sv"):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / rtl),
                    str(ROOT / "tests" / "digital" / bench)], check=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                          text=True).stdout


def figure(text, name):
    match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert match, f"no {name} line"
    return int(match.group(1))


def test_correction_against_an_ideal_pipeline(tmp_path):
    log = run_bench(tmp_path, "tb_naiadc_digital.sv")
    assert figure(log, "checked") > 550
    assert figure(log, "failures") == 0


def test_fine_shift_held_at_zero_is_caught(tmp_path):
    # the same bench on a copy whose fine output never leaves zero
    text = (ROOT / "rtl" / "naiadc_digital.sv").read_text()
    broken = text.replace("fine       <= fine_early;", "fine       <= 2'b0;")
    assert broken != text
    copy = tmp_path / "naiadc_digital.sv"
    copy.write_text(broken)
    log = run_bench(tmp_path, "tb_naiadc_digital.sv", rtl=copy)
    assert figure(log, "failures") > 0


def test_reset_leaves_no_unknown_output(tmp_path):
    log = run_bench(tmp_path, "tb_reset.sv")
    assert figure(log, "checks") == 68
    assert figure(log, "unknown_outputs") == 0


def run_calibration(tmp_path, *plusargs, rtl="rtl/naiadc_digital.sv"):
    image = tmp_path / "calibration.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / rtl),
                    str(ROOT / "tests" / "digital" / "tb_calibration.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image), *plusargs], check=True,
                          capture_output=True, text=True).stdout


@pytest.mark.parametrize("plusargs", [
    ("+errors", "+offset=0.06", "+gain=1.004", "+seed=11"),
    ("+errors", "+offset=-0.05", "+gain=0.995", "+seed=3"),
])
def test_sequencer_measures_unequal_steps(tmp_path, plusargs):
    log = run_calibration(tmp_path, *plusargs)
    assert figure(log, "failures") == 0


def test_offset_taken_once_is_caught(tmp_path):
    text = (ROOT / "rtl" / "naiadc_digital.sv").read_text()
    broken = text.replace("running_next + 21'(offset_sum) + 21'(offset_sum)",
                          "running_next + 21'(offset_sum)")
    assert broken != text
    copy = tmp_path / "naiadc_digital.sv"
    copy.write_text(broken)
    log = run_calibration(tmp_path, "+errors", "+offset=0.02", rtl=copy)
    assert figure(log, "failures") > 0
