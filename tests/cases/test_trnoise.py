import math

import numpy as np
import pytest

from rove_sense.figures import trnoise
from rove_sense.figures.dac import RecordError
from rove_sense.sizing import trnoise as sizing
from rove_sense.sizing.dac import SizingError

FREQUENCIES = np.geomspace(1e3, 1e7, 81)


# SOURCE SIZING
def test_the_fit_recovers_white_and_flicker_parts():
    white, flicker = sizing.fit_white_flicker(FREQUENCIES, 16e-24 + 2.5e-19 / FREQUENCIES, 20e3, 1e7)
    assert white == pytest.approx(16e-24, rel=1e-4)
    assert flicker == pytest.approx(2.5e-19, rel=1e-4)


def test_a_white_density_fits_without_flicker():
    white, flicker = sizing.fit_white_flicker(FREQUENCIES, np.full(81, 9e-24), 20e3, 1e7)
    assert white == pytest.approx(9e-24)
    assert flicker == pytest.approx(0, abs=1e-30)


def test_a_rising_top_keeps_the_band_power():
    # a pole at 8 MHz seen from the far side: the density rises as 1 + (f / 8 MHz)^2
    power = 4e-24 * (1 + (FREQUENCIES / 8e6) ** 2) + 1e-20 / FREQUENCIES
    white, flicker = sizing.fit_white_flicker(FREQUENCIES, power, 20e3, 1e7)
    source = white + flicker / FREQUENCIES
    assert sizing.band_rms(FREQUENCIES, source, 20e3, 1e7) == pytest.approx(
        sizing.band_rms(FREQUENCIES, power, 20e3, 1e7), rel=1e-3)
    assert white > 4e-24


def test_flicker_beyond_the_band_power_is_cut_to_it():
    power = np.where(FREQUENCIES < 1e5, 1e-16 / FREQUENCIES, 1e-30)
    white, flicker = sizing.fit_white_flicker(FREQUENCIES, power, 20e3, 1e7)
    assert white >= 0
    assert flicker * math.log(1e7 / 20e3) <= sizing.band_rms(FREQUENCIES, power, 20e3, 1e7) ** 2 * (1 + 1e-9)


def test_the_source_gives_back_its_densities():
    # white: 2 NA^2 NT; flicker: NAMP^2 / (pi f)
    white_a, flicker_a = sizing.trnoise_source(16e-24, 2.5e-19, step=10e-9)
    assert 2 * white_a ** 2 * 10e-9 == pytest.approx(16e-24)
    assert flicker_a ** 2 / math.pi == pytest.approx(2.5e-19)


@pytest.mark.parametrize("white, flicker, step", [(-1e-24, 0, 1e-8), (1e-24, math.nan, 1e-8), (1e-24, 0, 0),
                                                  (math.inf, 0, 1e-8)])
def test_a_bad_source_is_refused(white, flicker, step):
    with pytest.raises(SizingError):
        sizing.trnoise_source(white, flicker, step)


@pytest.mark.parametrize("frequencies, power", [
    ([1e3], [1e-24]),
    ([1e3, 1e4], [1e-24]),
    ([1e4, 1e3], [1e-24, 1e-24]),
    ([0, 1e3], [1e-24, 1e-24]),
    ([1e3, 1e4], [1e-24, 0]),
    ([1e3, 1e4], [1e-24, math.nan]),
])
def test_a_bad_density_is_refused(frequencies, power):
    with pytest.raises(SizingError):
        sizing.fit_white_flicker(frequencies, power, 1e3, 1e4)


# BAND RMS
def test_the_band_rms_of_a_white_density():
    assert sizing.band_rms(FREQUENCIES, np.full(81, 4e-24), 1e3, 1e7) == pytest.approx(2e-12 * math.sqrt(1e7 - 1e3), rel=1e-6)


def test_the_band_rms_of_a_flicker_density():
    rms = sizing.band_rms(FREQUENCIES, 1e-20 / FREQUENCIES, 1e3, 1e7)
    assert rms == pytest.approx(math.sqrt(1e-20 * math.log(1e4)), rel=1e-3)


@pytest.mark.parametrize("low, high, passes", [(1e3, 1e7, True), (999.0, 1e7, False), (1e3, 1.0001e7, False),
                                               (1e4, 1e4, False)])
def test_the_band_must_lie_within_the_points(low, high, passes):
    if passes:
        sizing.band_rms(FREQUENCIES, np.full(81, 1e-24), low, high)
    else:
        with pytest.raises(SizingError):
            sizing.band_rms(FREQUENCIES, np.full(81, 1e-24), low, high)


def test_ngspice_rounding_of_the_top_frequency_is_taken():
    frequencies = FREQUENCIES.copy()
    frequencies[-1] = 9999999.99999994
    assert sizing.band_rms(frequencies, np.full(81, 1e-24), 1e3, 1e7) > 0


# TRANSIENT RMS
def white_wave(rms, step=10e-9, points=10000, seed=3):
    times = np.arange(points) * step
    return times, np.random.default_rng(seed).normal(0, rms, points)


def test_the_transient_rms_of_white_noise_over_a_band():
    # 1 mV rms at a 10 ns step is 2e-14 V^2/Hz one-sided, flat to 50 MHz
    times, values = white_wave(1e-3)
    gain = np.full(81, 2.0)
    rms = trnoise.tran_input_rms(times, values, FREQUENCIES, gain, band=(20e3, 10e6))
    expected = math.sqrt(2e-14 * (10e6 - 20e3)) / 2.0
    assert rms == pytest.approx(expected, rel=0.05)


