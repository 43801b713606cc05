import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ..sizing import trnoise as sizing
from ..sizing.dac import SizingError
from ..sizing.studies import FIGURE, TROUBLE
from .dac import RecordError, number, read_lines

DECKS = Path("benches/trnoise")
GROUPS = (".xdut.xcomparator.", ".xdut.xfollower.")
BAND = (20e3, 10e6)  # the 100 us transient resolves 10 kHz; its lowest two bins are left out

# a device's own total; its parts end in a mechanism (.id, .1overf, _thermal and the like)
MOSFET_TOTAL = re.compile(r"^onoise\.m\..*\.m[a-z0-9_]+$")
RESISTOR_TOTAL = re.compile(r"^onoise_r\..*\.r[a-z0-9]+$")
SUM_TOLERANCE = 0.02


class NoiseError(RuntimeError):
    pass


# NGSPICE ASCII RAW
def read_raw(path):
    """The vectors of an ngspice ASCII raw file of one real plot, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise NoiseError(f"{path} can't be read: {problem}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path} has no count of variables and points") from None
    if header.get("Flags") != "real" or count < 1 or points < 1:
        raise NoiseError(f"{path} is not a real plot with points")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 2 or words[0] != str(len(names)):
            raise NoiseError(f"{path}: can't read '{line}' as variable {len(names)}")
        names.append(words[1])
    rest = lines[index + 1 + count:]
    if len(names) != count or not rest or rest[0].strip() != "Values:":
        raise NoiseError(f"{path} lacks its values")
    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(words)} words, not {points} points of {count} values")
    table = np.empty((points, count))
    for point in range(points):
        chunk = words[point * (count + 1):(point + 1) * (count + 1)]
        if chunk[0] != str(point):
            raise NoiseError(f"{path}: point {point} is numbered '{chunk[0]}'")
        try:
            table[point] = [float(word) for word in chunk[1:]]
        except ValueError:
            raise NoiseError(f"{path}: point {point} holds a word that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


# CONTRIBUTIONS
def device_totals(vectors):
    return {name: values for name, values in vectors.items()
            if MOSFET_TOTAL.match(name) or RESISTOR_TOTAL.match(name)}


def group_power(vectors, groups=GROUPS):
    """The output power density of the devices under the groups' paths, with the check that every
    device's own power adds up to the total output density."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"the noise plot lacks {name}")
    totals = device_totals(vectors)
    if not totals:
        raise NoiseError("the noise plot holds no device's own density")
    summed = sum(values ** 2 for values in totals.values())
    output = vectors["onoise_spectrum"] ** 2
    worst = float(np.max(np.abs(summed / output - 1)))
    if worst > SUM_TOLERANCE:
        raise NoiseError(f"the devices' densities add up to {100 * worst:.1f} percent off the total output density")
    chosen = {name: values for name, values in totals.items() if any(group in name for group in groups)}
    missing = [group for group in groups if not any(group in name for name in chosen)]
    if missing:
        raise NoiseError(f"no device lies under {', '.join(missing)}")
    return sum(values ** 2 for values in chosen.values())


def input_power(vectors, power):
    """An output power density referred to the input through the plot's own gain."""
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    return power / gain ** 2


# TRANSIENT
def read_wave(path):
    """Time and value from a wrdata file of one vector on one scale."""
    rows = []
    for number_of_line, line in enumerate(read_lines(path), 1):
        words = line.split()
        if len(words) != 2:
            raise RecordError(f"{path} line {number_of_line}: can't read '{line}' as time and value")
        rows.append([number(word, f"{path} line {number_of_line}") for word in words])
    wave = np.array(rows)
    if len(wave) < 64:
        raise RecordError(f"{path} holds {len(wave)} points, too few for a spectrum")
    steps = np.diff(wave[:, 0])
    if np.any(steps <= 0) or np.max(np.abs(steps / steps.mean() - 1)) > 1e-3:
        raise RecordError(f"{path} is not on an even time step")
    return wave[:, 0], wave[:, 1]


def wave_power(times, values):
    """The one-sided power density of a wave, by one Hann-windowed periodogram."""
    step = (times[-1] - times[0]) / (len(times) - 1)
    window = np.hanning(len(values))
    spectrum = np.fft.rfft((values - values.mean()) * window)
    return np.fft.rfftfreq(len(values), step), 2 * np.abs(spectrum) ** 2 * step / np.sum(window ** 2)


