import pytest

from zcd.results import LEAVES, MIXED, WHOLE, ResultsError, bench_views, main, read_config, read_values, tables


@pytest.fixture
def cases(root):
    return root / "tests" / "cases"


def lines_of(text, name):
    return [line for line in text.splitlines() if line.startswith(f"| {name} |")]


# WORST CORNER AND SPREAD
def test_worst_corner_follows_the_limit(cases):
    rows, drawn = read_config(cases / "results_limits.toml")
    text = tables(rows, read_values(cases / "results_values.csv", drawn))

    judged_delay, spread_delay = lines_of(text, "delay_10mv")
    assert "| 9.9 ns | ss_hot | extracted | missed, stretch |" in judged_delay
    assert "| 7.4 | 6.7 | 9.9 | ns | 3 |" in spread_delay

    judged_gain, _ = lines_of(text, "dc_gain")
    assert "| at least 60 dB | 70 dB | ff_hot | extracted | met |" in judged_gain

    judged_offset, _ = lines_of(text, "offset")
    assert "| within 6 mV | 6.5 mV | ss_hot | schematic | missed |" in judged_offset


# BROKEN INPUTS
def test_missing_values_fail(cases, tmp_path, capsys):
    assert main([str(tmp_path / "values.csv"), "--config", str(cases / "results_limits.toml")]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_garbled_value_fails(cases):
    with pytest.raises(ResultsError, match="line 2: value 'seven' is not a number"):
        read_values(cases / "results_garbled.csv")


def test_empty_values_fail(cases, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ResultsError, match="no figures"):
        read_values(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ndc_gain,tt,70\n")
    with pytest.raises(ResultsError, match="header"):
        read_values(path)


def test_undrawn_cells_mark_a_mixed_view(cases):
    values = read_values(cases / "results_values.csv", drawn=["stage1"])

    assert {figure[3] for figure in values["offset"]} == {MIXED}
    assert {figure[3] for figure in values["delay_10mv"]} == {"extracted"}


def test_sampled_rows_count_each_corner_once(cases):
    rows, _ = read_config(cases / "results_limits.toml")
    text = tables(rows, read_values(cases / "results_values.csv"))

    _, spread_clamp = lines_of(text, "clamp_at_trip")
    assert spread_clamp == "| clamp_at_trip | 5.9 | 2.1 | 5.9 | nA | 1 |"


def test_equal_figures_name_every_corner(cases):
    text = tables({"function": {"max": 0}}, read_values(cases / "results_values.csv"))

    judged_function, _ = lines_of(text, "function")
    assert "| 0  | all 2 | schematic | met |" in judged_function
    judged_logic, _ = lines_of(text, "logic_bench")
    assert "| command bench |" in judged_logic


def test_bench_names_its_view(cases):
    rows, drawn = read_config(cases / "results_limits.toml")
    text = tables(rows, read_values(cases / "results_values.csv", drawn))

    judged_model, _ = lines_of(text, "model_delay")
    assert "| model, parameters from schematic (C_out1 from the leaves) | met |" in judged_model
    judged_flow, _ = lines_of(text, "flow_setup")
    assert "| OpenROAD flow | met |" in judged_flow
    assert "| slow and fast Liberty |" in judged_flow
    judged_logic, _ = lines_of(text, "logic_bench")
    assert "| command bench |" in judged_logic


def test_views_follow_what_each_bench_instances(cases):
    _, drawn = read_config(cases / "results_views.toml")

    views = bench_views(cases / "results_views.toml", drawn)

    assert views == {"top": WHOLE, "leaf": LEAVES, "model": WHOLE}


def test_no_whole_view_before_the_top_is_drawn(cases):
    assert bench_views(cases / "results_views.toml", ["stage1"]) == {}


def test_a_missing_deck_fails(tmp_path, cases):
    config = tmp_path / "views.toml"
    config.write_text('[[bench]]\nname = "gone"\ndeck = "tests/cases/no_such_deck.sp"\n')

    with pytest.raises(ResultsError):
        bench_views(config, ["zcd"])
