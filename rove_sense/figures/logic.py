import argparse
import bisect
import itertools
import os
import sys
from pathlib import Path

from ..blocks.dac import CODES, SOURCES, sources_on
from ..generators.gate_names import parse_gate_name
from .dac import RAIL_FRACTION, RecordError, code_number, number, read_lines, supply

GATES = ["logic_inv_1", "logic_inv_2", "logic_inv_4", "logic_nand2_1", "logic_nand2_2", "logic_nor2_1",
         "logic_nor2_2", "logic_inv_4_driver"]
FUNCTIONS = {
    "inv": (1, lambda a: not a),
    "nand2": (2, lambda a, b: not (a and b)),
    "nor2": (2, lambda a, b: not (a or b)),
}


def gate_function(name):
    """The function of a gate from its cell name, as a key of FUNCTIONS."""
    parsed = parse_gate_name(name)
    if not parsed:
        raise RecordError(f"'{name}' names no logic gate")
    return parsed[0]


def states(name):
    """Every input state of a gate, A first."""
    inputs, _ = FUNCTIONS[gate_function(name)]
    return list(itertools.product((0, 1), repeat=inputs))


def expected(name, state):
    """True where the gate's output should sit at VDD."""
    _, function = FUNCTIONS[gate_function(name)]
    return function(*state)


def spelled(state):
    return "".join(map(str, state))


def wrong_level(value, high, vdd):
    band = RAIL_FRACTION * vdd
    return value < vdd - band if high else value > band


def bit(text, where):
    if text not in ("0", "1"):
        raise RecordError(f"{where}: '{text}' is not an input level")
    return int(text)


def read_shared(record, words, where):
    """Take the supply, the settling time or the names of the wave file's columns into the record."""
    if words[0] == "vdd" and len(words) == 2 and record["vdd"] is None:
        record["vdd"] = number(words[1], where)
    elif words[0] == "settle" and len(words) == 2 and record["settle"] is None:
        record["settle"] = number(words[1], where)
        if record["settle"] <= 0:
            raise RecordError(f"{where}: a settling time of {words[1]} s")
    elif words[0] == "wave" and len(words) > 1 and record["wave"] is None:
        if len(set(words[1:])) != len(words) - 1:
            raise RecordError(f"{where}: a wave column is named twice")
        record["wave"] = words[1:]
    else:
        raise RecordError(f"{where}: can't read '{' '.join(words)}'")


def missing_timing(record, missing):
    for name in ("settle", "wave"):
        if record[name] is None:
            missing.append(name)


def read_wave(path, names):
    """Times and the columns of a file that ngspice's wrdata writes, a time column before each vector."""
    times, columns = [], {name: [] for name in names}
    for number_of_line, line in enumerate(read_lines(path), 1):
        where = f"{path} line {number_of_line}"
        values = [number(word, where) for word in line.split()]
        if len(values) != 2 * len(names) or len(set(values[0::2])) != 1:
            raise RecordError(f"{where}: not a time and a value for each of {len(names)} waves")
        if times and values[0] <= times[-1]:
            raise RecordError(f"{where}: time does not rise")
        times.append(values[0])
        for name, value in zip(names, values[1::2]):
            columns[name].append(value)
    return times, columns


def settling(times, values, start, stop, high, vdd):
    """Time from start until a wave stays within the band of its rail, over one window."""
    first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, stop)
    if last - first < 2:
        raise RecordError(f"the waves hold no window from {start:g} to {stop:g} s")
    late = [times[index] for index in range(first, last) if wrong_level(values[index], high, vdd)]
    return max(late) - start if late else 0.0


def read_gates(path):
    """The record that the gates bench writes: the supply, then each gate's output and leakage current
    at every input state."""
    record = {"vdd": None, "output": {}, "leakage": {}, "settle": None, "wave": None, "windows": {}}
    for number_of_line, line in enumerate(read_lines(path), 1):
        words = line.split()
        where = f"{path} line {number_of_line}"
        if words[0] in ("vdd", "settle", "wave"):
            read_shared(record, words, where)
        elif words[0] == "window":
            state = tuple(bit(word, where) for word in words[1:-1])
            if len(state) != 2 or state in record["windows"]:
                raise RecordError(f"{where}: can't read '{line}' as the window of a new input state")
            record["windows"][state] = number(words[-1], where)
        elif words[0] in ("output", "leakage") and len(words) > 2:
            try:
                inputs, _ = FUNCTIONS[gate_function(words[1])]
            except RecordError as problem:
                raise RecordError(f"{where}: {problem}") from None
            if len(words) != 3 + inputs:
                raise RecordError(f"{where}: can't read '{line}'")
            key = (words[1], tuple(bit(word, where) for word in words[2:-1]))
            if key in record[words[0]]:
                raise RecordError(f"{where}: {words[0]} of {key[0]} at {spelled(key[1])} appears twice")
            record[words[0]][key] = number(words[-1], where)
        else:
            raise RecordError(f"{where}: can't read '{line}'")
    gates = list(dict.fromkeys(GATES + [name for kind in ("output", "leakage") for name, _ in record[kind]]))
    missing = [f"{kind} of {name} at {spelled(state)}"
               for kind in ("output", "leakage") for name in gates for state in states(name)
               if (name, state) not in record[kind]]
    missing += [f"the window of {spelled(state)}" for state in itertools.product((0, 1), repeat=2)
                if state not in record["windows"]]
    missing_timing(record, missing)
    supply(missing, record, path)
    record["gates"] = gates
    return record


