import pytest

from zcd.plots import CORNERS, PlotError, count_figures, main, overdrive_table

TABLE = """# written for this test
corner,input,model_rise_ns,model_fall_ns,transistor_rise_ns,transistor_fall_ns,rise_error_pct,fall_error_pct,error_pct
tt,step 10 mV,6.5,8.3,7.0,8.0,-7.1,3.8,3.8
tt,step 100 mV,2.2,3.2,3.2,3.6,-31.3,-11.1,-11.1
tt,ramp 5 A/us,13.9,15.0,14.8,14.8,-6.1,1.4,1.4
ss_hot,step 10 mV,8.7,9.8,9.4,8.6,-7.4,14.0,4.3
ss_hot,step 100 mV,3.0,3.7,4.2,4.0,-28.6,-7.5,-11.9
"""


def sign_off_run(folder):
    for corner in CORNERS:
        delay = folder / "spec" / "delay_10mv" / corner
        delay.mkdir(parents=True)
        (delay / "post.log").write_text("rise_ns = 7.0\nfall_ns = 8.0\n")
        count = folder / "spec" / "count" / corner
        count.mkdir(parents=True)
        (count / "command.log").write_text(
            "loop_count = 34\npredicted_count = 34.6\ntester_delay_sum_ns = 14.8\nstep_rise_ns = 6.8\n"
            "step_fall_ns = 7.1\ndelay10_rise_ns = 7.0\ndelay10_fall_ns = 8.0\n")
        for sample in (1, 2):
            offset = folder / "spec" / "offset" / f"{corner}_sample_{sample}"
            offset.mkdir(parents=True)
            (offset / "run.log").write_text(f"offset_mv = {sample - 1.5:.1f}\n")
    return folder


def test_steps_only(tmp_path):
    path = tmp_path / "overdrive.csv"
    path.write_text(TABLE)

    table = overdrive_table(path)

    assert [point[0] for point in table["tt"]] == [10.0, 100.0]
    assert table["ss_hot"][0][1]["transistor_rise_ns"] == 9.4


def test_plots_written(tmp_path):
    table = tmp_path / "overdrive.csv"
    table.write_text(TABLE)
    out = tmp_path / "doc"
    out.mkdir()

    assert main([str(sign_off_run(tmp_path / "run")), str(table), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["count_corners.png", "delay_corners.png", "delay_overdrive.png", "offset_samples.png"]


@pytest.mark.parametrize("text, message", [
    ("corner,input\ntt,step 10 mV\n", "needs the columns"),
    (TABLE.replace("9.4", "nine"), "is not a number"),
    (TABLE.replace("ss_hot", "ss_cold"), "fewer than two steps at ss_hot"),
])
def test_garbled_table_fails(tmp_path, capsys, text, message):
    table = tmp_path / "overdrive.csv"
    table.write_text(text)

    assert main([str(sign_off_run(tmp_path / "run")), str(table), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    table = tmp_path / "overdrive.csv"
    table.write_text(TABLE)

    assert main([str(tmp_path / "run"), str(table), "--out", str(tmp_path)]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path):
    run = sign_off_run(tmp_path / "run")
    (run / "spec" / "count" / "ss_hot" / "command.log").write_text("loop_count = 34\n")

    with pytest.raises(PlotError, match="predicted_count"):
        count_figures(run)
