import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rove_sense.figures import dac as dac_figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot DNL and INL against code from linearity bench records.")
    parser.add_argument("records", nargs="+", help="LABEL=PATH of a linearity.txt that the bench wrote")
    parser.add_argument("--out", type=Path, default=Path("doc/dac_linearity.png"))
    options = parser.parse_args(argv)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for entry in options.records:
        label, _, path = entry.partition("=")
        try:
            record = dac_figures.read_linearity(path)
        except dac_figures.RecordError as problem:
            print(f"FAIL {problem}", file=sys.stderr)
            return 1
        currents = [record["codes"][code][0] for code in range(dac_figures.CODES)]
        top.step(range(1, dac_figures.CODES), dac_figures.dnl(currents), where="mid", label=label)
        bottom.plot(range(dac_figures.CODES), dac_figures.inl(currents), marker=".", markersize=3, label=label)

    for axes, name in ((top, "DNL (LSB)"), (bottom, "INL (LSB)")):
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.set_ylabel(name)
        axes.grid(True, linewidth=0.3)
    top.axhline(0.25, color="red", linewidth=0.6, linestyle="--")
    top.axhline(-0.25, color="red", linewidth=0.6, linestyle="--")
    bottom.set_xlabel("code")
    top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(options.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
