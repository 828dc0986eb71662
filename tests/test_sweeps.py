"""Tests of the sweep table's reading of the model bench's runs"""

from jabifa import sweeps

POINT = "corner = ss_hot\nrange = 1\ndrive = 6.0\nvdd = 1.35\ntemp = 85.0\n"
FIGURES = {"pout_dbm": "6.97", "drain_eff_pct": "36.1", "supply_mw": "18.2", "h2_dbc": "-42.0", "h3_dbc": "-40.1"}


def write_run(folder, command_log, point=POINT):
    folder.mkdir(parents=True)
    (folder / "point.txt").write_text(point)
    (folder / "command.log").write_text(command_log)
    return str(folder / "command.log")


def test_point_with_both_netlists(tmp_path):
    log = "model: running transistors\n" + "".join(f"extracted_{name} = {value}\n" for name, value in FIGURES.items()) \
        + "".join(f"model_{name} = {value}\n" for name, value in FIGURES.items())
    point = sweeps.read_point(write_run(tmp_path / "run", log))
    rows = sweeps.rows_of("drive", [point], ["extracted", "model"])
    assert [row["status"] for row in rows] == ["ok", "ok"]
    assert rows[0]["pout_dbm"] == 6.97 and rows[0]["corner"] == "ss_hot" and rows[0]["drive_dbm"] == 6.0


def test_model_that_cannot_be_fitted_keeps_the_transistors(tmp_path):
    log = "".join(f"extracted_{name} = {value}\n" for name, value in FIGURES.items()) \
        + "model: fitting at vdd 1.35 V, range 1, drive 6.0 dBm\nmodel: a gate does not switch every cycle\n"
    point = sweeps.read_point(write_run(tmp_path / "run", log))
    extracted, model = sweeps.rows_of("drive", [point], ["extracted", "model"])
    assert extracted["status"] == "ok"
    assert model["status"].startswith("failed: model: a gate does not switch every cycle")
    assert "pout_dbm" not in model


def test_run_without_a_point_stops_the_table(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "command.log").write_text("model: SIGNOFF_DIR not set; run this through signoff\n")
    point = sweeps.read_point(str(folder / "command.log"))
    try:
        sweeps.rows_of("drive", [point], ["model"])
    except RuntimeError as error:
        assert "left no point" in str(error)
    else:
        raise AssertionError("a run without a point made a row")
