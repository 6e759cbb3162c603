import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import adc_analysis  # noqa: E402
import plot_model  # noqa: E402
import plot_settling  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# settling wave: ph2 rises at 336 ns, falls at 380 ns and rises again at 386.05 ns

def settling_wave(amplitude=-0.3, tau=3e-9, final=0.3, vdd=1.2, vdd_start=None):
    time = np.arange(0, 6000) * 0.1e-9
    ph2 = np.zeros_like(time)
    ph2[(time > 336e-9) & (time < 380e-9)] = vdd
    ph2[time > 386.05e-9] = vdd
    start = 386.05e-9
    residue = np.full_like(time, final + amplitude)
    after = time >= start
    residue[after] = final + amplitude * np.exp(-(time[after] - start) / tau)
    vdda = np.full_like(time, vdd)
    if vdd_start is not None:
        vdda[:10] = vdd_start
    return time, residue, ph2, vdda


def write_wave(path, time, residue, ph2, vdda):
    with open(path, "w") as handle:
        for row in zip(time, residue, time, ph2, time, vdda):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def test_settling_takes_the_rise_after_370_ns_and_the_error_at_22_ns():
    marks = plot_settling.settling(*settling_wave(), 1.2)
    # the step is sampled every 0.1 ns, so the crossing lies mid-step at 386.05 ns
    assert marks["ph2_rise_s"] == pytest.approx(386.05e-9, abs=0.06e-9)
    assert marks["early_s"] == pytest.approx(408.05e-9, abs=0.06e-9)
    assert marks["final_v"] == pytest.approx(0.3, abs=1e-9)
    expected = 100 * 0.3 * math.exp(-22 / 3) / 1.2
    assert marks["error_pct_fs"] == pytest.approx(expected, rel=0.03)
    assert marks["band_v"] == pytest.approx(1.2e-3)


@pytest.mark.parametrize("amplitude", [0.3, -0.3])
def test_settling_error_is_the_same_from_either_side(amplitude):
    wave = settling_wave(amplitude=amplitude, final=-0.3 * math.copysign(1, amplitude))
    marks = plot_settling.settling(*wave, 1.2)
    assert marks["error_pct_fs"] == pytest.approx(100 * 0.3 * math.exp(-22 / 3) / 1.2, rel=0.03)


def test_settling_scales_with_the_supply():
    low = plot_settling.settling(*settling_wave(vdd=1.2), 1.2)
    high = plot_settling.settling(*settling_wave(vdd=2.4), 2.4)
    assert high["error_pct_fs"] == pytest.approx(low["error_pct_fs"] / 2, rel=1e-3)


def test_settling_ignores_the_supply_at_the_first_point():
    # under uic the bench's VDDA starts at 0.79 V
    marks = plot_settling.settling(*settling_wave(vdd_start=0.79), 1.2)
    assert marks["error_pct_fs"] == pytest.approx(100 * 0.3 * math.exp(-22 / 3) / 1.2, rel=0.03)
    assert marks["band_v"] == pytest.approx(1.2e-3)


def test_settling_refuses_a_full_scale_far_from_the_supply():
    with pytest.raises(plot_settling.WaveError):
        plot_settling.settling(*settling_wave(vdd=1.2), 0.79)


def test_settling_without_a_rise_fails():
    time, residue, ph2, vdda = settling_wave()
    ph2[time > 380e-9] = 0.0
    with pytest.raises(plot_settling.WaveError):
        plot_settling.settling(time, residue, ph2, vdda, 1.2)


def test_settling_cut_short_fails():
    time, residue, ph2, vdda = (array[:5000] for array in settling_wave())
    with pytest.raises(plot_settling.WaveError):
        plot_settling.settling(time, residue, ph2, vdda, 1.2)


def test_settling_script_draws_and_prints(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    write_wave(wave, *settling_wave())
    output = tmp_path / "settling.png"
    assert plot_settling.main([str(wave), str(output), "--vdd", "1.2"]) == 0
    assert 0 < output.stat().st_size < 100_000
    assert "error_pct_fs = 0.0163" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["missing.txt", "settle_wave_garbled.txt", "settle_wave_columns.txt"])
