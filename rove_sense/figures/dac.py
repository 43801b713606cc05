import argparse
import math
import os
import sys
from pathlib import Path

from ..blocks.dac import CODES, REFERENCE_UNITS, SOURCES, sources_on

RAIL_FRACTION = 0.1      # a select line within 10 % of its rail
MIN_STEP_LSB = 0.5       # each code must add at least half a nominal LSB
MARGIN_CODES = (32, 63)  # codes at which the bench reads the saturation of U1's cascode and units
STACK = ("cascode", "unit")  # the devices of a source that the bench reads there


class RecordError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{what} is {text}")
    return value


def code_number(text, what):
    try:
        code = int(text)
    except ValueError:
        raise RecordError(f"{what}: '{text}' is not a code") from None
    if not 0 <= code < CODES:
        raise RecordError(f"{what}: no DAC code {code}")
    return code


def read_linearity(path):
    """The record that the linearity bench writes: IREF, the output current and voltage of every code
    through the decoder, the Vsd and vdsat of U1's cascode and of its units at codes 32 and 63, the
    output with every source on the dump, and each source alone."""
    record = {"iref": None, "codes": {}, "cascode": {}, "unit": {}, "off": None, "sources": {}}
    for number_of_line, line in enumerate(read_lines(path), 1):
        words = line.split()
        where = f"{path} line {number_of_line}"
        if words[0] == "iref" and len(words) == 2 and record["iref"] is None:
            record["iref"] = number(words[1], where)
        elif words[0] == "code" and len(words) == 4:
            code = code_number(words[1], where)
            if code in record["codes"]:
                raise RecordError(f"{where}: code {code} appears twice")
            record["codes"][code] = (number(words[2], where), number(words[3], where))
        elif words[0] in STACK and len(words) == 4:
            code = code_number(words[1], where)
            if code in record[words[0]]:
                raise RecordError(f"{where}: the {words[0]} at code {code} appears twice")
            record[words[0]][code] = tuple(number(word, where) for word in words[2:])
            if record[words[0]][code][1] <= 0:
                raise RecordError(f"{where}: a vdsat of {words[3]} V")
        elif words[0] == "off" and len(words) == 2 and record["off"] is None:
            record["off"] = number(words[1], where)
        elif words[0] == "source" and len(words) == 3:
            name = words[1].upper()
            if name not in SOURCES or name in record["sources"]:
                raise RecordError(f"{where}: unknown or repeated source {words[1]}")
            record["sources"][name] = number(words[2], where)
        else:
            raise RecordError(f"{where}: can't read '{line}'")
    missing = [str(code) for code in range(CODES) if code not in record["codes"]]
    missing += [f"{part} {code}" for part in STACK for code in MARGIN_CODES if code not in record[part]]
    missing += [name for name in SOURCES if name not in record["sources"]]
    missing += [name for name in ("iref", "off") if record[name] is None]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    if record["iref"] <= 0:
        raise RecordError(f"{path}: IREF of {record['iref']} A")
    return record


def read_lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise RecordError(f"can't read {path}: {problem}") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    return lines


def dnl(currents):
    """DNL of codes 1 to the last, in LSB of the end-point line."""
    lsb = end_point_lsb(currents)
    return [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, len(currents))]


def inl(currents):
    """INL of every code against the end-point line, in LSB."""
    lsb = end_point_lsb(currents)
    return [(currents[code] - currents[0]) / lsb - code for code in range(len(currents))]


def end_point_lsb(currents):
    if len(currents) < 2:
        raise RecordError("a transfer curve needs two codes at least")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise RecordError(f"the output does not rise from the first code to the last ({lsb:g} A a code)")
    return lsb


def rebuilt(sources, off):
    """The output of every code, summed from each source's current alone, by the decoder's truth table."""
    return [off + sum(sources[name] - off for name in sources_on(code)) for code in range(CODES)]


def largest(values):
    """The value of largest magnitude, with its sign, and its index."""
    if not values:
        raise RecordError("no values")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return values[index], index


def gap(first, second):
    if len(first) != len(second):
        raise RecordError("the two DNL lists differ in length")
    return largest([a - b for a, b in zip(first, second)])


def smallest_margin(readings, part):
    """The smallest saturation margin, Vsd less vdsat, over the codes read, and its code."""
    if not readings:
        raise RecordError(f"no reading of the {part}")
    margins = {code: vsd - vdsat for code, (vsd, vdsat) in readings.items()}
    code = min(margins, key=margins.get)
    return margins[code], code


