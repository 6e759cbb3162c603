#!/usr/bin/env python3
"""Plot the model bench's tone spectrum and its sine-histogram DNL and INL to two PNGs."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import adc_analysis  # noqa: E402

RATE = 20e6


def dbfs_spectrum(codes, rate=RATE, bits=adc_analysis.BITS):
    """Frequency and level of every bin but DC, in dB against a full-scale sine (no window)."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 16:
        raise adc_analysis.RecordError("spectrum needs at least 16 samples")
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean()))[1:] / count
    if count % 2 == 0:
        amplitude[-1] /= 2
    full_scale = 2 ** (bits - 1)
    level = 20 * np.log10(np.maximum(amplitude / full_scale, 1e-12))
    frequency = np.arange(1, amplitude.size + 1) * rate / count
    return frequency, level


def plot_spectrum(codes, output, label, rate=RATE):
    result = adc_analysis.spectrum(codes)
    frequency, level = dbfs_spectrum(codes, rate)

    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(frequency / 1e6, level, color="C0", linewidth=0.5)
    axes.set_xlim(0, rate / 2e6)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    tone = frequency[result["signal_bin"] - 1] / 1e6
    axes.set_title(f"{label}: {tone:.2f} MHz, SNDR {result['sndr_db']:.2f} dB, "
                   f"SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    return result


def plot_linearity(codes, output, label):
    result = adc_analysis.sine_histogram(codes)
    code = np.arange(1, result["dnl"].size + 1)

    figure, (dnl, inl) = plt.subplots(2, 1, figsize=(6, 3.5), sharex=True)
    dnl.plot(code, result["dnl"], color="C0", linewidth=0.6)
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_title(f"{label}: DNL {result['dnl_min_lsb']:+.3f} to {result['dnl_max_lsb']:+.3f} LSB, "
                  f"INL {result['inl_max_lsb']:.3f} LSB", fontsize=9)
    inl.plot(code, result["inl"], color="C1", linewidth=0.6)
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    inl.set_xlim(0, adc_analysis.CODES)
    for axes in (dnl, inl):
        axes.axhline(0, color="0.5", linewidth=0.5)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tone", help="the bench's tone record (tone.txt)")
    parser.add_argument("histogram", help="the bench's histogram record (histogram.txt)")
    parser.add_argument("spectrum_png")
    parser.add_argument("linearity_png")
    parser.add_argument("--label", default="Model")
    parser.add_argument("--rate", type=float, default=RATE, help="sampling rate in Hz")
    args = parser.parse_args(argv)

    try:
        _, tone = adc_analysis.read_record(args.tone)
        _, histogram = adc_analysis.read_record(args.histogram)
        spectrum = plot_spectrum(tone, args.spectrum_png, args.label, args.rate)
        linearity = plot_linearity(histogram, args.linearity_png, args.label)
    except adc_analysis.RecordError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    print(f"sndr_db = {spectrum['sndr_db']:.3f}")
    print(f"sfdr_db = {spectrum['sfdr_db']:.3f}")
    print(f"dnl_max_lsb = {linearity['dnl_max_lsb']:.4f}")
    print(f"dnl_min_lsb = {linearity['dnl_min_lsb']:.4f}")
    print(f"inl_max_lsb = {linearity['inl_max_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
