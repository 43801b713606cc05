import pytest

from rove_sense.sizing import studies

LIMITS = "signoff/sensor.limits.toml"

DIVIDER = """divider
.include corner.spice
v1 top 0 {vdd}
r1 top mid 1k
r2 mid 0 1k
.control
op
let half = v(mid)
print half
.endc
.end
"""


def test_corner_file_puts_the_deck_at_the_corner():
    text = studies.corner_file(studies.corners(LIMITS)["slow_cold"], "/kit")
    assert text.splitlines() == [".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice ss",
                                 ".include /kit/sky130A/libs.tech/combined/continuous/parameters_res_high.spice",
                                 ".include /kit/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice",
                                 ".temp -40", ".param vdd=1.08", ".param vdda=1.62"]


def test_a_corner_without_passives_takes_the_library_alone():
    text = studies.corner_file({"process": "tt", "temp": 27, "vdd": 1.2}, "/kit")
    assert text.splitlines() == [".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27", ".param vdd=1.2"]


def test_all_four_corners_are_read():
    assert list(studies.corners(LIMITS)) == ["typical", "slow_hot", "slow_cold", "fast_hot"]


def test_a_plain_deck_runs(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    output = studies.run(deck, "fast_hot", tmp_path / "run", LIMITS)
    assert "half = 6.600000e-01" in output


def test_init_lines_reach_the_run(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    studies.run(deck, "fast_hot", tmp_path / "run", LIMITS, init=("set ngbehavior=hsa",))
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set ngbehavior=hsa\n"
    studies.run(deck, "fast_hot", tmp_path / "plain", LIMITS)
    assert not (tmp_path / "plain" / ".spiceinit").exists()


def test_a_figure_named_error_is_no_trouble(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.replace("half", "half_error_pct"))
    assert "half_error_pct = 6.600000e-01" in studies.run(deck, "fast_hot", tmp_path / "run", LIMITS)


def test_an_error_line_beside_figures_still_fails(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.replace("print half\n", "print half\nprint v(nowhere)\n"))
    with pytest.raises(studies.StudyError):
        studies.run(deck, "fast_hot", tmp_path / "run", LIMITS)


def test_unknown_corner_fails(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with pytest.raises(studies.StudyError, match="unknown corner"):
        studies.run(deck, "nominal", tmp_path / "run", LIMITS)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(studies.StudyError, match="no deck"):
        studies.run(tmp_path / "absent.sp", "typical", tmp_path / "run", LIMITS)


def test_a_failed_measure_fails(tmp_path):
    deck = tmp_path / "never.sp"
    deck.write_text(DIVIDER.replace("op\n", "tran 1n 10n\nmeas tran never when v(mid)=5\n"))
    with pytest.raises(studies.StudyError, match="failed"):
        studies.run(deck, "typical", tmp_path / "run", LIMITS)


def test_a_garbled_deck_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text(DIVIDER.replace("r2 mid 0 1k", "r2 mid 0 one_kilohm"))
    with pytest.raises(studies.StudyError):
        studies.run(deck, "typical", tmp_path / "run", LIMITS)


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "empty.limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(studies.StudyError, match="no corner"):
        studies.corners(limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(studies.StudyError, match="can't be read"):
        studies.corners(tmp_path / "absent.limits.toml")


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text("[[corner]\nname = typical\n")
    with pytest.raises(studies.StudyError, match="can't be read"):
        studies.corners(limits)


def test_the_command_prints_figures_and_not_the_progress_notes(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER.replace("op\n", "op\nop\n"))
    assert studies.main([str(deck), "--corner", "slow_hot", "--out", str(tmp_path / "runs")]) == 0
    printed = capsys.readouterr().out
    assert "half = " in printed and "Doing analysis" not in printed
    assert "Doing analysis" in (tmp_path / "runs" / "divider" / "slow_hot" / "output.txt").read_text()


def test_command_with_no_deck_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sensor.limits.toml").write_text(
        '[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    assert studies.main([]) == 1
    assert "no study deck" in capsys.readouterr().out
