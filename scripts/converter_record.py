#!/usr/bin/env python3
"""Turn the converter run's waveforms into a record of 'index input_lsb code' lines.

The input is the differential source voltage at each fall of ph1e (stage 1's sampling
instant). The code of the sample taken in cycle k is read 12 ns after the clock's rising
edge of cycle k + latency.
"""

import argparse
import sys

import numpy as np

COLUMNS = ["inp", "inn", "clk", "ph1e"] + [f"o{i}" for i in range(13)]


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: expected {2 * len(COLUMNS)} columns, got {data.shape}")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}


def falling_edges(time, wave, level):
    above = wave > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--clk-rise", type=float, required=True)
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--latency", type=int, required=True)
    args = parser.parse_args(argv)

    time, wave = load(args.data)
    half = args.vdd / 2
    lsb = args.vdd / 1024
    samples = falling_edges(time, wave["ph1e"], half)

    rows = []
    for cycle in range(args.first, args.first + args.count):
        start = args.clk_rise + cycle * args.period
        inside = samples[(samples > start) & (samples < start + args.period)]
        if inside.size != 1:
            print(f"cycle {cycle}: {inside.size} falls of ph1e", file=sys.stderr)
            return 1
        instant = inside[0]
        value = np.interp(instant, time, wave["inp"]) - np.interp(instant, time, wave["inn"])

        read = args.clk_rise + (cycle + args.latency) * args.period + 12e-9
        if read > time[-1]:
            print(f"cycle {cycle}: code read at {read:.3e} s is past the run", file=sys.stderr)
            return 1
        bits = [np.interp(read, time, wave[f"o{i}"]) > half for i in range(13)]
        if not bits[12]:
            print(f"cycle {cycle}: valid is low when the code is read", file=sys.stderr)
            return 1
        code = sum(int(bit) << (9 - i) for i, bit in enumerate(bits[:10]))
        rows.append((cycle - args.first, value / lsb, code))

    with open(args.record, "w") as handle:
        handle.write("# index input_lsb code, from the transistor run\n")
        for index, value, code in rows:
            handle.write(f"{index} {value:.4f} {code}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
