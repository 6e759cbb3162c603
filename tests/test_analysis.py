import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import adc_analysis as analysis  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_record(path, values, codes):
    with open(path, "w") as handle:
        for index, (value, code) in enumerate(zip(values, codes)):
            handle.write(f"{index} {value:.6f} {int(code)}\n")


# code error

def test_code_error_finds_the_worst_sample_after_gain_and_offset():
    values = np.linspace(-500, 500, 16)
    codes = 1.02 * values + 512.0 + 3.0
    codes[5] += 1.5
    error, gain, offset = analysis.code_error(values, np.round(codes * 1000) / 1000)
    # one outlier of 1.5 LSB spreads a little into the fit, never by a factor of 2
    assert 1.3 < error < 1.5
    assert gain == pytest.approx(1.02, abs=2e-3)
    assert offset == pytest.approx(515.0, abs=0.2)


@pytest.mark.parametrize("first, second", [(2.0, -1.0), (-2.0, 1.0)])
def test_code_error_takes_the_larger_magnitude_in_either_order(first, second):
    values = np.linspace(-400, 400, 32)
    codes = values + 512.0
    codes[4] += first
    codes[20] += second
    error, _, _ = analysis.code_error(values, codes)
    assert 1.7 < error < 2.0


def test_code_error_does_not_depend_on_input_sign():
    values = np.linspace(-400, 400, 16)
    codes = 512.0 - values
    codes[3] += 1.0
    error, gain, _ = analysis.code_error(values, codes)
    assert gain < 0
    assert 0.8 < error < 1.0


# spectrum

def test_sndr_of_a_tone_with_a_known_third_harmonic():
    count, cycles = 4096, 127
    phase = 2 * math.pi * cycles * np.arange(count) / count
    record = 400 * np.sin(phase) + 4 * np.sin(3 * phase)
    result = analysis.spectrum(record)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["thd_db"] == pytest.approx(-40.0, abs=0.01)
    assert result["signal_bin"] == cycles


def test_sndr_of_an_ideal_quantizer():
    count, cycles = 8192, 1021
    phase = 2 * math.pi * cycles * np.arange(count) / count
    amplitude = 511.5 * 10 ** (-1 / 20)
    codes = np.floor(512 + amplitude * np.sin(phase))
    result = analysis.spectrum(codes)
    # 6.02 N + 1.76 dB less the 1 dB back-off
    assert result["sndr_db"] == pytest.approx(60.96, abs=0.3)
    assert result["enob"] == pytest.approx(9.83, abs=0.05)


def test_spectrum_refuses_a_short_record():
    with pytest.raises(analysis.RecordError):
        analysis.spectrum(np.ones(8))


# sine histogram

def sine_codes(count=1 << 17, cycles=12345, overdrive=1.01):
    phase = 2 * math.pi * cycles * np.arange(count) / count
    return np.clip(np.floor(512 + 512 * overdrive * np.sin(phase)), 0, 1023).astype(int)


def test_histogram_of_an_ideal_quantizer_is_flat():
    result = analysis.sine_histogram(sine_codes())
    assert result["missing_codes"] == 0
    assert abs(result["dnl_max_lsb"]) < 0.15
    assert abs(result["dnl_min_lsb"]) < 0.15


def test_histogram_finds_a_missing_code():
    codes = sine_codes()
    codes[codes == 300] = 301
    result = analysis.sine_histogram(codes)
    assert result["missing_codes"] == 1
    assert result["dnl_min_lsb"] == pytest.approx(-1.0, abs=0.05)
    assert result["dnl_max_lsb"] == pytest.approx(1.0, abs=0.15)
    assert np.argmin(result["dnl"]) == 300 - 1