def linearity_figures(record):
    sweep = [record["codes"][code][0] for code in range(CODES)]
    units = rebuilt(record["sources"], record["off"])
    dnl_sweep, dnl_units = dnl(sweep), dnl(units)
    worst_dnl, dnl_index = largest(dnl_sweep)
    worst_inl, inl_code = largest(inl(sweep))
    worst_units, units_index = largest(dnl_units)
    worst_gap, gap_index = gap(dnl_sweep, dnl_units)
    unit = record["iref"] / REFERENCE_UNITS
    cascode, cascode_code = smallest_margin(record["cascode"], "cascode")
    unit_margin, unit_code = smallest_margin(record["unit"], "unit")
    return {
        "dnl_lsb": abs(worst_dnl), "dnl_code": dnl_index + 1,
        "inl_lsb": abs(worst_inl), "inl_code": inl_code,
        "dnl_units_lsb": abs(worst_units), "dnl_units_code": units_index + 1,
        "dnl_gap_lsb": abs(worst_gap), "dnl_gap_code": gap_index + 1,
        "gain_error_pct": 100 * (sweep[32] / (32 * unit) - 1),
        "full_scale_ua": sweep[-1] * 1e6,
        "top_level_mv": record["codes"][CODES - 1][1] * 1e3,
        "cascode_margin_mv": cascode * 1e3, "cascode_margin_code": cascode_code,
        "unit_margin_mv": unit_margin * 1e3, "unit_margin_code": unit_code,
        **{f"source_{name.lower()}_lsb": current / unit for name, current in record["sources"].items()},
    }


def read_decode(path):
    """The record that the decode bench writes: the supply, then for every code the output current
    and the pair of select lines of every source."""
    record = {"vdd": None, "codes": {}}
    names = list(SOURCES)
    for number_of_line, line in enumerate(read_lines(path), 1):
        words = line.split()
        where = f"{path} line {number_of_line}"
        if words[0] == "vdd" and len(words) == 2 and record["vdd"] is None:
            record["vdd"] = number(words[1], where)
        elif words[0] == "code" and len(words) == 3 + 2 * len(names):
            code = code_number(words[1], where)
            if code in record["codes"]:
                raise RecordError(f"{where}: code {code} appears twice")
            values = [number(word, where) for word in words[2:]]
            lines = {name: (values[1 + 2 * index], values[2 + 2 * index]) for index, name in enumerate(names)}
            record["codes"][code] = (values[0], lines)
        else:
            raise RecordError(f"{where}: can't read '{line}'")
    supply([str(code) for code in range(CODES) if code not in record["codes"]], record, path)
    return record


def supply(missing, record, path):
    """Refuse a record that lacks any of missing or its supply, or whose supply is not positive."""
    if record["vdd"] is None:
        missing.append("vdd")
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    if record["vdd"] <= 0:
        raise RecordError(f"{path}: a supply of {record['vdd']} V")


def decode_errors(record, unit):
    """Select lines away from the rail that the truth table asks for, and codes whose output does not
    rise by half an LSB at least over the code below."""
    vdd = record["vdd"]
    band = RAIL_FRACTION * vdd
    wrong = []
    for code in range(CODES):
        current, lines = record["codes"][code]
        on = set(sources_on(code))
        for name, (select, complement) in lines.items():
            high, low = (select, complement) if name in on else (complement, select)
            if high < vdd - band or low > band:
                wrong.append(f"code {code} source {name}")
        if code and current - record["codes"][code - 1][0] < MIN_STEP_LSB * unit:
            wrong.append(f"code {code} output")
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.figures.dac",
                                     description="Figures of the DAC benches, from the records they write.")
    parser.add_argument("bench", choices=["linearity", "decode"])
    parser.add_argument("record", nargs="?", type=Path, help="default: BENCH.txt in $SIGNOFF_DIR")
    parser.add_argument("--iref", type=float, default=2e-6, help="IREF of the decode bench, in A")
    options = parser.parse_args(argv)
    path = options.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{options.bench}.txt"
    try:
        if options.bench == "linearity":
            figures = linearity_figures(read_linearity(path))
        else:
            wrong = decode_errors(read_decode(path), options.iref / REFERENCE_UNITS)
            for item in wrong:
                print(f"wrong: {item}")
            figures = {"decode_errors": len(wrong)}
    except RecordError as problem:
        print(f"FAIL {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
