import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rove_sense.figures import trip_sweep
from rove_sense.figures.dac import RecordError

ERROR_SPAN = (-45, 20)  # percent; a bar past either end is cut there and marked by a triangle
SIDE_STEP = 0.5  # codes between the corners' bars at one code


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the sensor's trip current against code at the four corners.")
    parser.add_argument("table", nargs="?", type=Path, default=Path("doc/sensor_trip_sweep.csv"))
    parser.add_argument("--mismatch", type=Path, default=Path("doc/sensor_trip_sweep_mc.csv"))
    parser.add_argument("--out", type=Path, default=Path("doc/sensor_trip_sweep.png"))
    options = parser.parse_args(argv)
    try:
        sweep = trip_sweep.read_sweep(options.table)
        spreads = trip_sweep.read_mismatch(options.mismatch)
    except RecordError as problem:
        print(f"FAIL {problem}", file=sys.stderr)
        return 1

    # The corners lie within a percent of each other, so the error is drawn below as well.
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 7), sharex=True, height_ratios=(1, 1))
    codes = list(trip_sweep.SWEPT)
    settings = [code * trip_sweep.UA_PER_CODE for code in codes]
    band = trip_sweep.TOLERANCE_PCT / 100
    top.fill_between(codes, [setting * (1 - band) for setting in settings], [setting * (1 + band) for setting in settings],
                     color="grey", alpha=0.2, linewidth=0, label=f"setting +/- {trip_sweep.TOLERANCE_PCT} %")
    top.plot(codes, settings, color="grey", linewidth=0.6)
    for index, corner in enumerate(trip_sweep.CORNERS):
        color = f"C{index}"
        top.plot(codes, [sweep[corner][code][1] for code in codes], marker=".", markersize=3, linewidth=0.8,
                 color=color, label=corner)
        bottom.plot(codes, [sweep[corner][code][2] for code in codes], marker=".", markersize=3, linewidth=0.8, color=color)

        # SPREAD OVER MISMATCH
        # Each corner's bar stands to one side of its code, so the four can be told apart.
        for code in trip_sweep.MISMATCH_CODES:
            row = spreads[corner][code]
            place = code + (index - 1.5) * SIDE_STEP
            bottom.plot([place, place], [max(row.least, ERROR_SPAN[0]), min(row.greatest, ERROR_SPAN[1])],
                        color=color, linewidth=2, alpha=0.45, solid_capstyle="butt")
            if row.least < ERROR_SPAN[0]:
                bottom.plot(place, ERROR_SPAN[0], marker="v", markersize=4, color=color, clip_on=False)
            if row.greatest > ERROR_SPAN[1] or row.never_flagged:
                bottom.plot(place, ERROR_SPAN[1], marker="^", markersize=4, color=color, clip_on=False)

    for bar in (trip_sweep.TOLERANCE_PCT, -trip_sweep.TOLERANCE_PCT):
        bottom.axhline(bar, color="red", linewidth=0.6, linestyle="--")
    bottom.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("trip current (uA)")
    top.set_ylim(bottom=0)
    top.legend(fontsize=8)
    bottom.set_ylabel("trip error (%)")
    bottom.set_ylim(*ERROR_SPAN)
    bottom.set_title(f"bars: least to greatest of {len(trip_sweep.SAMPLES)} mismatch samples; "
                     "triangles: past the axis or FLAG never rose", fontsize=7)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, codes[-1] + 1)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
