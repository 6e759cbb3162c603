#!/usr/bin/env python3
"""Code error, spectrum and sine-histogram linearity of naiadc output records."""

import argparse
import math
import sys

import numpy as np

BITS = 10
CODES = 1 << BITS


class RecordError(ValueError):
    pass


def read_record(path, expected=None):
    """Read 'index input code' lines; '#' starts a comment.

    The input column is the ideal value in LSB (any offset), the code column the
    converter's output. A missing, garbled or short record raises RecordError.
    """
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.split("#", 1)[0].strip()
                if not text:
                    continue
                fields = text.split()
                if len(fields) != 3:
                    raise RecordError(f"{path}:{number}: expected 3 fields, got {len(fields)}")
                try:
                    index, value, code = int(fields[0]), float(fields[1]), float(fields[2])
                except ValueError as err:
                    raise RecordError(f"{path}:{number}: {err}") from None
                if not math.isfinite(value) or code != int(code):
                    raise RecordError(f"{path}:{number}: bad value")
                if not 0 <= code < CODES:
                    raise RecordError(f"{path}:{number}: code {int(code)} outside 0..{CODES - 1}")
                rows.append((index, value, int(code)))
    except OSError as err:
        raise RecordError(str(err)) from None

    if not rows:
        raise RecordError(f"{path}: empty record")
    indices = [row[0] for row in rows]
    if indices != list(range(indices[0], indices[0] + len(rows))):
        raise RecordError(f"{path}: indices are not consecutive")
    if expected is not None and len(rows) != expected:
        raise RecordError(f"{path}: {len(rows)} samples, expected {expected}")
    values = np.array([row[1] for row in rows])
    codes = np.array([row[2] for row in rows], dtype=float)
    return values, codes


def code_error(values, codes):
    """Largest code error in LSB after the best-fit gain and offset (least squares)."""
    values = np.asarray(values, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if values.size < 3 or values.size != codes.size:
        raise RecordError("code error needs at least three paired samples")
    design = np.column_stack([values, np.ones_like(values)])
    (gain, offset), *_ = np.linalg.lstsq(design, codes, rcond=None)
    residual = codes - (gain * values + offset)
    return float(np.max(np.abs(residual))), float(gain), float(offset)


def rms_difference(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size == 0 or first.size != second.size:
        raise RecordError("records differ in length")
    return float(np.sqrt(np.mean((first - second) ** 2)))


def spectrum(codes, harmonics=5):
    """SNDR, SFDR and ENOB of a coherently sampled tone (no window).

    The tone must fall on one bin; its harmonics are folded into the first Nyquist zone.
    """
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 16:
        raise RecordError("spectrum needs at least 16 samples")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    if signal <= 0:
        raise RecordError("no tone in the record")
    rest = power.copy()
    rest[signal_bin] = 0.0
    noise_and_distortion = rest.sum()
    if noise_and_distortion <= 0:
        noise_and_distortion = signal * 1e-30
    spur = rest.max() if rest.max() > 0 else signal * 1e-30

    distortion = 0.0
    for order in range(2, harmonics + 1):
        alias = (order * signal_bin) % count
        alias = min(alias, count - alias)
        if alias != signal_bin and 0 < alias < power.size:
            distortion += rest[alias]

    sndr = 10 * math.log10(signal / noise_and_distortion)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "thd_db": 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
        "enob": (sndr - 1.76) / 6.02,
        "signal_bin": signal_bin,
    }


def sine_histogram(codes, bits=BITS):
    """DNL and INL in LSB from a sine histogram (arcsine density).

    End codes are dropped, as they collect the clipped part of the tone.
    """
    codes = np.asarray(codes, dtype=int)
    levels = 1 << bits
    if codes.size < 4 * levels:
        raise RecordError(f"histogram needs at least {4 * levels} samples, got {codes.size}")
    counts = np.bincount(codes, minlength=levels).astype(float)
    if counts[0] == 0 or counts[-1] == 0:
        raise RecordError("the tone does not reach both end codes")

    # transition levels from the cumulative histogram of a sine
    cumulative = np.cumsum(counts) / counts.sum()
    transitions = -np.cos(math.pi * cumulative[:-1])
    inner = np.diff(transitions)
    average = inner.mean()
    dnl = inner / average - 1.0
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    missing = int(np.count_nonzero(counts[1:-1] == 0))
    return {
        "dnl_max_lsb": float(dnl.max()),
        "dnl_min_lsb": float(dnl.min()),
        "inl_max_lsb": float(np.abs(inl).max()),
        "missing_codes": missing,
        "dnl": dnl,
        "inl": inl,
    }


def sine_fit(values, cycles=1):
    """Amplitude, phase (degrees) and offset of values[k] = A sin(2 pi cycles k / N + phase) + offset,
    with the largest residual, all in the unit of the values."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 4:
        raise RecordError("a sine fit needs at least 4 samples")
    angle = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(count)])
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = float(np.abs(basis @ [in_phase, quadrature, offset] - values).max())
    amplitude = math.hypot(in_phase, quadrature)
    phase = math.degrees(math.atan2(quadrature, in_phase))
    return amplitude, phase, float(offset), residual


def agreement(values, codes, other_values, other_codes, tolerance=0.05):
    """rms code difference in LSB of two records of the same inputs (within tolerance LSB)."""
    if len(values) != len(other_values):
        raise RecordError(f"records of {len(values)} and {len(other_values)} samples")
    mismatch = np.abs(np.asarray(values) - np.asarray(other_values)).max()
    if mismatch > tolerance:
        raise RecordError(f"inputs differ by up to {mismatch:.4f} LSB")
    difference = np.asarray(codes, dtype=float) - np.asarray(other_codes, dtype=float)
    return float(np.sqrt(np.mean(difference ** 2)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measure", choices=["error", "spectrum", "histogram", "fit", "agreement"])
    parser.add_argument("record")
    parser.add_argument("--samples", type=int, help="exact number of samples expected")
    parser.add_argument("--cycles", type=int, default=1, help="sine periods in the record (fit)")
    parser.add_argument("--other", help="the record to compare with (agreement)")
    args = parser.parse_args(argv)

    try:
        values, codes = read_record(args.record, args.samples)
        if args.measure == "fit":
            amplitude, phase, offset, residual = sine_fit(values, args.cycles)
            print(f"amplitude_lsb = {amplitude:.6f}")
            print(f"phase_deg = {phase:.6f}")
            print(f"offset_lsb = {offset:.6f}")
            print(f"fit_residual_lsb = {residual:.6f}")
        elif args.measure == "agreement":
            if args.other is None:
                raise RecordError("agreement needs --other RECORD")
            other_values, other_codes = read_record(args.other, args.samples)
            print(f"agreement_lsb_rms = {agreement(values, codes, other_values, other_codes):.4f}")
        elif args.measure == "error":
            error, gain, offset = code_error(values, codes)
            print(f"code_error_lsb = {error:.4f}")
            print(f"fit_gain = {gain:.6f}")
            print(f"fit_offset_lsb = {offset:.4f}")
        elif args.measure == "spectrum":
            result = spectrum(codes)
            for key in ("sndr_db", "sfdr_db", "thd_db", "enob"):
                print(f"{key} = {result[key]:.3f}")
        else:
            result = sine_histogram(codes)
            for key in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "missing_codes"):
                print(f"{key} = {result[key]:.4f}" if key != "missing_codes" else f"{key} = {result[key]}")
    except RecordError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
