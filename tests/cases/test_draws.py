import pytest

from rove_sense.figures import draws
from rove_sense.figures.dac import RecordError

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, values, name="trip_aim", where="fast_hot code=32.0"):
    """A values.csv with one value a sample, from {sample: value}."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    lines = "".join(f"{name},{where} sample {sample},{value},%,schematic\n" for sample, value in values.items())
    (run / "spec" / "values.csv").write_text(HEADER + f"{name},{where},0.5,%,schematic\n" + lines)
    return run


def config(tmp_path, row='name = "trip_aim"\nmin = -7.5\nmax = 7.5'):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "other"\nmax = 1\n')
    path = tmp_path / "config.toml"
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n\n[[spec]]\n{row}\n')
    return path


def figures(values, first=1, last=4, bounds=(-7.5, 7.5)):
    return draws.summary(values, range(first, last + 1), bounds)


# SUMMARY
def test_a_value_just_past_either_bound_is_outside():
    found = figures({1: 7.51, 2: 7.5, 3: -7.5, 4: -7.51})
    assert found["outside"] == [1, 4]


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_the_least_and_greatest_sample_in_either_order(first, second):
    found = figures({first: -2.0, second: 3.0, 3: 0.0, 4: 1.0})
    assert found["least"] == (-2.0, first) and found["greatest"] == (3.0, second)


def test_the_sigma_is_the_samples_own():
    found = figures({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0})
    assert found["mean"] == pytest.approx(2.5) and found["sigma"] == pytest.approx(1.29099, rel=1e-5)


def test_samples_before_first_are_left_out():
    found = figures({1: 50.0, 2: 1.0, 3: 2.0, 4: 3.0}, first=2)
    assert found["count"] == 3 and found["outside"] == [] and found["greatest"] == (3.0, 4)


def test_a_sample_with_no_value_is_counted_not_dropped():
    lines = draws.lines_for("trip_aim", {"fast_hot": {1: 1.0, 2: 2.0, 4: 9.0}}, 1, 4, (-7.5, 7.5))
    assert "2 outside the row's at least -7.5 and at most 7.5 (samples 4), of them 1 with no value (samples 3)" in lines[0]


def test_too_few_values_fail():
    with pytest.raises(RecordError, match="too few"):
        figures({1: 1.0}, last=3)


def test_a_one_sided_row_counts_one_side():
    assert figures({1: 25.0, 2: -5.0, 3: 19.0, 4: 20.01}, bounds=(None, 20))["outside"] == [1, 4]


# READING THE RUN AND THE ROW
def test_the_run_gives_each_sample_once_and_leaves_the_nominal_out(tmp_path):
    found = draws.draw_values(values_file(tmp_path, {1: 0.1, 2: 0.2}), "trip_aim")
    assert found == {"fast_hot code=32.0": {1: 0.1, 2: 0.2}}


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(RecordError):
        draws.draw_values(tmp_path / "absent", "trip_aim")


def test_a_run_without_the_row_fails(tmp_path):
    with pytest.raises(RecordError, match="no sample"):
        draws.draw_values(values_file(tmp_path, {1: 0.1}), "flag_time_mc")


@pytest.mark.parametrize("line", ["trip_aim,fast_hot sample 3,soon,%,schematic\n", "trip_aim,fast_hot sample 3\n",
                                  "trip_aim,fast_hot code=32.0 sample 1,0.4,%,schematic\n"])
def test_a_garbled_or_repeated_value_fails(tmp_path, line):
    run = values_file(tmp_path, {1: 0.1, 2: 0.2})
    with open(run / "spec" / "values.csv", "a") as stream:
        stream.write(line)
    with pytest.raises(RecordError):
        draws.draw_values(run, "trip_aim")


def test_a_values_file_with_another_header_fails(tmp_path):
    run = values_file(tmp_path, {1: 0.1, 2: 0.2})
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("netlist", "where2"))
    with pytest.raises(RecordError, match="header"):
        draws.draw_values(run, "trip_aim")


def test_the_rows_bounds_come_from_the_configuration_or_what_it_includes(tmp_path):
    path = config(tmp_path)
    assert draws.row_bounds(path, "trip_aim") == (-7.5, 7.5)
    assert draws.row_bounds(path, "other") == (None, 1)


def test_a_row_that_is_not_there_fails(tmp_path):
    with pytest.raises(RecordError, match="no row"):
        draws.row_bounds(config(tmp_path), "nokit_row")


def test_a_garbled_configuration_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(RecordError):
        draws.row_bounds(path, "trip_aim")


def test_the_command_prints_the_draw(tmp_path, capsys):
    run = values_file(tmp_path, {1: 0.1, 2: 8.0, 3: -0.3})
    assert draws.main([str(run), "trip_aim", "--config", str(config(tmp_path)), "--last", "3"]) == 0
    assert "greatest 8 (sample 2), mean 2.6, sigma 4.68; 1 outside" in capsys.readouterr().out


def test_the_command_fails_on_a_row_without_bounds(tmp_path, capsys):
    run = values_file(tmp_path, {1: 0.1, 2: 8.0, 3: -0.3})
    path = config(tmp_path, 'name = "trip_aim"')
    assert draws.main([str(run), "trip_aim", "--config", str(path), "--last", "3"]) == 1
    assert "no bound" in capsys.readouterr().err