def quantize(signal, shifts):
    # transition k sits at k LSB above the bottom, moved by shifts[k]
    transitions = np.arange(1, 1024, dtype=float)
    for k, shift in shifts.items():
        transitions[k - 1] += shift
    return np.searchsorted(transitions, signal + 512, side="right")


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_histogram_picks_the_worst_code_in_either_order(shift):
    count, cycles = 1 << 17, 12345
    signal = 512 * 1.01 * np.sin(2 * math.pi * cycles * np.arange(count) / count)
    # moving the top of code 400 makes it wide and code 401 narrow, or the reverse
    codes = quantize(signal, {401: shift})
    result = analysis.sine_histogram(codes)
    assert result["dnl_max_lsb"] == pytest.approx(0.5, abs=0.1)
    assert result["dnl_min_lsb"] == pytest.approx(-0.5, abs=0.1)
    wide, narrow = (400, 401) if shift > 0 else (401, 400)
    assert np.argmax(result["dnl"]) == wide - 1
    assert np.argmin(result["dnl"]) == narrow - 1


def test_histogram_refuses_a_tone_that_misses_the_ends():
    with pytest.raises(analysis.RecordError):
        analysis.sine_histogram(sine_codes(overdrive=0.9))


# record files

def test_record_round_trip(tmp_path):
    values = np.arange(16) * 10.0
    codes = np.arange(16) + 500
    path = tmp_path / "record.txt"
    write_record(path, values, codes)
    read_values, read_codes = analysis.read_record(path, expected=16)
    assert np.array_equal(read_codes, codes)
    assert np.allclose(read_values, values)


def test_truncated_record_fails():
    with pytest.raises(analysis.RecordError, match="expected 16"):
        analysis.read_record(CASES / "record_truncated.txt", expected=16)


def test_garbled_record_fails():
    with pytest.raises(analysis.RecordError):
        analysis.read_record(CASES / "record_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(analysis.RecordError):
        analysis.read_record(tmp_path / "absent.txt")


def test_command_line_fails_on_a_truncated_record(capsys):
    status = analysis.main(["error", str(CASES / "record_truncated.txt"), "--samples", "16"])
    assert status == 1
    assert "expected 16" in capsys.readouterr().err


# sine fit and agreement

@pytest.mark.parametrize("phase", [-156.4, 30.0])
def test_sine_fit_finds_amplitude_and_phase(phase):
    k = np.arange(16)
    values = 511.0 * np.sin(2 * np.pi * k / 16 + math.radians(phase)) + 0.25
    amplitude, fitted, offset, residual = analysis.sine_fit(values)
    assert amplitude == pytest.approx(511.0, abs=1e-6)
    assert fitted == pytest.approx(phase, abs=1e-6)
    assert offset == pytest.approx(0.25, abs=1e-6)
    assert residual < 1e-6


def test_sine_fit_refuses_too_few_samples():
    with pytest.raises(analysis.RecordError):
        analysis.sine_fit([1.0, 2.0, 3.0])


def test_agreement_is_the_rms_code_difference():
    values = np.linspace(-400, 400, 16)
    codes = np.round(values) + 512
    other = codes.copy()
    other[3] += 2
    other[7] -= 1
    # sqrt((4 + 1) / 16)
    assert analysis.agreement(values, codes, values, other) == pytest.approx(math.sqrt(5 / 16))
    assert analysis.agreement(values, other, values, codes) == pytest.approx(math.sqrt(5 / 16))


def test_agreement_refuses_other_inputs():
    values = np.linspace(-400, 400, 16)
    codes = np.round(values) + 512
    with pytest.raises(analysis.RecordError):
        analysis.agreement(values, codes, values + 0.5, codes)
    with pytest.raises(analysis.RecordError):
        analysis.agreement(values, codes, values[:15], codes[:15])


def test_command_line_agreement_needs_the_other_record(tmp_path, capsys):
    path = tmp_path / "record.txt"
    values = np.linspace(-400, 400, 16)
    write_record(path, values, np.round(values) + 512)
    assert analysis.main(["agreement", str(path), "--samples", "16"]) == 1
    assert analysis.main(["agreement", str(path), "--other", str(path), "--samples", "16"]) == 0
    assert "agreement_lsb_rms = 0.0000" in capsys.readouterr().out