def test_a_gain_twice_as_large_halves_the_input_rms():
    times, values = white_wave(1e-3)
    low = trnoise.tran_input_rms(times, values, FREQUENCIES, np.full(81, 1.0))
    high = trnoise.tran_input_rms(times, values, FREQUENCIES, np.full(81, 2.0))
    assert low == pytest.approx(2 * high)


@pytest.mark.parametrize("points, step", [(1000, 10e-9), (10000, 60e-9)])
def test_a_wave_too_short_or_too_coarse_fails(points, step):
    times, values = white_wave(1e-3, step=step, points=points)
    with pytest.raises(trnoise.NoiseError):
        trnoise.tran_input_rms(times, values, FREQUENCIES, np.full(81, 1.0))


# RAW FILES
def raw_text(names, rows, flags="real"):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
    return "\n".join(lines) + "\n"


COMPARATOR = "onoise.m.xdut.xcomparator.xin_p.msky130_fd_pr__pfet_01v8_lvt"
FOLLOWER = "onoise.m.xdut.xfollower.xfollow.msky130_fd_pr__nfet_03v3_nvt"
LOAD = "onoise_r.xdut.xcomparator.xload_p.x0.rend1"
SENSE = "onoise.m.xdut.xtransducer.xsense1.msky130_fd_pr__nfet_01v8_lvt"
NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum", COMPARATOR, COMPARATOR + ".id", FOLLOWER, LOAD,
         LOAD + "_thermal", SENSE]


def rows(sense=4.0):
    # each device's density in uV/rtHz; the total is their root sum of squares
    total = math.sqrt(1 + 4 + 2 + sense ** 2)
    return [[frequency, total * 1e-6 / 2e4, total * 1e-6, 1e-6, 0.9e-6, 2e-6, math.sqrt(2) * 1e-6, 1e-6, sense * 1e-6]
            for frequency in (1e3, 1e5, 1e7)]


def test_the_groups_take_their_devices_only(tmp_path):
    path = tmp_path / "spectra.raw"
    path.write_text(raw_text(NAMES, rows()))
    vectors = trnoise.read_raw(path)
    power = trnoise.group_power(vectors)
    assert power == pytest.approx(np.full(3, 7e-12))
    assert trnoise.input_power(vectors, power) == pytest.approx(np.full(3, 7e-12 / 4e8))


def test_devices_that_do_not_add_up_to_the_total_fail(tmp_path):
    text = raw_text(NAMES, [row[:8] + [row[8] * 1.2] for row in rows()])
    path = tmp_path / "spectra.raw"
    path.write_text(text)
    with pytest.raises(trnoise.NoiseError):
        trnoise.group_power(trnoise.read_raw(path))


def test_a_group_without_devices_fails(tmp_path):
    names = [name for name in NAMES if name != FOLLOWER]
    table = [[value for name, value in zip(NAMES, row) if name != FOLLOWER] for row in rows()]
    for row in table:
        row[1] = row[2] = math.sqrt(1 + 2 + 16) * 1e-6
        row[1] /= 2e4
    path = tmp_path / "spectra.raw"
    path.write_text(raw_text(names, table))
    with pytest.raises(trnoise.NoiseError):
        trnoise.group_power(trnoise.read_raw(path))


BAD_RAW = {
    "complex": lambda text: text.replace("Flags: real", "Flags: complex"),
    "no count": lambda text: text.replace("No. Points: 3\n", ""),
    "short": lambda text: text[:text.rindex("\t")],
    "garbled": lambda text: text.replace("1e-06", "1e-06x", 1),
    "nan": lambda text: text.replace("1e-06", "nan", 1),
    "misnumbered": lambda text: text.replace("\t1\tinoise_spectrum", "\t2\tinoise_spectrum"),
    "no values": lambda text: text.replace("Values:", "Numbers:"),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("case", list(BAD_RAW))
def test_a_bad_raw_file_fails(tmp_path, case):
    path = tmp_path / "spectra.raw"
    path.write_text(BAD_RAW[case](raw_text(NAMES, rows())))
    with pytest.raises(trnoise.NoiseError):
        trnoise.read_raw(path)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(trnoise.NoiseError):
        trnoise.read_raw(tmp_path / "none.raw")


# RECORDS
def test_the_balance_record_reads(tmp_path):
    path = tmp_path / "balance.txt"
    path.write_text("hold 0.12\ncoupled 0.64\nbalance 1.6e-05\nfirst -2e-07\n")
    assert trnoise.read_balance(path) == {"hold": 0.12, "coupled": 0.64, "balance": 1.6e-05, "first": -2e-07}


STORES = "hold 0.12\ncoupled 0.64\n"


@pytest.mark.parametrize("text", [STORES + "balance 1.6e-05\n", STORES + "balance 0\nfirst 0\n",
                                  STORES + "balance 1.6e-05\nfirst x\n", STORES + "balance 1.6e-05\nfirst 0\nfirst 0\n",
                                  STORES + "balance 1.6e-05 2\nfirst 0\n", "balance 1.6e-05\nfirst 0\n", ""])
def test_a_bad_balance_record_fails(tmp_path, text):
    path = tmp_path / "balance.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        trnoise.read_balance(path)


@pytest.mark.parametrize("text", ["0 0\n1e-8 1\n", "0 0 1\n" * 100, "".join(f"{k * 1e-8!r} {k % 3}\n" for k in range(99)) + "1.1e-6 0\n"])
def test_a_bad_wave_fails(tmp_path, text):
    path = tmp_path / "first.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        trnoise.read_wave(path)


def test_the_command_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trnoise.main([]) == 1
    assert capsys.readouterr().err.startswith("FAIL")
