#!/usr/bin/env python3
"""Plot a converter record (codes against the best-fit line, and the code error) to a PNG.

Writes the datasheet's record figure: python3 scripts/plot_record.py RECORD OUT.png --title TEXT
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import adc_analysis  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    values, codes = adc_analysis.read_record(args.record)
    error, gain, offset = adc_analysis.code_error(values, codes)
    fit = gain * values + offset
    index = np.arange(values.size)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(index, fit, "-", color="0.6", label="best-fit gain and offset")
    top.plot(index, codes, "o", color="C0", label="code")
    top.set_ylabel("code")
    top.set_ylim(-20, 1043)
    top.legend(loc="upper left", fontsize=8)
    if args.title:
        top.set_title(args.title, fontsize=10)

    bottom.axhspan(-2, 2, color="C2", alpha=0.15, label="limit, +-2 LSB")
    bottom.plot(index, codes - fit, "o-", color="C1")
    bottom.set_ylabel("code error (LSB)")
    bottom.set_xlabel(f"conversion (largest error {error:.2f} LSB)")
    span = max(3.0, float(np.ceil(error)) + 0.5)
    bottom.set_ylim(-span, span)
    bottom.legend(loc="upper right", fontsize=8)

    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
