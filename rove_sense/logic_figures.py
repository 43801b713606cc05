import argparse
import itertools
import os
import sys
from pathlib import Path

from .dac import CODES, SOURCES, sources_on
from .dac_figures import RAIL_FRACTION, RecordError, code_number, number, read_lines
from .gate_names import parse_gate_name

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


def supply(record, path, missing):
    if record["vdd"] is None:
        missing.append("vdd")
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    if record["vdd"] <= 0:
        raise RecordError(f"{path}: a supply of {record['vdd']} V")


def read_gates(path):
    """The record that the gates bench writes: the supply, then each gate's output and leakage current
    at every input state."""
    record = {"vdd": None, "output": {}, "leakage": {}}
    for number_of_line, line in enumerate(read_lines(path), 1):
        words = line.split()
        where = f"{path} line {number_of_line}"
        if words[0] == "vdd" and len(words) == 2 and record["vdd"] is None:
            record["vdd"] = number(words[1], where)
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
    supply(record, path, missing)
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


def read_decoder(path):
    """The record that the decoder bench writes: the supply, the select line pairs sampled at every code
    and the leakage current at every code."""
    record = {"vdd": None, "codes": {}, "leakage": {}}
    names = list(SOURCES)
    for number_of_line, line in enumerate(read_lines(path), 1):
        words = line.split()
        where = f"{path} line {number_of_line}"
        if words[0] == "vdd" and len(words) == 2 and record["vdd"] is None:
            record["vdd"] = number(words[1], where)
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
    supply(record, path, missing)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.logic_figures",
                                     description="Figures of the logic gate and decoder benches, from their records.")
    parser.add_argument("bench", choices=["gates", "decoder"])
    parser.add_argument("record", nargs="?", type=Path, help="default: BENCH.txt in $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    path = options.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{options.bench}.txt"
    try:
        if options.bench == "gates":
            record = read_gates(path)
            wrong, figures = gate_errors(record), gate_figures(record)
        else:
            record = read_decoder(path)
            wrong, figures = decoder_errors(record), decoder_figures(record)
    except RecordError as problem:
        print(f"FAIL {problem}", file=sys.stderr)
        return 1
    for item in wrong:
        print(f"wrong: {item}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
