import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import front_end_fit as fit  # noqa: E402

VDD = 1.2
VCM = 0.6


def track(time, source, tau):
    """First-order tracking of a piecewise-linear source with an input-dependent time constant."""
    plate = np.empty_like(source)
    plate[0] = source[0]
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        start, stop = source[index - 1], source[index]
        constant = tau((start + stop) / 2 - VCM)
        slope = (stop - start) / step
        plate[index] = stop - slope * constant + (plate[index - 1] - start + slope * constant) * np.exp(-step / constant)
    return plate


def record(path, tau_mdac, tau_network, delay, columns=None):
    """A front-end record: 9.3 MHz sine, clock 20 MHz, ph1e high from 10 to 35 ns of each
    period, the network released delay after ph1e falls."""
    time = np.arange(0, 180e-9, 4e-12)
    amplitude = 0.267
    inp = VCM + amplitude * np.sin(2 * np.pi * 9.3e6 * time)
    inn = 2 * VCM - inp
    phase = np.mod(time, 50e-9)
    ph1e = np.where((phase > 10e-9) & (phase < 35e-9), VDD, 0.0)
    released = np.mod(time - delay, 50e-9)
    release = np.where((released > 10e-9) & (released < 35e-9), 0.0, VDD)
    data = {
        "inp": inp, "inn": inn,
        "c1p": track(time, inp, tau_mdac), "c1n": track(time, inn, tau_mdac),
        "netp": track(time, inp, tau_network), "netn": track(time, inn, tau_network),
        "ph1e": ph1e, "release": release,
    }
    names = columns or ["inp", "inn", "c1p", "c1n", "netp", "netn", "ph1e", "release"]
    table = np.column_stack([array for name in names for array in (time, data[name])])
    np.savetxt(path, table, fmt="%.9e")


def test_a_known_time_constant_and_skew_are_recovered(tmp_path):
    path = tmp_path / "front_end.data"
    record(path, lambda u: 80e-12 * (1 + 0.5 * u + 3.0 * u * u), lambda u: 100e-12, 30e-12)
    result = fit.front_end(path, VDD, skip=5e-9)
    assert result["sample_tau_ps"] == pytest.approx(80.0, rel=0.03)
    assert result["sample_tau_slope_per_v"] == pytest.approx(0.5, abs=0.1)
    assert result["sample_tau_curve_per_v2"] == pytest.approx(3.0, abs=0.5)
    assert result["network_tau_ps"] == pytest.approx(100.0, rel=0.03)
    assert result["network_delay_ps"] == pytest.approx(30.0, abs=3.0)
    # the network lags the MDAC by 20 ps of tracking and samples 30 ps later
    assert result["comparator_skew_ps"] == pytest.approx(-10.0, abs=3.0)


def test_a_slower_network_gives_a_positive_skew(tmp_path):
    path = tmp_path / "front_end.data"
    record(path, lambda u: 50e-12, lambda u: 150e-12, 20e-12)
    result = fit.front_end(path, VDD, skip=5e-9)
    assert result["comparator_skew_ps"] == pytest.approx(80.0, abs=4.0)


def test_the_fit_rejects_a_plate_that_leads(tmp_path):
    samples = [(side, 0.1 * k, 1e7 * (-1) ** k, -50e-12 * 1e7 * (-1) ** k) for k in range(10) for side in (0, 1)]
    with pytest.raises(fit.FitError):
        fit.fit_time_constant(samples)


@pytest.mark.parametrize("case", ["missing", "columns", "short", "no_clock"])
def test_a_bad_record_fails(tmp_path, case):
    path = tmp_path / "front_end.data"
    if case == "columns":
        record(path, lambda u: 80e-12, lambda u: 80e-12, 30e-12, columns=["inp", "inn", "c1p"])
    elif case == "short":
        record(path, lambda u: 80e-12, lambda u: 80e-12, 30e-12)
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:50]))
    elif case == "no_clock":
        record(path, lambda u: 80e-12, lambda u: 80e-12, 30e-12)
        table = np.loadtxt(path)
        table[:, 13] = 0.0
        np.savetxt(path, table)
    with pytest.raises(fit.FitError):
        fit.front_end(path, VDD, skip=20e-9)
    result = subprocess.run([sys.executable, SCRIPTS / "front_end_fit.py", path, "--vdd", "1.2", "--skip", "20e-9"],
                            capture_output=True, text=True)
    assert result.returncode != 0
