import hashlib
import json
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from arbeon import datasheet as ds
from arbeon.datasheet import DatasheetError, Row, Where
from arbeon.reference import card_ratios
from arbeon.reference import figures as reference_figures
from arbeon.spice import SpiceError, parse_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
LIBRARY = ["core", "ptat", "vd_gen"]


def row(**changes):
    settings = dict(name="hbt_vce", figure="settle.vce_max_v", about="largest Vce", unit="V", maximum=1.2)
    settings.update(changes)
    return Row(**settings)


# ROWS AND LIMITS
def test_margin_is_distance_inside_the_limits():
    assert row().margin(1.0) == pytest.approx(0.2)
    assert row().margin(1.3) == pytest.approx(-0.1)
    assert row(maximum=None, minimum=0.5).margin(0.7) == pytest.approx(0.2)
    assert row(minimum=-8.0, maximum=8.0).margin(-7.0) == pytest.approx(1.0)
    assert row(maximum=None).margin(123.0) == 0.0


def test_worst_takes_the_least_margin_in_either_order():
    high, low = (Where("slow"), 1.24), (Where("fast"), 0.89)
    assert ds.worst(row(), [high, low]) == high
    assert ds.worst(row(), [low, high]) == high
    floor = row(maximum=None, minimum=0.5)
    assert ds.worst(floor, [high, low]) == low
    assert ds.worst(floor, [low, high]) == low
    band = row(minimum=-8.0, maximum=8.0)
    assert ds.worst(band, [(Where("tt"), 2.5), (Where("slow"), -3.0)])[1] == -3.0
    assert ds.worst(band, [(Where("slow"), -3.0), (Where("tt"), 2.5)])[1] == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        ds.worst(row(), [])


def test_limit_text():
    assert row().limit == "at most 1.2"
    assert row(minimum=-8.0, maximum=8.0).limit == "within ±8"
    assert row(minimum=3, maximum=3).limit == "equal to 3"
    assert row(minimum=2, maximum=3).limit == "at least 2, at most 3"
    assert row(maximum=None).limit == "no limit"


def test_rows_of_the_configuration_mark_the_locked_ones():
    rows = ds.load_rows(ds.CONFIG, ROOT)
    by_name = {one.name: one for one in rows}
    assert by_name["mismatch"].locked and by_name["mismatch"].statistic == "sigma"
    assert not by_name["kick"].locked
    assert by_name["mismatch_hot"].stretch
    assert by_name["switch_35"].minimum == -8.0 and by_name["switch_35"].maximum == 8.0


def test_rows_fail_on_a_missing_or_doubled_file(tmp_path):
    with pytest.raises(DatasheetError):
        ds.load_rows("none.toml", tmp_path)
    spec = '[[spec]]\nname = "a"\nfigure = "b.c"\nmax = 1\n'
    (tmp_path / "twice.toml").write_text(spec + spec)
    with pytest.raises(DatasheetError):
        ds.load_rows("twice.toml", tmp_path)
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(DatasheetError):
        ds.load_rows("bad.toml", tmp_path)


def test_datasheet_configuration_has_the_locked_corners():
    locked = tomllib.loads((ROOT / "signoff" / "arbeon.limits.toml").read_text())["corner"]
    own = tomllib.loads((ROOT / ds.REFERENCE_CONFIG).read_text())["corner"]
    assert own == locked
    signoff = tomllib.loads((ROOT / ds.CONFIG).read_text())
    mine = tomllib.loads((ROOT / ds.REFERENCE_CONFIG).read_text())
    assert mine["library"] == signoff["library"] and mine["cell"] == signoff["cell"]
    assert mine["spice"] == signoff["spice"]


# SIGN-OFF TABLES
def test_where_reads_corner_conditions_and_statistic():
    assert ds.parse_where("tt") == Where("tt")
    assert ds.parse_where("slow tramp=10u") == Where("slow", (("tramp", "10u"),))
    where = ds.parse_where("tt temp=27, sigma of 30 samples")
    assert where == Where("tt", (("temp", "27"),), "sigma of 30 samples")
    assert where.condition("temp") == "27"
    assert ds.parse_where("tt vref=1.188 temp=27").conditions == (("vref", "1.188"), ("temp", "27"))


def test_where_fails_on_garbled_text():
    for text in ("", "tt temp=", "tt temp 27", "tt, ", "=27"):
        with pytest.raises(DatasheetError):
            ds.parse_where(text)
    with pytest.raises(DatasheetError):
        Where("tt").condition("temp")


def test_values_of_a_real_run():
    values = ds.read_values(CASES / "values.csv")
    assert [where.text() for where, _ in values["spread"]][:2] == ["tt temp=27", "tt temp=105"]
    assert values["spread"][4][1] == pytest.approx(0.47304)
    assert values["mismatch"][0][0].statistic == "sigma of 30 samples"
    assert len(values["startup"]) == 6
    assert "model" not in values


