import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rove_sense.figures import flag_cap
from rove_sense.figures.dac import RecordError

CENTRE = 32


def flags(points):
    """Capacitances and flag times of a series, a flag that never rose left out."""
    kept = [(pf, flag) for pf, flag in points if flag != flag_cap.NEVER]
    return [pf for pf, _ in kept], [flag for _, flag in kept]


def marks(axes):
    axes.axhline(flag_cap.LIMIT_NS, color="red", linewidth=0.6, linestyle="--")
    axes.axvline(flag_cap.ARRAY_PF, color="grey", linewidth=0.6, linestyle=":")
    axes.axvline(flag_cap.BENCH_PF, color="grey", linewidth=0.6, linestyle="-.")
    axes.grid(True, linewidth=0.3)
    axes.set_ylabel("flag time (ns)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the sensor's flag time against the capacitance on VGND.")
    parser.add_argument("table", nargs="?", type=Path, default=Path("doc/sensor_flag_cap.csv"))
    parser.add_argument("--out", type=Path, default=Path("doc/sensor_flag_cap.png"))
    options = parser.parse_args(argv)
    try:
        series = flag_cap.read_table(options.table)
    except RecordError as problem:
        print(f"FAIL {problem}", file=sys.stderr)
        return 1
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 7))

    # CODE 32 AT EVERY CORNER, WITH THE SAMPLES' SPREAD
    for index, corner in enumerate(flag_cap.CORNERS):
        if (corner, CENTRE, flag_cap.NOMINAL) in series:
            top.plot(*flags(series[corner, CENTRE, flag_cap.NOMINAL]), marker=".", markersize=3, linewidth=0.8,
                     color=f"C{index}", label=corner)
        samples = [points for (where, code, sample), points in series.items()
                   if where == corner and code == CENTRE and sample != flag_cap.NOMINAL]
        if samples:
            swept = [pf for pf, _ in samples[0]]
            spread = [[points[place][1] for points in samples] for place in range(len(swept))]
            never = any(flag_cap.NEVER in column for column in spread)
            least = [min(flag for flag in column if flag != flag_cap.NEVER) for column in spread]
            greatest = [max(flag for flag in column if flag != flag_cap.NEVER) for column in spread]
            top.fill_between(swept, least, greatest, color=f"C{index}", alpha=0.2, linewidth=0,
                             label=f"{corner}, {len(samples)} samples" + (" (some never flagged)" if never else ""))
    top.set_title(f"code {CENTRE}, twice the setting; dotted: the 8x8 array's estimate, dash-dot: the bench's "
                  f"{flag_cap.BENCH_PF:g} pF", fontsize=7)
    top.legend(fontsize=7)
    marks(top)

    # LARGEST CAPACITANCE AGAINST CODE
    for index, corner in enumerate(flag_cap.CORNERS):
        codes = sorted(code for where, code, sample in series if where == corner and sample == flag_cap.NOMINAL)
        found = [flag_cap.largest(series[corner, code, flag_cap.NOMINAL]) for code in codes]
        bottom.plot(codes, [largest.pf for largest in found], marker="o", markersize=3, linewidth=0.8,
                    color=f"C{index}", label=corner)
        for code, largest in zip(codes, found):
            if largest.kind != "between":
                bottom.annotate(largest.kind, (code, largest.pf), fontsize=6)
    bottom.axhline(flag_cap.ARRAY_PF, color="grey", linewidth=0.6, linestyle=":")
    bottom.axhline(flag_cap.BENCH_PF, color="grey", linewidth=0.6, linestyle="-.")
    bottom.set_title(f"largest capacitance for {flag_cap.LIMIT_NS} ns at twice each setting; dotted: the 8x8 "
                     f"array's estimate, dash-dot: the bench's {flag_cap.BENCH_PF:g} pF", fontsize=7)
    bottom.set_xlabel("code")
    bottom.set_ylabel("capacitance on VGND (pF)")
    bottom.set_ylim(bottom=0)
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=7)
    top.set_xlabel("capacitance on VGND beside the sensor's own (pF)")
    figure.tight_layout()
    figure.savefig(options.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
