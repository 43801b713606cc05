import argparse
import bisect
import os
import sys
from pathlib import Path

from .dac import RecordError, number, read_lines

ITEMS = {
    "trip": ("vdd", "setting", "span", "ramp", "open", "flag"),
    "detect": ("vdd", "span", "flag_low", "open", "flag", "vgnd_before", "vgnd_after"),
    "clock": ("clk_rise", "bypass_open", "clk_fall", "bypass_close"),
    "supply": ("vdd", "phi1", "window", "flagged", "te_low"),
    "code_setup": ("vdd", "low_window", "high_window"),
}


def read_record(path, bench):
    """The items of a sensor bench's record, each once: a number, or the ramp's breakpoints."""
    record = {}
    for number_of_line, line in enumerate(read_lines(path), 1):
        words = line.split()
        where = f"{path} line {number_of_line}"
        if words[0] not in ITEMS[bench] or words[0] in record:
            raise RecordError(f"{where}: can't read '{line}' as a new item")
        if words[0] == "flag" and words[1:] == ["never"]:
            raise RecordError(f"{where}: FLAG never rose")
        values = [number(word, where) for word in words[1:]]
        if words[0] == "ramp":
            record["ramp"] = breakpoints(values, where)
        elif words[0] == "span":
            record["span"] = node_span(values, where)
        elif len(values) == 1:
            record[words[0]] = values[0]
        else:
            raise RecordError(f"{where}: can't read '{line}' as one number")
    missing = [name for name in ITEMS[bench] if name not in record]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    return record


def breakpoints(values, where):
    """The ramp as (time, current) pairs, two at least, in strictly rising time."""
    points = list(zip(values[0::2], values[1::2]))
    if len(values) % 2 or len(points) < 2:
        raise RecordError(f"{where}: a ramp needs two pairs of time and current at least")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise RecordError(f"{where}: the ramp's times do not rise")
    return points


RAIL_MARGIN = 0.3  # V, how far outside the rails a node of the first stage may swing in a run


def node_span(values, where):
    """The least and greatest of the nodes' (least, greatest) pairs."""
    if len(values) < 2 or len(values) % 2:
        raise RecordError(f"{where}: a span needs pairs of least and greatest")
    pairs = list(zip(values[0::2], values[1::2]))
    if any(low > high for low, high in pairs):
        raise RecordError(f"{where}: a node's least stands above its greatest")
    return min(low for low, _ in pairs), max(high for _, high in pairs)


def within_rails(record):
    """A run whose first stage left the rails by more than RAIL_MARGIN stands at the resistor
    model's false operating point, and its figures mean nothing."""
    if record["vdd"] <= 0:
        raise RecordError(f"a supply of {record['vdd']:g} V")
    least, greatest = record["span"]
    if least < -RAIL_MARGIN or greatest > record["vdd"] + RAIL_MARGIN:
        raise RecordError(f"the first stage swung from {least:g} to {greatest:g} V, more than "
                          f"{RAIL_MARGIN:g} V outside the rails of 0 and {record['vdd']:g} V")


def in_order(record, earlier, later, same=True):
    if record[later] < record[earlier] or (not same and record[later] == record[earlier]):
        raise RecordError(f"{later} at {record[later]:g} s does not follow {earlier} at {record[earlier]:g} s")


def current_at(points, time):
    """The ramp's current at a time within its span, between the breakpoints either side."""
    times = [point[0] for point in points]
    if not times[0] <= time <= times[-1]:
        raise RecordError(f"the flag at {time:g} s lies outside the ramp, {times[0]:g} to {times[-1]:g} s")
    index = max(1, bisect.bisect_left(times, time))
    (start, low), (stop, high) = points[index - 1], points[index]
    return low + (high - low) * (time - start) / (stop - start)


def slowest_rate(points):
    """The smallest magnitude of slope among the ramp's segments, in A/s."""
    return min(abs((high - low) / (stop - start)) for (start, low), (stop, high) in zip(points, points[1:]))


# TRIP
def trip_figures(record):
    within_rails(record)
    if record["setting"] <= 0:
        raise RecordError(f"a trip setting of {record['setting']:g} A")
    in_order(record, "open", "flag")
    middle = current_at(record["ramp"], record["flag"])
    return {
        "mid_ua": middle * 1e6,
        "trip_error_pct": 100 * (middle / record["setting"] - 1),
        "slow_rate_ua_per_us": slowest_rate(record["ramp"]),  # A/s is the same number as uA/us
    }


# DETECT
CLEARED = 0.1  # of VDD, the most that FLAG may stand at between the opening and its rise