def tran_input_rms(times, values, frequencies, gain, band=BAND):
    """The rms of the wave's density over the band, referred to the input by a gain that is given
    at log-spaced frequencies."""
    low, high = band
    bins, power = wave_power(times, values)
    if bins[1] > low / 2 or bins[-1] < high:
        raise NoiseError(f"a wave of {times[-1] - times[0]:g} s at its step can't resolve {low:g} to {high:g} Hz")
    if not sizing.spans(frequencies, low, high):
        raise NoiseError(f"the gain is given from {frequencies[0]:g} to {frequencies[-1]:g} Hz only")
    chosen = (bins >= low) & (bins <= high)
    at = np.exp(np.interp(np.log(bins[chosen]), np.log(frequencies), np.log(gain)))
    return math.sqrt(float(np.sum(power[chosen] / at ** 2) * (bins[1] - bins[0])))


# RUNS
def run(deck, folder, header, netlist, minutes=30):
    """ngspice on a deck of benches/trnoise with the run's models and cells after its title."""
    lines = (DECKS / deck).read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    (folder / deck).write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise NoiseError(f"{deck} ran past {minutes} minutes") from None
    output = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.log").write_text(output)
    trouble = TROUBLE.search("\n".join(line for line in output.splitlines() if not FIGURE.match(line)))
    if result.returncode or trouble:
        raise NoiseError(f"{deck}: {trouble[0].strip() if trouble else f'exit {result.returncode}'}")


BALANCE_ITEMS = ("hold", "coupled", "balance", "first")


def read_balance(path):
    """The stores that PHI1 left, the balance current and the first stage's output there."""
    record = {}
    for number_of_line, line in enumerate(read_lines(path), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in BALANCE_ITEMS or words[0] in record:
            raise RecordError(f"{path} line {number_of_line}: can't read '{line}' as a new item")
        record[words[0]] = number(words[1], f"{path} line {number_of_line}")
    if set(record) != set(BALANCE_ITEMS):
        raise RecordError(f"{path} lacks {', '.join(item for item in BALANCE_ITEMS if item not in record)}")
    if record["balance"] <= 0:
        raise RecordError(f"a balance current of {record['balance']:g} A")
    return record


def check(folder, header, netlist):
    run("ac.sp", folder, header, netlist)
    balance = read_balance(folder / "balance.txt")
    vectors = read_raw(folder / "spectra.raw")
    frequencies = vectors["frequency"]
    ac_power = input_power(vectors, group_power(vectors))
    white, flicker = sizing.fit_white_flicker(frequencies, ac_power, *BAND)
    white_a, flicker_a = sizing.trnoise_source(white, flicker)
    (folder / "sources.spice").write_text(
        f".param balance_a={balance['balance']:.6e} white_a={white_a:.6e} flicker_a={flicker_a:.6e}\n"
        f".param hold_v={balance['hold']:.6e} coupled_v={balance['coupled']:.6e}\n"
        f".param step_s={sizing.STEP_S:g} stop_s={sizing.STOP_S:g}\n")
    run("tran.sp", folder, header, netlist)
    times, values = read_wave(folder / "first.txt")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    tran = tran_input_rms(times, values, frequencies, gain)
    ac = sizing.band_rms(frequencies, ac_power, *BAND)
    return {
        "tran_to_ac": tran / ac,
        "tran_na": tran * 1e9,
        "ac_na": ac * 1e9,
        "comparator_followers_na": sizing.band_rms(frequencies, ac_power, 1e3, 10e6) * 1e9,
        "white_pa": math.sqrt(white) * 1e12,
        "flicker_1k_pa": math.sqrt(flicker / 1e3) * 1e12,
        "balance_ua": balance["balance"] * 1e6,
        "first_at_balance_mv": balance["first"] * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.figures.trnoise",
                                     description="The trnoise check of the sensor, run as a signoff command bench.")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"FAIL {missing} is not set", file=sys.stderr)
        return 1
    try:
        figures = check(folder, header, netlist)
    except (NoiseError, RecordError, SizingError, OSError) as problem:
        print(f"FAIL {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