def test_settling_script_fails_on_a_bad_wave(tmp_path, name):
    assert plot_settling.main([str(CASES / name), str(tmp_path / "settling.png"), "--vdd", "1.2"]) == 1
    assert not (tmp_path / "settling.png").exists()


def test_read_wave_refuses_unequal_time_columns(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 0 0 0 0 1.2\n1e-9 0 2e-9 0 1e-9 1.2\n")
    with pytest.raises(plot_settling.WaveError):
        plot_settling.read_wave(wave)


# model spectrum and linearity

def tone(count=4096, cycles=1905, amplitude=256.0):
    phase = 2 * math.pi * cycles * np.arange(count) / count
    return np.round(512 + amplitude * np.sin(phase + 0.3))


@pytest.mark.parametrize("amplitude, level", [(256.0, -6.02), (512 * 0.891251, -1.0)])
def test_dbfs_spectrum_puts_the_tone_at_its_level_and_frequency(amplitude, level):
    frequency, levels = plot_model.dbfs_spectrum(tone(amplitude=amplitude))
    peak = int(np.argmax(levels))
    assert frequency[peak] == pytest.approx(1905 * 20e6 / 4096)
    assert levels[peak] == pytest.approx(level, abs=0.05)
    assert np.sort(levels)[-2] < -60


def test_dbfs_spectrum_refuses_a_short_record():
    with pytest.raises(adc_analysis.RecordError):
        plot_model.dbfs_spectrum(np.zeros(8))


def histogram_record(count=16384, cycles=1601):
    phase = 2 * math.pi * cycles * np.arange(count) / count
    return np.clip(np.floor(512 + 1.02 * 512 * np.sin(phase + 0.1)), 0, 1023).astype(int)


def test_inl_follows_a_missing_code():
    codes = histogram_record(count=262144, cycles=26215)
    codes[codes == 300] = 301
    result = adc_analysis.sine_histogram(codes)
    index = 300 - 1
    assert result["dnl"][index] == pytest.approx(-1.0, abs=0.1)
    assert result["dnl"][index + 1] == pytest.approx(1.0, abs=0.1)
    assert result["inl"][index] == pytest.approx(-1.0, abs=0.15)
    assert abs(result["inl"][index + 1]) < 0.15


def write_record(path, codes):
    with open(path, "w") as handle:
        handle.write("# index input_lsb code\n")
        for index, code in enumerate(codes):
            handle.write(f"{index} {code:.6f} {int(code)}\n")


def test_model_script_draws_both_plots(tmp_path, capsys):
    write_record(tmp_path / "tone.txt", tone(amplitude=512 * 0.891251))
    write_record(tmp_path / "histogram.txt", histogram_record())
    spectrum_png = tmp_path / "spectrum.png"
    linearity_png = tmp_path / "linearity.png"
    assert plot_model.main([str(tmp_path / "tone.txt"), str(tmp_path / "histogram.txt"),
                            str(spectrum_png), str(linearity_png)]) == 0
    for png in (spectrum_png, linearity_png):
        assert 0 < png.stat().st_size < 100_000
    printed = capsys.readouterr().out
    sndr = float(printed.split("sndr_db = ")[1].split()[0])
    # a rounded -1 dBFS tone: 61.96 dB less 1 dB
    assert sndr == pytest.approx(60.96, abs=0.5)


@pytest.mark.parametrize("tone_name, histogram_name", [
    ("missing.txt", "histogram.txt"),
    ("tone.txt", "missing.txt"),
    ("garbled", "histogram.txt"),
])
def test_model_script_fails_on_a_bad_record(tmp_path, tone_name, histogram_name):
    write_record(tmp_path / "tone.txt", tone())
    write_record(tmp_path / "histogram.txt", histogram_record())
    paths = {name: str(tmp_path / name) for name in ("missing.txt", "tone.txt", "histogram.txt")}
    paths["garbled"] = str(CASES / "record_garbled.txt")
    assert plot_model.main([paths[tone_name], paths[histogram_name],
                            str(tmp_path / "spectrum.png"), str(tmp_path / "linearity.png")]) == 1