def gate_errors(record):
    """Outputs away from the rail that the gate's function asks for."""
    return [f"{name} at {spelled(state)} gives {value:.4g} V"
            for (name, state), value in record["output"].items()
            if wrong_level(value, expected(name, state), record["vdd"])]


def gate_figures(record):
    worst = {name: max(record["leakage"][name, state] for state in states(name)) for name in record["gates"]}
    return {
        "wrong_outputs": len(gate_errors(record)),
        **{f"leak_{name}_na": current * 1e9 for name, current in worst.items()},
        "leak_worst_na": max(worst.values()) * 1e9,
    }


def gate_settling(record, wave_path):
    """The slowest output of all windows, as (seconds, gate, state)."""
    times, columns = read_wave(wave_path, record["wave"])
    unknown = set(record["wave"]) - set(record["gates"])
    if unknown or set(record["gates"]) - set(record["wave"]):
        raise RecordError(f"{wave_path}: the waves are not those of the gates")
    slowest = []
    for state, start in record["windows"].items():
        for name in record["gates"]:
            inputs, _ = FUNCTIONS[gate_function(name)]
            high = expected(name, state[:inputs])
            late = settling(times, columns[name], start, start + record["settle"], high, record["vdd"])
            slowest.append((late, name, state))
    return max(slowest, key=lambda item: item[0])


def read_decoder(path):
    """The record that the decoder bench writes: the supply, the select line pairs sampled at every code
    and the leakage current at every code."""
    record = {"vdd": None, "codes": {}, "leakage": {}, "settle": None, "wave": None, "windows": {}}
    names = list(SOURCES)
    for number_of_line, line in enumerate(read_lines(path), 1):
        words = line.split()
        where = f"{path} line {number_of_line}"
        if words[0] in ("vdd", "settle", "wave"):
            read_shared(record, words, where)
        elif words[0] == "window":
            code = code_number(words[1], where) if len(words) == 3 else None
            if code is None or code in record["windows"]:
                raise RecordError(f"{where}: can't read '{line}' as the window of a new code")
            record["windows"][code] = number(words[2], where)
        elif words[0] == "code" and len(words) == 2 + 2 * len(names):
            code = code_number(words[1], where)
            if code in record["codes"]:
                raise RecordError(f"{where}: code {code} appears twice")
            values = [number(word, where) for word in words[2:]]
            record["codes"][code] = dict(zip(names, zip(values[0::2], values[1::2])))
        elif words[0] == "leakage" and len(words) == 3:
            code = code_number(words[1], where)
            if code in record["leakage"]:
                raise RecordError(f"{where}: the leakage of code {code} appears twice")
            record["leakage"][code] = number(words[2], where)
        else:
            raise RecordError(f"{where}: can't read '{line}'")
    missing = [f"code {code}" for code in range(CODES) if code not in record["codes"]]
    missing += [f"the leakage of code {code}" for code in range(CODES) if code not in record["leakage"]]
    missing += [f"the window of code {code}" for code in range(CODES) if code not in record["windows"]]
    missing_timing(record, missing)
    supply(missing, record, path)
    return record


def decoder_errors(record):
    """Select lines away from the rail that the truth table asks for, each line counted alone."""
    wrong = []
    for code in range(CODES):
        on = set(sources_on(code))
        for name, (select, complement) in record["codes"][code].items():
            for line, value, high in ((f"SEL_{name}", select, name in on),
                                      (f"SELB_{name}", complement, name not in on)):
                if wrong_level(value, high, record["vdd"]):
                    wrong.append(f"code {code} {line} at {value:.4g} V")
    return wrong


def decoder_figures(record):
    code = max(range(CODES), key=lambda candidate: record["leakage"][candidate])
    return {
        "wrong_outputs": len(decoder_errors(record)),
        "leakage_na": record["leakage"][code] * 1e9,
        "leakage_code": code,
    }


def decoder_settling(record, wave_path):
    """The slowest select line of all windows, as (seconds, line, code)."""
    lines = [f"{kind}_{name}" for name in SOURCES for kind in ("SEL", "SELB")]
    if sorted(record["wave"]) != sorted(lines):
        raise RecordError(f"{wave_path}: the waves are not the 20 select lines")
    times, columns = read_wave(wave_path, record["wave"])
    slowest = []
    for code, start in record["windows"].items():
        on = set(sources_on(code))
        for line in lines:
            kind, name = line.split("_")
            high = (name in on) == (kind == "SEL")
            late = settling(times, columns[line], start, start + record["settle"], high, record["vdd"])
            slowest.append((late, line, code))
    return max(slowest, key=lambda item: item[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.figures.logic",
                                     description="Figures of the logic gate and decoder benches, from their records.")
    parser.add_argument("bench", choices=["gates", "decoder"])
    parser.add_argument("record", nargs="?", type=Path, help="default: BENCH.txt in $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    path = options.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{options.bench}.txt"
    try:
        wave = path.with_name(f"{options.bench}_wave.txt")
        if options.bench == "gates":
            record = read_gates(path)
            wrong, figures = gate_errors(record), gate_figures(record)
            late, name, state = gate_settling(record, wave)
            slowest = f"{name} at {spelled(state[:FUNCTIONS[gate_function(name)][0]])}"
        else:
            record = read_decoder(path)
            wrong, figures = decoder_errors(record), decoder_figures(record)
            late, name, code = decoder_settling(record, wave)
            slowest, figures["settle_code"] = f"{name} at code {code}", code
        figures["settle_ns"] = late * 1e9
    except RecordError as problem:
        print(f"FAIL {problem}", file=sys.stderr)
        return 1
    for item in wrong:
        print(f"wrong: {item}")
    print(f"slowest: {slowest}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