def detect_figures(record):
    """The flag time from the bypass opening, which counts only if GAP_N cleared FLAG between the
    two: a flag left high, or at the latch's balance, from before the window is no detection."""
    in_order(record, "open", "flag")
    within_rails(record)
    if record["flag_low"] > CLEARED * record["vdd"]:
        raise RecordError(f"FLAG stood at {record['flag_low']:g} V or more between the opening and its rise, "
                          f"never cleared below {CLEARED * record['vdd']:g} V")
    return {
        "flag_ns": (record["flag"] - record["open"]) * 1e9,
        "injection_mv": (record["vgnd_after"] - record["vgnd_before"]) * 1e3,
    }


# CLOCK
def clock_figures(record):
    in_order(record, "clk_rise", "clk_fall", same=False)
    in_order(record, "clk_rise", "bypass_open", same=False)
    in_order(record, "clk_fall", "bypass_close", same=False)
    return {
        "open_ns": (record["bypass_open"] - record["clk_rise"]) * 1e9,
        "close_ns": (record["bypass_close"] - record["clk_fall"]) * 1e9,
    }


# SUPPLY
SWEEPS = ("supply_coarse.txt", "supply_fine.txt")
STATES = ("phi1", "window", "flagged", "te_low")


def read_sweep(path):
    """Supply current and FLAG at each point of a sweep that wrdata wrote on one scale."""
    points = []
    for number_of_line, line in enumerate(read_lines(path), 1):
        words = line.split()
        where = f"{path} line {number_of_line}"
        if len(words) != 3:
            raise RecordError(f"{where}: can't read '{line}' as current, supply and FLAG")
        points.append(tuple(number(word, where) for word in words[1:]))
    return points


def supply_figures(record, sweeps):
    """The supply current of each state in uA. iq_ua is the largest with TE high and the
    comparator decided, either way; iq_near_trip_ua the largest over the sweeps of the array
    current in the window, which cross the balance. A point of a sweep whose FLAG lies between
    20 and 80 percent of VDD has the latch at its own balance, which the DC solution can find
    but no latch holds, so it is dropped and counted."""
    if record["vdd"] <= 0:
        raise RecordError(f"a supply of {record['vdd']:g} V")
    for state in STATES:
        if record[state] <= 0:
            raise RecordError(f"a supply current of {record[state]:g} A with {state}, which VDD must source")
    points = [point for sweep in sweeps for point in sweep]
    if any(supply <= 0 for supply, _ in points):
        raise RecordError("a sweep holds a supply current that VDD does not source")
    held = [supply for supply, flag in points if not 0.2 < flag / record["vdd"] < 0.8]
    if not held:
        raise RecordError("no point of the sweeps has FLAG at a rail")
    return {
        "iq_ua": max(record[state] for state in ("phi1", "window", "flagged")) * 1e6,
        "iq_near_trip_ua": max(held) * 1e6,
        "near_trip_dropped": len(points) - len(held),
        **{f"iq_{state}_ua": record[state] * 1e6 for state in STATES},
    }


# CODE SETUP
def flag_level(volts, supply, window):
    """FLAG as 0 or 1 against half of VDD; from 20 to 80 percent of VDD it is undecided."""
    share = volts / supply
    if not -0.1 <= share <= 1.1:
        raise RecordError(f"FLAG at {volts:g} V in the {window} window lies outside the supply of {supply:g} V")
    if 0.2 <= share <= 0.8:
        raise RecordError(f"FLAG at {volts:g} V in the {window} window is neither low nor high")
    return int(share > 0.8)


def code_setup_figures(record):
    """Each window's name is its right flag, and its value the FLAG read as the window closed."""
    if record["vdd"] <= 0:
        raise RecordError(f"a supply of {record['vdd']:g} V")
    low = flag_level(record["low_window"], record["vdd"], "low")
    high = flag_level(record["high_window"], record["vdd"], "high")
    return {
        "wrong_flags": (low != 0) + (high != 1),
        "low_window_flag_v": record["low_window"],
        "high_window_flag_v": record["high_window"],
    }


def bench_figures(bench, path):
    """The figures of a bench from its record, and for supply from its sweeps beside it."""
    record = read_record(path, bench)
    if bench == "supply":
        return supply_figures(record, [read_sweep(Path(path).parent / name) for name in SWEEPS])
    return FIGURES[bench](record)


FIGURES = {"trip": trip_figures, "detect": detect_figures, "clock": clock_figures, "supply": supply_figures,
           "code_setup": code_setup_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.figures.sensor",
                                     description="Figures of the sensor benches, from the records they write.")
    parser.add_argument("bench", choices=list(FIGURES))
    parser.add_argument("record", nargs="?", type=Path, help="default: BENCH.txt in $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    path = options.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{options.bench}.txt"
    try:
        figures = bench_figures(options.bench, path)
    except RecordError as problem:
        print(f"FAIL {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
