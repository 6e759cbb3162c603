#!/usr/bin/env python3
"""Plot the stage-1 residue settling written by benches/mdac1_settle.sp (its wrdata file) to a PNG."""

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# the bench's own instants: the stretched ph2 rises after 370 ns
SEARCH_FROM = 370e-9
EARLY = 22e-9
FINAL = 190e-9
BAND = 1e-3


class WaveError(ValueError):
    pass


def read_wave(path):
    """Read wrdata's six columns: time and residue, time and ph2, time and VDDA."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 6:
                    raise WaveError(f"{path}:{number}: expected 6 columns, got {len(fields)}")
                try:
                    values = [float(field) for field in fields]
                except ValueError as err:
                    raise WaveError(f"{path}:{number}: {err}") from None
                if not all(math.isfinite(value) for value in values):
                    raise WaveError(f"{path}:{number}: a value is not finite")
                if not values[0] == values[2] == values[4]:
                    raise WaveError(f"{path}:{number}: the time columns differ")
                rows.append(values)
    except OSError as err:
        raise WaveError(str(err)) from None

    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, data[:, 1], data[:, 3], data[:, 5]


def rising_crossing(time, signal, level, after=0.0):
    """First time after `after` at which the signal rises through the level, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    for index in range(1, time.size):
        if time[index] < after:
            continue
        before, now = signal[index - 1], signal[index]
        if before < level <= now:
            fraction = (level - before) / (now - before)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise WaveError(f"no rising crossing of {level:.4g} after {after * 1e9:.1f} ns")


def settling(time, residue, ph2, vdda, full_scale, search_from=SEARCH_FROM, early=EARLY, final=FINAL):
    """The instants and values that the bench measures, and the error in % of full scale.

    Full scale is the nominal supply (2 Vref). VDDA's first point is not used for it, because
    under uic the supply node starts well below its value (0.79 V of 1.2 V at tt).
    """
    if not full_scale > 0:
        raise WaveError("full scale is not positive")
    start = rising_crossing(time, ph2, full_scale / 2, search_from)
    supply = float(np.interp(start, time, vdda))
    if abs(supply / full_scale - 1) > 0.05:
        raise WaveError(f"VDDA is {supply:.4g} V at ph2 rising, not near the full scale of {full_scale:.4g} V")
    if start + final > time[-1]:
        raise WaveError("the record ends before the final value")
    early_value = float(np.interp(start + early, time, residue))
    final_value = float(np.interp(start + final, time, residue))
    return {
        "ph2_rise_s": start,
        "early_s": start + early,
        "early_v": early_value,
        "final_v": final_value,
        "full_scale_v": full_scale,
        "band_v": BAND * full_scale,
        "error_pct_fs": 100 * abs(early_value - final_value) / full_scale,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's nominal VDDA in volts")
    parser.add_argument("--title", default="Stage-1 residue settling")
    args = parser.parse_args(argv)

    try:
        time, residue, ph2, vdda = read_wave(args.wave)
        marks = settling(time, residue, ph2, vdda, args.vdd)
    except WaveError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    # time from the rise of ph2, over the amplification phase
    shown = (time >= marks["ph2_rise_s"] - 5e-9) & (time <= marks["ph2_rise_s"] + FINAL + 5e-9)
    since = 1e9 * (time[shown] - marks["ph2_rise_s"])
    early_ns = 1e9 * EARLY
    band_mv = 1e3 * marks["band_v"]
    error_mv = 1e3 * (residue[shown] - marks["final_v"])
    early_error_mv = 1e3 * (marks["early_v"] - marks["final_v"])

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(6, 3.5))
    whole.plot(since, residue[shown], color="C0", label="residue")
    whole.axhline(marks["final_v"], color="0.5", linestyle="--", linewidth=0.8, label="final value")
    whole.axvline(early_ns, color="C3", linewidth=0.8, label="22 ns")
    whole.set_xlabel("time from ph2 rising (ns)")
    whole.set_ylabel("differential residue (V)")
    whole.legend(loc="best", fontsize=7)

    zoom.axhspan(-band_mv, band_mv, color="C2", alpha=0.2, label=f"+-0.1 % FS ({band_mv:.2f} mV)")
    zoom.plot(since, error_mv, color="C0")
    zoom.axhline(0, color="0.5", linestyle="--", linewidth=0.8)
    zoom.axvline(early_ns, color="C3", linewidth=0.8)
    zoom.plot([early_ns], [early_error_mv], "o", color="C3", markersize=4)
    span = max(5 * band_mv, 1.5 * abs(early_error_mv))
    zoom.set_ylim(-span, span)
    zoom.set_xlim(0, 60)
    zoom.set_xlabel("time from ph2 rising (ns)")
    zoom.set_ylabel("residue - final value (mV)")
    zoom.legend(loc="upper right", fontsize=7)

    figure.suptitle(f"{args.title}: {marks['error_pct_fs']:.3f} % FS at 22 ns", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)

    print(f"error_pct_fs = {marks['error_pct_fs']:.4f}")
    print(f"final_mv = {1e3 * marks['final_v']:.3f}")
    print(f"ph2_rise_ns = {1e9 * marks['ph2_rise_s']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
