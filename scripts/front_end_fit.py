#!/usr/bin/env python3
"""Sampling time constant and MDAC-to-comparator skew from a transistor run of the front end."""

import argparse
import sys

import numpy as np


class FitError(ValueError):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file (a time column before every vector) into named arrays."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise FitError(f"{path}: {err}") from None
    if data.shape[1] != 2 * len(names):
        raise FitError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 100:
        raise FitError(f"{path}: only {data.shape[0]} time points")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise FitError(f"{path}: time is not increasing")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def crossings(time, signal, level, rising, after):
    """Times at which signal crosses level (rising or falling), by linear interpolation."""
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for index in edges:
        if above[index + 1] != rising:
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        instant = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if instant > after:
            result.append(instant)
    return np.array(result)


def fit_time_constant(samples):
    """Fit error = offset(side) + slope * tau0 * (1 + a1 u + a2 u^2) over both sides.

    samples is a list of (side, u, slope, error) with u the input's distance from VCM (V),
    slope its rate (V/s) and error the input less the held value (V). Returns tau0 (s), a1
    (1/V) and a2 (1/V^2).
    """
    rows, targets = [], []
    for side, u, slope, error in samples:
        rows.append([1.0 if side == 0 else 0.0, 1.0 if side == 1 else 0.0, slope, slope * u, slope * u * u])
        targets.append(error)
    rows = np.array(rows)
    if rows.shape[0] < 8:
        raise FitError(f"only {rows.shape[0]} sampling instants")
    if np.ptp(rows[:, 2]) <= 0:
        raise FitError("the input does not move at the sampling instants")
    solution, *_ = np.linalg.lstsq(rows, np.array(targets), rcond=None)
    tau0 = solution[2]
    if not np.isfinite(tau0) or tau0 <= 0:
        raise FitError(f"no positive time constant ({tau0:.3g} s)")
    return tau0, solution[3] / tau0, solution[4] / tau0


def tracking_samples(columns, windows, inputs, plates, vcm, spacing=0.25e-9, step=50e-12):
    """(side, u, slope, error) at points spread over each tracking window (start, stop)."""
    time = columns["time"]
    samples = []
    for start, stop in windows:
        for instant in np.arange(start, stop, spacing):
            for side, (source, plate) in enumerate(zip(inputs, plates)):
                value = np.interp(instant, time, columns[source])
                slope = (np.interp(instant + step, time, columns[source])
                         - np.interp(instant - step, time, columns[source])) / (2 * step)
                samples.append((side, value - vcm, slope, value - np.interp(instant, time, columns[plate])))
    return samples


def front_end(path, vdd, skip, settle=5e-9, guard=0.3e-9):
    """Fit the plates' tracking in every ph1e-high window after skip, leaving out the first
    settle seconds of each window and the last guard seconds before ph1e falls, where the
    summing-node switch kicks the plates."""
    names = ["inp", "inn", "c1p", "c1n", "netp", "netn", "ph1e", "release"]
    columns = read_columns(path, names)
    time = columns["time"]
    level = vdd / 2
    vcm = vdd / 2
    rises = crossings(time, columns["ph1e"], level, rising=True, after=skip)
    falls = crossings(time, columns["ph1e"], level, rising=False, after=skip)
    releases = crossings(time, columns["release"], level, rising=True, after=skip)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((rise + settle, later[0] - guard))
    windows = [window for window in windows if window[1] > window[0]]
    if len(windows) < 3:
        raise FitError(f"only {len(windows)} tracking windows after {skip:.3g} s")
    if falls.size == 0 or releases.size == 0:
        raise FitError("no sampling instants")
    delays = []
    for fall in falls:
        after = releases[(releases > fall) & (releases < fall + 5e-9)]
        if after.size == 0:
            raise FitError(f"no network release within 5 ns of the ph1e fall at {fall:.4g} s")
        delays.append(after[0] - fall)

    tau, slope, curve = fit_time_constant(tracking_samples(columns, windows, ("inp", "inn"), ("c1p", "c1n"), vcm))
    network_tau, _, _ = fit_time_constant(tracking_samples(columns, windows, ("inp", "inn"), ("netp", "netn"), vcm))
    # the network sees the input network_tau before its release, the MDAC tau before ph1e falls
    delay = float(np.mean(delays))
    skew = network_tau - tau - delay
    return {
        "sample_tau_ps": tau * 1e12,
        "sample_tau_slope_per_v": slope,
        "sample_tau_curve_per_v2": curve,
        "comparator_skew_ps": skew * 1e12,
        "network_tau_ps": network_tau * 1e12,
        "network_delay_ps": delay * 1e12,
        "front_end_windows": len(windows),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--skip", type=float, default=100e-9, help="start-up to leave out (s)")
    args = parser.parse_args(argv)
    try:
        result = front_end(args.data, args.vdd, args.skip)
    except FitError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
