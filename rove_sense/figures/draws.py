import argparse
import csv
import io
import re
import statistics
import sys
import tomllib
from pathlib import Path

from .dac import RecordError, number, read_lines

COLUMNS = ("row", "where", "value", "unit", "netlist")
SAMPLE = re.compile(r"(.+) sample (\d+)")


# ROWS OF THE CONFIGURATION
def row_bounds(config, name):
    """(min, max) of the row NAME in a configuration and the files it includes, None where it has no bound."""
    files = [Path(config)]
    for path in files:
        try:
            settings = tomllib.loads(path.read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
            raise RecordError(f"can't read {path}: {problem}") from None
        include = settings.get("include", [])
        files.extend(Path(entry) for entry in ([include] if isinstance(include, str) else include))
        for row in settings.get("spec", []):
            if row.get("name") == name:
                return row.get("min"), row.get("max")
    raise RecordError(f"no row {name} in {config} or what it includes")


# VALUES OF A DRAW
def draw_values(run, name):
    """{where: {sample: value}} of the row NAME in the values that signoff sim wrote under RUN."""
    path = Path(run) / "spec" / "values.csv"
    lines = read_lines(path)
    reader = csv.reader(io.StringIO("\n".join(lines)))
    if tuple(next(reader)) != COLUMNS:
        raise RecordError(f"{path}: the header is not {','.join(COLUMNS)}")
    found = {}
    for number_of_line, fields in enumerate(reader, 2):
        where = f"{path} line {number_of_line}"
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{where}: can't read '{','.join(fields)}' as a value")
        if fields[0] != name:
            continue
        match = SAMPLE.fullmatch(fields[1])
        if not match:
            continue
        samples = found.setdefault(match[1], {})
        sample = int(match[2])
        if sample in samples:
            raise RecordError(f"{where}: {match[1]} sample {sample} appears twice")
        samples[sample] = number(fields[2], where)
    if not found:
        raise RecordError(f"{path} holds no sample of row {name}")
    return found


def summary(values, samples, bounds):
    """The figures of one draw over SAMPLES: count, least and greatest with their samples, mean, sigma,
    the count outside BOUNDS and the samples that gave no value."""
    low, high = bounds
    given = {sample: values[sample] for sample in samples if sample in values}
    absent = [sample for sample in samples if sample not in values]
    if len(given) < 2:
        raise RecordError(f"{len(given)} of {len(samples)} samples gave a value, too few for a sigma")
    least = min(given, key=lambda sample: (given[sample], sample))
    greatest = max(given, key=lambda sample: (given[sample], -sample))
    outside = [sample for sample, value in given.items()
               if (low is not None and value < low) or (high is not None and value > high)]
    return {"count": len(given), "least": (given[least], least), "greatest": (given[greatest], greatest),
            "mean": statistics.fmean(given.values()), "sigma": statistics.stdev(given.values()),
            "outside": sorted(outside), "absent": absent}


def bounds_words(bounds):
    low, high = bounds
    return " and ".join(words for words in (low is not None and f"at least {low:g}", high is not None and f"at most {high:g}")
                        if words)


def lines_for(name, draws, first, last, bounds):
    lines = []
    for where, values in draws.items():
        found = summary(values, range(first, last + 1), bounds)
        (least, least_sample), (greatest, greatest_sample) = found["least"], found["greatest"]
        outside = found["outside"] + found["absent"]
        lines.append(f"{name} at {where}, samples {first} to {last}: {found['count']} values, least {least:.4g} "
                     f"(sample {least_sample}), greatest {greatest:.4g} (sample {greatest_sample}), mean "
                     f"{found['mean']:.4g}, sigma {found['sigma']:.3g}; {len(outside)} outside the row's "
                     f"{bounds_words(bounds)}"
                     + (f" (samples {', '.join(map(str, found['outside']))})" if found["outside"] else "")
                     + (f", of them {len(found['absent'])} with no value (samples "
                        f"{', '.join(map(str, found['absent']))})" if found["absent"] else ""))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.figures.draws",
                                     description="Figures of a draw of mismatch samples that signoff sim ran.")
    parser.add_argument("run", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("row", help="the row whose values are read, and whose bounds count a sample outside")
    parser.add_argument("--config", type=Path, default=Path("signoff/sensor.toml"))
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--last", type=int, default=300)
    options = parser.parse_args(argv)
    try:
        if not 1 <= options.first < options.last:
            raise RecordError(f"samples {options.first} to {options.last}")
        bounds = row_bounds(options.config, options.row)
        if bounds == (None, None):
            raise RecordError(f"row {options.row} has no bound")
        lines = lines_for(options.row, draw_values(options.run, options.row), options.first, options.last, bounds)
    except RecordError as problem:
        print(f"FAIL {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