@pytest.mark.parametrize("text", [
    "row,where,value,unit\nspread,tt,0.4,\n",
    "row,where,value,unit,netlist\nspread,tt,0.4q,,schematic\n",
    "row,where,value,unit,netlist\nspread,tt,inf,,schematic\n",
    "row,where,value,unit,netlist\nspread,tt,0.4,schematic\n",
    "row,where,value,unit,netlist\nspread,tt,0.4,,drawn\n",
    "row,where,value,unit,netlist\nspread,tt temp=,0.4,,schematic\n",
    "",
])
def test_values_fail_on_garbled_files(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        ds.read_values(path)


def test_values_fail_on_a_missing_file(tmp_path):
    with pytest.raises(DatasheetError, match="run signoff"):
        ds.read_values(tmp_path / "values.csv")


def test_statuses_of_a_real_run():
    statuses = ds.read_statuses(CASES / "table.md")
    assert statuses["sigma of Vb under fixed-seed mismatch at 27 C, on the extracted core"] == "missed"
    assert statuses["sigma of Vb under fixed-seed mismatch at 105 C"] == "missed"
    assert statuses["largest collector-emitter voltage of any HBT during and after the supply ramp"] == "met"
    model = "largest difference of the Verilog-A model's Vb from the transistors, -30 to 105 C, for each M"
    assert statuses[model] == "not measured"


def test_statuses_keep_an_escaped_bar(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table.md").read_text() + "| a \\| b | at most 1 |  |  |  |  |  | not measured |\n")
    assert ds.read_statuses(path)["a | b"] == "not measured"


@pytest.mark.parametrize("line", [
    "| a | at most 1 | 1 |  | tt | 1 | 1 | passed |",
    "| a | at most 1 | 1 |  | tt | 1 | met |",
    "a | at most 1 | 1 |  | tt | 1 | 1 | met |",
    "| largest collector-emitter voltage of any HBT during and after the supply ramp | at most 1.2 | 1 | V | tt | 1 | 1 | met |",
])
def test_statuses_fail_on_garbled_or_doubled_lines(tmp_path, line):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table.md").read_text() + line + "\n")
    with pytest.raises(DatasheetError):
        ds.read_statuses(path)


def test_statuses_fail_without_the_header(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("\n".join((CASES / "table.md").read_text().splitlines()[1:]))
    with pytest.raises(DatasheetError):
        ds.read_statuses(path)
    with pytest.raises(DatasheetError):
        ds.read_statuses(tmp_path / "none.md")


# RESULTS
def real_results(views=None):
    rows = [one for one in ds.load_rows(ds.CONFIG, ROOT)
            if one.name in ("spread", "mismatch", "hbt_vce", "startup", "mismatch_hot", "model")]
    views = {"spread": "core extracted", "vb": "core extracted", "settle": "core extracted",
             "startup": "core extracted"} if views is None else views
    return ds.results(rows, ds.read_values(CASES / "values.csv"), ds.read_statuses(CASES / "table.md"), views)


def test_results_join_values_statuses_and_views():
    found = {result.row.name: result for result in real_results()}
    assert found["mismatch"].status == "missed"
    assert found["model"].status == "not measured" and found["model"].view == ""
    assert found["hbt_vce"].worst == (Where("slow"), pytest.approx(1.01322))
    assert found["spread"].view == "core extracted"


def test_results_fail_when_a_status_disagrees_with_the_values():
    rows = [row(about="largest collector-emitter voltage of any HBT during and after the supply ramp")]
    statuses = {rows[0].about: "met"}
    views = {"settle": "schematic"}
    with pytest.raises(DatasheetError):
        ds.results(rows, {"hbt_vce": [(Where("slow"), 1.24)]}, statuses, views)
    with pytest.raises(DatasheetError):
        ds.results(rows, {}, statuses, views)
    with pytest.raises(DatasheetError):
        ds.results(rows, {"hbt_vce": [(Where("slow"), 1.0)]}, {rows[0].about: "not measured"}, views)
    assert ds.results(rows, {"hbt_vce": [(Where("slow"), 1.0)]}, statuses, views)[0].status == "met"


def test_results_fail_on_a_missing_line_an_unknown_row_or_an_unknown_view():
    rows = [row()]
    with pytest.raises(DatasheetError):
        ds.results(rows, {}, {}, {})
    with pytest.raises(DatasheetError):
        ds.results(rows, {"other": [(Where("tt"), 1.0)]}, {"largest Vce": "not measured"}, {})
    with pytest.raises(DatasheetError):
        ds.results(rows, {"hbt_vce": [(Where("tt"), 1.0)]}, {"largest Vce": "met"}, {})


# VIEWS
SCHEMATIC = "* The cells of bench settle\n.subckt core a b\n.ends\n.subckt ptat a\n.ends\n.subckt vd_gen a\n.ends\n"
EXTRACTED = "* The cells of bench settle\n* core, extracted by Magic\n.subckt core a b\n.ends\n.subckt ptat a\n.ends\n"


def test_view_of_cells():
    assert ds.view_of_cells(SCHEMATIC, LIBRARY) == "schematic"
    assert ds.view_of_cells(EXTRACTED, LIBRARY) == "core extracted"
    alone = "* The cells of bench core\n* core, extracted by Magic\n.SUBCKT core a b\n.ends\n"
    assert ds.view_of_cells(alone, LIBRARY) == "extracted"


def test_view_of_cells_fails_on_garbled_text():
    with pytest.raises(DatasheetError):
        ds.view_of_cells(SCHEMATIC.split("\n", 1)[1], LIBRARY)
    with pytest.raises(DatasheetError):
        ds.view_of_cells("* The cells of bench x\n", LIBRARY)
    with pytest.raises(DatasheetError):
        ds.view_of_cells("* The cells of bench x\n* ptat, extracted by Magic\n.subckt core a\n", LIBRARY)


def test_bench_views_read_every_run_and_fail_when_they_differ(tmp_path):
    for run, text in (("tt", EXTRACTED), ("slow", EXTRACTED)):
        (tmp_path / "settle" / run).mkdir(parents=True)
        (tmp_path / "settle" / run / "cells.spice").write_text(text)
    (tmp_path / "model" / "tt").mkdir(parents=True)
    assert ds.bench_views(tmp_path, LIBRARY) == {"settle": "core extracted", "model": "model"}
    (tmp_path / "settle" / "slow" / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(DatasheetError):
        ds.bench_views(tmp_path, LIBRARY)


def test_view_words():
    assert ds.view_words("core extracted") == "schematic blocks with the core extracted"
    assert ds.view_words("extracted") == "extracted layout"
    assert ds.view_words("schematic") == "schematic"


# FIGURES OF ROWS WITH NO VALUE
def test_folder_place():
    assert ds.folder_place("tt") == (Where("tt"), 0)
    assert ds.folder_place("slow_tramp_10u") == (Where("slow", (("tramp", "10u"),)), 0)
    assert ds.folder_place("tt_temp_27_sample_17") == (Where("tt", (("temp", "27"),)), 17)
    for name in ("tt_temp", "tt_temp_27_sample_x", "_temp_27"):
        with pytest.raises(DatasheetError):
            ds.folder_place(name)


def logged_runs(tmp_path):
    for name, text in (("tt", "t35_err_c = -0.5\n"), ("slow", "t35_err_c = 1.5\n"), ("fast", "sweep bench failed\n")):
        (tmp_path / "sweep" / name).mkdir(parents=True)
        (tmp_path / "sweep" / name / "command.log").write_text(text)
    for sample, vb in ((1, 612.0), (2, 614.0), (3, None), (4, 616.0)):
        folder = tmp_path / "vb" / f"tt_temp_27_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"vb_mv = {vb}\n" if vb else "vb bench failed\n")
    (tmp_path / "vb" / "tt_temp_105_sample_1").mkdir()
    (tmp_path / "vb" / "tt_temp_105_sample_1" / "command.log").write_text("vb_mv = 500\n")


def test_logged_values_of_the_runs_that_printed(tmp_path):
    logged_runs(tmp_path)
    switch = row(name="switch_35", figure="sweep.t35_err_c", minimum=-8.0, maximum=8.0)
    assert ds.logged_values(tmp_path, switch) == [(Where("tt"), -0.5), (Where("slow"), 1.5)]
    assert ds.logged_values(tmp_path, row(name="x", figure="sweep.t35_err_c", corners=("slow",))) == [(Where("slow"), 1.5)]
    assert ds.logged_values(tmp_path, row(name="x", figure="sweep.t75_err_c")) == []
    assert ds.logged_values(tmp_path, row(name="x", figure="none.t35_err_c")) == []
    mismatch = row(name="mismatch", figure="vb.vb_mv", samples=30, statistic="sigma", at=(("temp", ("27",)),))
    (where, sigma), = ds.logged_values(tmp_path, mismatch)
    assert sigma == pytest.approx(2.0) and where.statistic == "sigma of the 3 of 30 samples that ran"


def test_run_notes_and_logged_values_join_the_results(tmp_path):
    logged_runs(tmp_path)
    switch = row(name="switch_35", figure="sweep.t35_err_c", minimum=-8.0, maximum=8.0)
    found = [ds.Result(switch, "not measured"), ds.Result(row(), "met", [(Where("tt"), 1.0)])]
    report = {"checks": {"spec": {"items": [
        {"name": "switch_35", "status": "error", "text": "1 of 3 runs gave no value: at fast, time-out on "
                                                         "/tmp/x/build/signoff/a.sp; see build/x"},
        {"name": "hbt_vce", "status": "pass", "text": "1 V"}]}}}
    ds.add_run_notes(found, report, tmp_path)
    assert found[0].note == "1 of 3 runs gave no value: at fast, time-out on build/signoff/a.sp"
    assert found[0].logged == [(Where("tt"), -0.5), (Where("slow"), 1.5)]
    assert found[1].note == "" and found[1].logged == []
    line = ds.result_lines([found[0]])[0]
    assert line[3:6] == ["-0.5 (log)", "1.5 (log)", "no figure"]


# RUN INPUTS
def test_changed_inputs_compare_digests_and_skip_build_products(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text("x")
    same = hashlib.sha256(b"x").hexdigest()
    inputs = {"cells/core.spice": same, "build/gds/core.gds": "0" * 64}
    assert ds.changed_inputs(inputs, tmp_path) == []
    assert ds.changed_inputs({"cells/core.spice": "0" * 64}, tmp_path) == ["cells/core.spice"]
    assert ds.changed_inputs({"cells/none.spice": same}, tmp_path) == ["cells/none.spice"]


def test_check_run_names_the_files_that_changed(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text("x")
    run = tmp_path / "run"
    run.mkdir()
    inputs = {"cells/core.spice": hashlib.sha256(b"x").hexdigest()}
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {}, "inputs": inputs}))
    assert ds.check_run(run, tmp_path)["verdict"] == "PASS"
    (tmp_path / "cells" / "core.spice").write_text("y")
    with pytest.raises(DatasheetError, match="cells/core.spice"):
        ds.check_run(run, tmp_path)


def test_design_commit_is_the_last_to_touch_the_design(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-C", str(tmp_path), *arguments], check=True, capture_output=True)

    git("init", "-q")
    git("config", "user.email", "test@example.com")
    git("config", "user.name", "test")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text("x")
    git("add", ".")
    git("commit", "-qm", "core")
    first = ds.git(tmp_path, "rev-parse", "--short", "HEAD")
    (tmp_path / "notes.txt").write_text("n")
    git("add", ".")
    git("commit", "-qm", "notes")
    assert ds.design_commit(tmp_path, ["cells", "model"]) == first
    (tmp_path / "cells" / "core.spice").write_text("y")
    with pytest.raises(DatasheetError, match="uncommitted"):
        ds.design_commit(tmp_path, ["cells"])
    with pytest.raises(DatasheetError):
        ds.design_commit(tmp_path / "none", ["cells"])


def test_report_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(DatasheetError, match="did not finish"):
        ds.read_report(tmp_path)
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(DatasheetError):
        ds.read_report(tmp_path)
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(DatasheetError):
        ds.read_report(tmp_path)


def test_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("arbeon:spec:model   the model is not built yet\n\ndatasheet  not written yet\n")
    assert ds.read_pending(path) == {"arbeon:spec:model": "the model is not built yet", "datasheet": "not written yet"}
    path.write_text("datasheet\n")
    with pytest.raises(DatasheetError):
        ds.read_pending(path)
    with pytest.raises(DatasheetError):
        ds.read_pending(tmp_path / "none")


# BENCH FIGURES
def test_run_figures_read_a_command_log(tmp_path):
    (tmp_path / "command.log").write_text("ratio = 0.41070\ncomp_mv = -5.7650\nnoise line\nretries = 0\n")
    assert ds.run_figures(tmp_path, ["comp_mv", "ratio"]) == {"comp_mv": -5.765, "ratio": 0.4107}
    with pytest.raises(DatasheetError):
        ds.run_figures(tmp_path, ["cut_mv"])
    with pytest.raises(DatasheetError):
        ds.run_figures(tmp_path / "none", ["ratio"])


def test_sample_runs_in_numeric_order(tmp_path):
    for number in (10, 2, 1):
        (tmp_path / "vb" / f"tt_temp_27_sample_{number}").mkdir(parents=True)
    (tmp_path / "vb" / "tt_temp_105_sample_3").mkdir()
    runs = ds.sample_runs(tmp_path, "vb", "tt_temp_27")
    assert [path.name[-2:] for path in runs] == ["_1", "_2", "10"]
    with pytest.raises(DatasheetError):
        ds.sample_runs(tmp_path, "vb", "tt_temp_60")


def test_mismatch_samples_must_give_the_row_sigma(tmp_path):
    for number, vb in enumerate((610.0, 612.0, 614.0), start=1):
        folder = tmp_path / "vb" / f"tt_temp_27_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"vb_mv = {vb}\n")
    mismatch = ds.Result(row(name="mismatch"), "met", [(Where("tt"), 2.0)])
    assert ds.mismatch_samples(tmp_path, [mismatch]) == [610.0, 612.0, 614.0]
    with pytest.raises(DatasheetError):
        ds.mismatch_samples(tmp_path, [ds.Result(row(name="mismatch"), "met", [(Where("tt"), 4.0)])])
    assert ds.mismatch_samples(tmp_path, [ds.Result(row(name="mismatch"), "not measured")]) == []
    (tmp_path / "vb" / "tt_temp_27_sample_2" / "command.log").write_text("vb bench failed\n")
    partial = ds.Result(row(name="mismatch"), "not measured", logged=[(Where("tt"), 2.8)])
    assert ds.mismatch_samples(tmp_path, [partial]) == [610.0, 614.0]
    with pytest.raises(DatasheetError):
        ds.mismatch_samples(tmp_path, [mismatch])


# MEASUREMENTS
def test_sample_sigma_known_answer():
    assert ds.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    assert ds.sample_sigma([4.0, 2.0]) == pytest.approx(2 ** 0.5)
    with pytest.raises(DatasheetError):
        ds.sample_sigma([1.0])
    with pytest.raises(DatasheetError):
        ds.sample_sigma([1.0, float("nan")])


def test_reference_slope_per_percent():
    points = {vref: 614.0 + 500.0 * (vref - 1.2) for vref in (1.188, 1.2, 1.212)}
    assert ds.reference_slope(points) == pytest.approx(6.0)
    falling = {vref: 10.0 - 250.0 * (vref - 1.2) for vref in (1.212, 1.188)}
    assert ds.reference_slope(falling) == pytest.approx(-3.0)
    with pytest.raises(DatasheetError):
        ds.reference_slope({1.2: 614.0})
    with pytest.raises(DatasheetError):
        ds.reference_slope({1.188: 614.0, 1.2: float("nan")})


def legs(offset=0.002):
    """Four legs on Vb = 0.62 - 1.6 mV/C * T, each M level offset by 2 mV."""
    def leg(level, start, stop):
        temp = np.arange(start, stop + (1 if stop > start else -1), 1.0 if stop > start else -1.0)
        return temp, 0.62 - 0.0016 * temp + offset * (level - 8)
    return {"m0_up": leg(8, -30, 50), "m1_up": leg(9, 40, 105), "m1_down": leg(10, 105, 60), "m0_down": leg(9, 60, -30)}


def test_level_curves_join_the_m9_legs():
    curves = ds.level_curves(legs())
    assert curves[8][0][0] == -30 and curves[8][0][-1] == 50
    assert curves[9][0][0] == -30 and curves[9][0][-1] == 105
    assert curves[10][0][0] == 60
    assert np.all(np.diff(curves[9][0]) > 0)
    assert curves[9][1][list(curves[9][0]).index(0.0)] == pytest.approx(0.622)
    with pytest.raises(DatasheetError):
        ds.level_curves({name: value for name, value in legs().items() if name != "m1_down"})


def test_closed_loop_steps_at_its_own_switching_points():
    curves = ds.level_curves(legs())
    temp, vb, levels = ds.closed_loop(curves, (35.5, 75.5), rising=True)
    at = {float(t): (v, m) for t, v, m in zip(temp, vb, levels)}
    assert at[35.0][1] == 8 and at[36.0][1] == 9 and at[75.0][1] == 9 and at[76.0][1] == 10
    assert at[36.0][0] - at[35.0][0] == pytest.approx(0.002 - 0.0016)
    temp, vb, levels = ds.closed_loop(curves, (31.5, 71.5), rising=False)
    at = {float(t): m for t, m in zip(temp, levels)}
    assert at[72.0] == 10 and at[71.0] == 9 and at[32.0] == 9 and at[31.0] == 8


def test_closed_loop_fails_on_swapped_switches_or_short_curves():
    curves = ds.level_curves(legs())
    with pytest.raises(DatasheetError):
        ds.closed_loop(curves, (75.5, 35.5), rising=True)
    with pytest.raises(DatasheetError):
        ds.closed_loop(curves, (35.5, 55.0), rising=False)


def test_straight_line_known_slope():
    temp = np.array([-30.0, 27.0, 105.0])
    slope, intercept = ds.straight_line(temp, 0.62 - 0.0016 * temp)
    assert slope == pytest.approx(-0.0016) and intercept == pytest.approx(0.62)
    with pytest.raises(DatasheetError):
        ds.straight_line([27.0], [0.6])


def test_total_current():
    assert ds.total_current(13.37, 0.15) == pytest.approx(13.52)
    for bad in (-0.1, float("nan"), None):
        with pytest.raises(DatasheetError):
            ds.total_current(13.37, bad)


# MODEL SWEEP
def model_spread(path, temps=tuple(np.arange(-30.0, 106.0, 5.0)), sigma=1.4):
    lines = [",".join(ds.MODEL_SPREAD_HEADER)]
    for temp in temps:
        fields = [f"{temp:g}"]
        for level in ds.LEVELS:
            fields += [f"{0.62 - 0.0016 * temp + 0.002 * (level - 8):.6f}", f"{sigma * (1 + temp / 300):.4f}"]
        lines.append(",".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_spread_reads_mean_and_sigma(tmp_path):
    model = ds.read_model_spread(model_spread(tmp_path / "vb_spread.csv"))
    assert model["temp"][0] == -30.0 and model["temp"][-1] == 105.0
    assert model["vb"][9][list(model["temp"]).index(25.0)] == pytest.approx(0.62 - 0.04 + 0.002)
    assert model["sigma"][10][list(model["temp"]).index(105.0)] == pytest.approx(1.89)


def test_model_spread_fails_plainly_when_missing(tmp_path):
    with pytest.raises(DatasheetError, match="make mc"):
        ds.read_model_spread(tmp_path / "vb_spread.csv")


@pytest.mark.parametrize("damage", ["range", "number", "nan", "negative", "header", "short"])
def test_model_spread_fails_on_gaps_or_garbled_lines(tmp_path, damage):
    path = tmp_path / "vb_spread.csv"
    if damage == "range":
        model_spread(path, temps=(-30.0, 27.0, 100.0))
    elif damage == "negative":
        model_spread(path, sigma=-1.0)
    elif damage == "short":
        model_spread(path, temps=(-30.0,))
    else:
        model_spread(path)
        lines = path.read_text().splitlines()
        if damage == "header":
            lines[0] = lines[0].replace("sigma_m9_mv", "sigma_m9")
        else:
            lines[3] = lines[3].replace(",", ",x" if damage == "number" else ",nan", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError):
        ds.read_model_spread(path)


def test_model_switching_keeps_draws_that_never_switch(tmp_path):
    path = tmp_path / "switching.csv"
    path.write_text(",".join(ds.SWITCHING_HEADER) + "\n0,34,74,70,30\n1,36,78,72,nan\n2,35,76,71,31\n")
    table = ds.read_model_switching(path)
    assert list(table["t75_rise_c"]) == [74.0, 78.0, 76.0]
    assert ds.finite_sigma(table["t75_rise_c"]) == (pytest.approx(2.0), 0)
    assert ds.finite_sigma(table["t35_fall_c"]) == (pytest.approx(2 ** -0.5), 1)
    assert ds.finite_sigma(table["t35_rise_c"])[0] == pytest.approx(1.0)


@pytest.mark.parametrize("body", ["0,34,74,70,30\n0,36,78,72,32\n", "0,34,74,70,30\n", "0,34,74,70\n1,36,78,72,32\n",
                                  "0,34,74,70,x\n1,36,78,72,32\n", "a,34,74,70,30\n1,36,78,72,32\n",
                                  "0,34,74,70,inf\n1,36,78,72,32\n", "0.5,34,74,70,30\n1,36,78,72,32\n"])
def test_model_switching_fails_on_garbled_files(tmp_path, body):
    path = tmp_path / "switching.csv"
    path.write_text(",".join(ds.SWITCHING_HEADER) + "\n" + body)
    with pytest.raises(DatasheetError):
        ds.read_model_switching(path)
    with pytest.raises(DatasheetError, match="make mc"):
        ds.read_model_switching(tmp_path / "none.csv")


def test_finite_sigma_needs_two_finite_values():
    with pytest.raises(DatasheetError):
        ds.finite_sigma([34.0, float("nan"), float("nan")])


# CARD CURVES
def card_file(path, skip=None, temps=tuple(np.arange(-30.0, 106.0, 5.0)), extra=""):
    lines = [",".join(ds.CARD_HEADER)]
    for card, cut, level in ds.CARD_CURVES:
        if (card, cut, level) == skip:
            continue
        shift = {"hbt_bcs": -1.0, "hbt_typ": 0.0, "hbt_wcs": 1.0}[card] * (7.0 if cut else 3.0)
        for temp in temps:
            lines.append(f"{card},{cut},{level},{temp:g},{620 - 1.6 * temp + 2 * (level - 8) - 24 * cut + shift:.4f}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_cards_read_every_curve(tmp_path):
    curves = ds.read_cards(card_file(tmp_path / "cards.csv"))
    assert len(curves) == 12
    temp, vb = curves[("hbt_typ", 0, 10)]
    assert vb[list(temp).index(25.0)] == pytest.approx(620 - 40 + 4)
    assert ds.card_spread(curves, 27.0, 0) == pytest.approx(-6.0)
    assert ds.card_spread(curves, 27.0, 1) == pytest.approx(-14.0)


def test_card_spread_takes_m_from_the_temperature(tmp_path):
    lines = [",".join(ds.CARD_HEADER)]
    for card, cut, level in ds.CARD_CURVES:
        offset = -float(level) if card == "hbt_bcs" else 0.0
        lines += [f"{card},{cut},{level},{t},{600 + offset}" for t in (-30, 105)]
    (tmp_path / "cards.csv").write_text("\n".join(lines) + "\n")
    curves = ds.read_cards(tmp_path / "cards.csv")
    assert [ds.card_spread(curves, t, 0) for t in (20.0, 50.0, 90.0)] == [-8.0, -9.0, -10.0]
    assert [ds.card_spread(curves, t, 1) for t in (20.0, 90.0)] == [-8.0, -8.0]


@pytest.mark.parametrize("damage", ["missing", "range", "card", "number", "extra"])
def test_cards_fail_on_gaps_or_garbled_lines(tmp_path, damage):
    path = tmp_path / "cards.csv"
    if damage == "missing":
        card_file(path, skip=("hbt_wcs", 1, 8))
    elif damage == "range":
        card_file(path, temps=(-30.0, 27.0, 100.0))
    elif damage == "extra":
        card_file(path, extra="hbt_typ,1,9,27,600\n")
    else:
        card_file(path)
        lines = path.read_text().splitlines()
        lines[4] = lines[4].replace("hbt_", "hbt_x") if damage == "card" else lines[4].rsplit(",", 1)[0] + ",6o0"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError):
        ds.read_cards(path)
    with pytest.raises(DatasheetError):
        ds.read_cards(tmp_path / "none.csv")


def test_card_ratios_of_the_cards_bench():
    temp = np.arange(-30.0, 106.0, 5.0)
    curves = {}
    for card, sign in (("hbt_bcs", -1.0), ("hbt_wcs", 1.0)):
        for level in (8, 9, 10):
            curves[(card, 0, level)] = (temp, 0.62 - 0.0016 * temp + sign * 0.001 * (level - 5))
        curves[(card, 1, 8)] = (temp, 0.60 - 0.0016 * temp + sign * 0.007)
    ratios = card_ratios(curves)
    assert ratios[27.0] == pytest.approx(6.0 / 14.0)
    assert ratios[105.0] == pytest.approx(10.0 / 14.0)


# DATASHEET RUN
def test_reference_points_per_corner(tmp_path):
    folder = tmp_path / "signoff" / "datasheet" / "spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for corner in ds.CORNERS:
        for vref in ("1.188", "1.2", "1.212"):
            lines.append(f"vref_vb,{corner} vref={vref},{614 + 500 * (float(vref) - 1.2)},mV,schematic")
            lines.append(f"vref_load,{corner} vref={vref},{5 * float(vref) / 1.2},uA,schematic")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    found = ds.read_reference(tmp_path)
    assert found["tt"][1.2] == pytest.approx((614.0, 5.0))
    assert ds.reference_slope({vref: pair[0] for vref, pair in found["slow"].items()}) == pytest.approx(6.0)
    (folder / "values.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DatasheetError):
        ds.read_reference(tmp_path)


def test_reference_bench_figures():
    printed = {"points": 2, "vb_mv": 614.2, "iref_ua": 5.1}
    assert reference_figures(printed) == {"vb_mv": 614.2, "iref_ua": 5.1}
    for bad in ({"points": 1}, {"iref_ua": 0.0}, {"vb_mv": 60.0}):
        with pytest.raises(SpiceError):
            reference_figures(dict(printed, **bad))
    with pytest.raises(SpiceError):
        reference_figures({"points": 2, "vb_mv": 614.2})


# TEXT
def test_generated_part_is_replaced_between_its_markers():
    text = "Title\n\n.. BEGIN GENERATED results (note)\nold\n.. END GENERATED results\n\nEnd\n"
    done = ds.replace_generated(text, "results", "new table")
    assert "old" not in done and "new table" in done and done.endswith("End\n")
    assert ds.replace_generated(done, "results", "new table") == done
    assert ds.generated_names(done) == ["results"]


@pytest.mark.parametrize("text", [
    "no markers\n",
    ".. END GENERATED results\n.. BEGIN GENERATED results\n",
    ".. BEGIN GENERATED results\n.. BEGIN GENERATED results\n.. END GENERATED results\n",
])
def test_generated_part_fails_on_missing_or_misplaced_markers(text):
    with pytest.raises(DatasheetError):
        ds.replace_generated(text, "results", "x")


def test_list_table_and_numbers():
    table = ds.list_table(["a", "b"], [["1", ""]])
    assert table.splitlines()[-2:] == ["   * - 1", "     -  "]
    with pytest.raises(DatasheetError):
        ds.list_table(["a", "b"], [["1"]])
    assert ds.number(0.47304) == "0.473" and ds.number(13.367) == "13.37"
    assert ds.number(0.00030452) == "0.0003045" and ds.number(4.37731e-07) == "4.377e-7"


def test_result_lines_split_conditions_and_keep_corners_apart():
    found = {result.row.name: result for result in real_results()}
    lines = ds.result_lines([found["spread"], found["model"]])
    assert [line[0].endswith("(27 C)") for line in lines[:2]] == [True, False]
    assert lines[0][3:6] == ["0.4346", "0.4018", "0.473"]
    assert lines[1][3:6] == ["0.3884", "0.3589", "0.4234"]
    assert lines[2][3:6] == ["no figure", "", ""]
    sigma = ds.result_lines([found["mismatch"]])[0]
    assert sigma[0].endswith("(27 C, sigma of 30 samples)") and sigma[3:6] == ["2.735", "", ""]


# SWEEP RUNS
def write_leg(path, temp, vb):
    header = ("Title: leg\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 3\n"
              f"No. Points: {len(temp)}\nVariables:\n\t0\ttemp-sweep\tnotype\n\t1\tv(vb)\tvoltage\n"
              "\t2\tv(m0)\tvoltage\nBinary:\n")
    data = np.column_stack([temp, vb, np.zeros(len(temp))]).astype("<f8")
    path.write_bytes(header.encode() + data.tobytes())


SWEEP_LOG = "t35_err_c = 0.5\nt35_fall_c = 31.5\nt75_err_c = -0.5\nt75_fall_c = 70.5\nhyst35_mv = 7.8\nhyst75_mv = 8.1\nstep_mv = 2.0\n"


def sweep_folder(spec, corner):
    folder = spec / "sweep" / corner
    folder.mkdir(parents=True)
    for name, (temp, vb) in legs().items():
        write_leg(folder / f"{name}.raw", temp, vb)
    (folder / "command.log").write_text(SWEEP_LOG)
    return folder


def test_sweeps_read_figures_and_curves(tmp_path):
    sweep_folder(tmp_path, "tt")
    sweeps = ds.read_sweeps(tmp_path, ["tt"])
    assert sweeps["slow"] is None and sweeps["fast"] is None
    figures, curves = sweeps["tt"]
    assert figures["t75_err_c"] == -0.5 and figures["t35_fall_c"] == 31.5
    assert curves[10][0][0] == 60.0
    slope, _ = ds.straight_line(*curves[9])
    assert slope == pytest.approx(-0.0016)


def test_sweeps_fail_on_a_missing_leg_or_figure(tmp_path):
    folder = sweep_folder(tmp_path, "tt")
    (folder / "m1_down.raw").unlink()
    with pytest.raises(DatasheetError):
        ds.read_sweeps(tmp_path, ["tt"])
    folder = sweep_folder(tmp_path, "slow")
    (folder / "command.log").write_text(SWEEP_LOG.replace("hyst75_mv", "hyst_75"))
    with pytest.raises(DatasheetError):
        ds.read_sweeps(tmp_path, ["slow"])


def test_swept_corners_come_from_the_bench_logs(tmp_path):
    sweep_folder(tmp_path, "tt")
    sweep_folder(tmp_path, "fast")
    (tmp_path / "sweep" / "fast" / "command.log").write_text("sweep bench failed: m1_up: 12 of 66 points\n")
    assert ds.swept_corners(tmp_path, []) == ["tt"]
    assert ds.swept_corners(tmp_path, ["tt"]) == ["tt"]
    with pytest.raises(DatasheetError):
        ds.swept_corners(tmp_path, ["tt", "fast"])


# WHOLE DOCUMENT
def inputs_for(tmp_path, with_model):
    root = tmp_path / "root"
    for name in (ds.DOCUMENT, ds.CONFIG, ds.CORE_CONFIG, "signoff/arbeon.limits.toml", "signoff/core.limits.toml",
                 ds.PENDING, ds.REFERENCE_CONFIG):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text((ROOT / name).read_text())
    build = tmp_path / "build"
    spread = build / "signoff" / "arbeon" / "spec" / "spread"
    for corner, temp in (("tt", 27), ("tt", 105), ("slow", 27), ("slow", 105), ("fast", 27), ("fast", 105)):
        (spread / f"{corner}_temp_{temp}").mkdir(parents=True, exist_ok=True)
        (spread / f"{corner}_temp_{temp}" / "command.log").write_text("comp_mv = -5.8\ncut_mv = -14.0\n")
    found = real_results()
    curves = ds.level_curves(legs())
    sweeps = {"tt": (parse_figures(SWEEP_LOG), curves), "slow": None, "fast": (parse_figures(SWEEP_LOG), curves)}
    reference = {corner: {1.188: (608.0, 4.9), 1.2: (614.0, 5.0), 1.212: (620.0, 5.1)} for corner in ds.CORNERS}
    model = switching = None
    if with_model:
        model = ds.read_model_spread(model_spread(tmp_path / "vb_spread.csv"))
        switching = {name: np.array([34.0 + index, 36.0 - index, np.nan]) for index, name in
                     enumerate(ds.SWITCHING_HEADER[1:])}
    cards = ds.read_cards(card_file(tmp_path / "cards.csv"))
    core_rows = ds.load_rows(ds.CORE_CONFIG, ROOT)
    core = [ds.Result(core_rows[0], "met", [(Where("tt", (("temp", "27"),)), 1.02)], "extracted")]
    return ds.Inputs(root, build, [result.row for result in found], found, ds.read_pending(root / ds.PENDING),
                     "abc1234", {"sweep": "core extracted", "vb": "core extracted", "spread": "core extracted"},
                     {"checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}}}, core, reference, sweeps,
                     [610.0 + 0.1 * index for index in range(30)], "core extracted", "def5678", "fed9876", cards, model,
                     switching)


@pytest.mark.parametrize("with_model", [False, True])
def test_write_fills_every_generated_part(tmp_path, with_model):
    inputs = inputs_for(tmp_path, with_model)
    lacks = ds.write(inputs)
    text = (inputs.root / ds.DOCUMENT).read_text()
    for name in ds.generated_names(text):
        body = text.split(f".. BEGIN GENERATED {name}")[1].split(f".. END GENERATED {name}")[0]
        assert body.count("\n") > 2
    assert "sign-off run of commit abc1234" in text
    assert ("``make mc`` on commit fed9876" in text) == with_model
    assert "``make mc`` on commit abc1234" not in text
    assert "switching points at slow" in " ".join(lacks)
    assert any("supply current of the front end" in item for item in lacks)
    assert any("make mc" in item for item in lacks) != with_model
    assert "``mismatch``: 2.735 mV at tt, 27 C, sigma of 30 samples (at most 2)" in text
    for path in ds.PLOTS.values():
        assert 5_000 < (inputs.root / path).stat().st_size < 80_000
    ds.write(inputs)
    assert (inputs.root / ds.DOCUMENT).read_text() == text


def test_write_fails_on_a_document_without_its_markers(tmp_path):
    inputs = inputs_for(tmp_path, False)
    document = inputs.root / ds.DOCUMENT
    document.write_text(document.read_text().replace(".. BEGIN GENERATED plots", ".. plots"))
    with pytest.raises(DatasheetError):
        ds.write(inputs)


def test_supply_sentence_adds_the_controller_when_the_flow_gives_it(tmp_path):
    inputs = inputs_for(tmp_path, False)
    front = ds.Result(row(name="supply_current", figure=ds.SUPPLY_CURRENT, unit="uA", maximum=16.0, locked=True),
                      "met", [(Where("tt"), 13.37)], "core extracted")
    controller = ds.Result(row(name="flow_vddc", figure=ds.FLOW_CURRENT, unit="uA", maximum=0.5), "met",
                           [(Where("tt"), 0.15)], "routed logic")
    inputs.results = [front]
    lacks = []
    text = " ".join(ds.supply_sentence(inputs, lacks).split())
    assert "draws 13.37 uA" in text and "total" in text and "VDDC current" in lacks[0]
    inputs.results = [front, controller]
    lacks = []
    text = " ".join(ds.supply_sentence(inputs, lacks).split())
    assert "adds 0.15 uA" in text and "draw 13.52 uA together" in text and lacks == []


def test_bench_views_take_the_command_view_where_cells_hold_no_analog_cell(tmp_path):
    (tmp_path / "logic" / "tt").mkdir(parents=True)
    (tmp_path / "logic" / "tt" / "cells.spice").write_text("* The cells of bench logic\n")
    assert ds.bench_views(tmp_path, LIBRARY) == {"logic": "RTL"}
    (tmp_path / "settle" / "tt").mkdir(parents=True)
    (tmp_path / "settle" / "tt" / "cells.spice").write_text("* The cells of bench settle\n")
    with pytest.raises(DatasheetError):
        ds.bench_views(tmp_path, LIBRARY)
