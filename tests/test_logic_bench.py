import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ["naiadc_model_pkg", "naiadc_stage1", "naiadc_stage2", "naiadc_stage_1p5", "naiadc_flash",
         "naiadc_model"]
CASE = """noise_s1_uv 140
noise_backend_uv 60
mim_sigma_pct_um 2
s2_unit_um 1e9
s3_unit_um 1e9
s4_unit_um 1e9
s5_unit_um 1e9
s1_offset_mv 20
s2_offset_mv -10
s1_dac_error_lsb 0.5
seed 1
"""


def bench(tmp_path, rtl_text=None, params=CASE):
    rtl = ROOT / "rtl" / "naiadc_digital.sv"
    if rtl_text is not None:
        rtl = tmp_path / "naiadc_digital.sv"
        rtl.write_text(rtl_text)
    image = tmp_path / "bench.vvp"
    sources = [str(ROOT / "model" / f"{name}.sv") for name in MODEL]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(rtl),
                    str(ROOT / "tests" / "digital" / "tb_logic_bench.sv")], check=True)
    case = tmp_path / "case.params"
    case.write_text(params)
    return subprocess.run(["vvp", "-n", str(image), f"+params={case}"], capture_output=True, text=True)


def failures(result):
    match = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert match, "no failures line"
    return int(match.group(1))


def test_a_calibrated_case_passes(tmp_path):
    assert failures(bench(tmp_path)) == 0


@pytest.mark.parametrize("old, new", [
    # each reading added where it must be subtracted
    ("assign running_next = running - 21'(back_end);", "assign running_next = running + 21'(back_end);"),
    # weights stored at twice their size
    ("assign rounded = 15'((step_total + 21'sd32) >>> 6);", "assign rounded = 15'((step_total + 21'sd16) >>> 5);"),
])
def test_sign_and_scale_slips_are_caught(tmp_path, old, new):
    text = (ROOT / "rtl" / "naiadc_digital.sv").read_text()
    assert old in text
    assert failures(bench(tmp_path, text.replace(old, new))) > 0


@pytest.mark.parametrize("params", ["nonsense_name 3\n", "s1_offset_mv twenty\n"])
def test_a_garbled_parameter_file_stops_the_bench(tmp_path, params):
    result = bench(tmp_path, params=params)
    assert result.returncode != 0
    assert "failures = " not in result.stdout
