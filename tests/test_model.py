import math
from pathlib import Path

import numpy as np
import pytest

from arbeon import mc
from arbeon import model as bench
from arbeon.fit import (
    FitError,
    diode_points,
    diode_voltage,
    emission,
    fit_emission,
    fit_ipt,
    fit_line,
    fit_resistance,
    fit_saturation,
    ipt_law,
    largest_difference,
    resistance,
    saturation_shape,
    switching_temperature,
    thermal_voltage,
    trip_level,
)
from arbeon.reference import latch_holds
from arbeon.signoff_env import Bench
from arbeon.start import start_levels

ROOT = Path(__file__).resolve().parents[1]
TEMPS = np.arange(-30.0, 106.0, 5.0)


# HBT UNITS
def test_diode_points_recover_nf_and_is():
    nf = emission(TEMPS, 1.02, 2e-4)
    saturation = 1e-16 * saturation_shape(TEMPS, 2.3, 1.056, 1.02)
    i1, i2 = 1e-6 * np.ones_like(TEMPS), 3e-6 * np.ones_like(TEMPS)
    v1, v2 = diode_voltage(i1, saturation, nf, TEMPS), diode_voltage(i2, saturation, nf, TEMPS)
    found_nf, found_is = diode_points(TEMPS, v1, i1, v2, i2)
    assert found_nf == pytest.approx(nf, rel=1e-9)
    assert found_is == pytest.approx(saturation, rel=1e-6)


@pytest.mark.parametrize(
    "v2, i2",
    [([0.70], [1e-6]), ([0.70], [-1e-6]), ([0.70, 0.71], [2e-6, 2e-6]), ([math.nan], [2e-6]), ([0.60], [2e-6]), ("x", [2e-6])],
)
def test_diode_points_reject_bad_points(v2, i2):
    with pytest.raises(FitError):
        diode_points([27.0], [0.68], [1e-6], v2, i2)


def test_fit_emission_keeps_the_sign_of_tnf():
    for tnf in (2e-4, -2e-4):
        nf0, found = fit_emission(TEMPS, emission(TEMPS, 1.02, tnf))
        assert nf0 == pytest.approx(1.02, rel=1e-9)
        assert found == pytest.approx(tnf, rel=1e-6)
    with pytest.raises(FitError):
        fit_emission([27.0], [1.02])


def test_fit_saturation_recovers_the_law_and_a_shared_shape():
    saturation = 1e-16 * saturation_shape(TEMPS, 2.3, 1.056, 1.02)
    is0, xis, ea = fit_saturation(TEMPS, saturation, 1.02)
    assert (is0, xis, ea) == pytest.approx((1e-16, 2.3, 1.056), rel=1e-6)
    is0, xis, ea = fit_saturation(TEMPS, 2 * saturation, 1.02, shape=(2.3, 1.056))
    assert is0 == pytest.approx(2e-16, rel=1e-9)
    with pytest.raises(FitError):
        fit_saturation(TEMPS, -saturation, 1.02)
    with pytest.raises(FitError):
        fit_saturation([0.0, 27.0], saturation[:2], 1.02)


# RESISTORS, IPT AND THE VD LINE
def test_fit_resistance_recovers_both_coefficients():
    values = resistance(TEMPS, 90e3, -1.1e-4, 5e-7)
    assert fit_resistance(TEMPS, values) == pytest.approx((90e3, -1.1e-4, 5e-7), rel=1e-6)
    with pytest.raises(FitError):
        fit_resistance(TEMPS, -values)
    with pytest.raises(FitError):
        fit_resistance(TEMPS[:5], values)


def test_fit_ipt_finds_the_leakage():
    nf = emission(TEMPS, 1.02, 1.7e-4)
    ln_ratio = math.log(32)
    ipt = ipt_law(TEMPS, nf, ln_ratio, 90e3, -1e-4, 5.5e-7, 5e-13, 1.2)
    rpt, tc1, tc2, ileak, energy = fit_ipt(TEMPS, ipt, nf, ln_ratio)
    assert rpt == pytest.approx(90e3, rel=1e-4)
    assert tc1 == pytest.approx(-1e-4, rel=1e-2)
    assert ileak == pytest.approx(5e-13, rel=0.3)
    assert energy == pytest.approx(1.2, abs=0.03)


def test_fit_ipt_without_leakage():
    nf = emission(TEMPS, 1.02, 1.7e-4)
    ipt = ipt_law(TEMPS, nf, math.log(32), 90e3, -1e-4, 5.5e-7, 0.0, 1.2)
    rpt, tc1, tc2, ileak, _ = fit_ipt(TEMPS, ipt, nf, math.log(32))
    assert rpt == pytest.approx(90e3, rel=1e-6)
    assert ileak < 1e-16
    with pytest.raises(FitError):
        fit_ipt(TEMPS, -ipt, nf, math.log(32))


def test_fit_line_recovers_a_and_rxt():
    drop = 3 * 1e-6 * (TEMPS + 273.15) / 300.15
    vd = 0.86 * 1.2 - 170e3 * drop
    assert fit_line(vd, 1.2, drop) == pytest.approx((0.86, 170e3), rel=1e-9)
    with pytest.raises(FitError):
        fit_line(vd, 0.0, drop)
    with pytest.raises(FitError):
        fit_line(0.86 * 1.2 + 170e3 * drop, 1.2, drop)
    with pytest.raises(FitError):
        fit_line(vd[:-1], 1.2, drop)


# COMPARISON AND SWITCHING
def test_largest_difference_in_both_orders():
    assert largest_difference([1.0, 2.0, 3.0], [1.0, 2.5, 2.0]) == pytest.approx(1.0)
    assert largest_difference([1.0, 2.5, 2.0], [1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(FitError):
        largest_difference([1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(FitError):
        largest_difference([1.0, math.nan], [1.0, 2.0])


def test_trip_level_of_a_sweep():
    vin = np.arange(0.620, 0.5999, -0.001)
    vout = np.where(vin < 0.6065, 3.3, 0.0)
    assert trip_level(vin, vout, 1.65, "rise") == pytest.approx(0.6065, abs=6e-4)
    with pytest.raises(FitError):
        trip_level(vin, vout, 1.65, "fall")
    chatter = vout.copy()
    chatter[-3] = 0.0
    with pytest.raises(FitError):
        trip_level(vin, chatter, 1.65, "rise")
    with pytest.raises(FitError):
        trip_level(vin[:-1], vout, 1.65, "rise")


def test_switching_temperature_of_a_line():
    vs = 0.7 - 0.0016 * (TEMPS + 30)
    assert switching_temperature(TEMPS, vs, 0.6) == pytest.approx(32.5, abs=1e-9)
    assert math.isnan(switching_temperature(TEMPS, vs, 0.9))
    with pytest.raises(FitError):
        switching_temperature(TEMPS, vs[::-1], 0.6)
    with pytest.raises(FitError):
        switching_temperature(TEMPS[::-1], vs, 0.6)


def test_compare_picks_the_worst_m_in_either_order():
    reference = {m: (np.full(3, 0.6), np.full(3, 0.6)) for m in bench.SELECTS}
    model = {8: (np.full(3, 0.6012), np.full(3, 0.6)), 9: (np.full(3, 0.6), np.full(3, 0.6)),
             10: (np.full(3, 0.5995), np.full(3, 0.6003))}
    figures = bench.compare(model, reference)
    assert figures["vb_error_mv"] == pytest.approx(1.2)
    assert figures["vs_error_mv"] == pytest.approx(0.3)
    model[10] = (np.full(3, 0.5980), model[10][1])
    assert bench.compare(model, reference)["vb_error_mv"] == pytest.approx(2.0)


def test_switching_uses_each_m_and_level():
    vs = {m: 0.7 - 0.0016 * (TEMPS + 30) + 0.002 * (m - 8) for m in bench.SELECTS}
    trips = {"35": (0.6, 0.608, 0.604), "75": (0.54, 0.55, 0.545)}
    found = bench.switching(TEMPS, vs, trips)
    assert found["t35_rise_c"] == pytest.approx(32.5)
    assert found["t75_rise_c"] == pytest.approx(71.25)
    assert found["t75_fall_c"] == pytest.approx(66.25)
    assert found["t35_fall_c"] == pytest.approx(28.75)


def test_mirror_gains_per_m():
    into = {"i8": np.full(3, 0.16e-6), "i9": np.full(3, 0.02e-6), "i10": np.full(3, 0.02e-6)}
    tables = {}
    for m, (sel9, sel10) in bench.SELECTS.items():
        total = into["i8"] + sel9 * into["i9"] + sel10 * into["i10"]
        tables[m] = dict(into, ib=-8.02 * total, **{"is": -4.01 * total})
    gains = bench.mirror_gains(tables)
    for m in bench.SELECTS:
        assert gains[m][0] == pytest.approx(8.02)
        assert gains[m][1] == pytest.approx(4.01)
    tables[8]["i8"] = np.zeros(3)
    with pytest.raises(FitError):
        bench.mirror_gains(tables)


def test_unit_points_from_two_runs():
    temp = np.array([-30.0, 27.0, 105.0])
    nf = emission(temp, 1.02, 1.7e-4)
    saturation = 1e-16 * saturation_shape(temp, 2.3, 1.056, 1.02)
    scale = (temp + 273.15) / 300.15
    runs = []
    for level, offset in zip(bench.QB_LEVELS, bench.VD_OFFSETS):
        ib = level * bench.QB_CURRENT * scale
        vbd = 0.5 + offset
        icd = saturation * np.exp(vbd / (nf * thermal_voltage(temp)))
        runs.append({"x": temp, "level": np.full(3, level), "vb": diode_voltage(ib / 2, saturation, nf, temp),
                     "vs": diode_voltage(bench.QS_SHARE * ib, saturation, nf, temp), "vbd": np.full(3, vbd),
                     "icd8": -8 * icd, "icd9": -icd, "icd10": -icd, "irx": np.full(3, -0.5 / 80e3)})
    units = bench.unit_points(*runs)
    for device in ("qb", "qs", "qd8", "qd9", "qd10"):
        assert units[device][0] == pytest.approx(nf, rel=1e-9)
        assert units[device][1] == pytest.approx(saturation, rel=1e-6)
    assert units["rx"] == pytest.approx(80e3)
    runs[0]["irx"] = np.zeros(3)
    with pytest.raises(FitError):
        bench.unit_points(*runs)


# MODEL IN NGSPICE
def equations(parameters, temp_c, m):
    """Vb and Vs of the model's equations, written out again."""
    p = parameters
    vt = thermal_voltage(temp_c)
    ratio = (temp_c + 273.15) / 300.15
    nf = emission(temp_c, p["nf"], p["tnf"])
    shape = saturation_shape(temp_c, p["xis"], p["ea"], p["nf"])
    ipt = nf * vt * math.log(8 * p["p"]) / resistance(temp_c, p["rpt"], p["tc1"], p["tc2"])
    ipt = ipt + p["ileak"] * np.exp(p["eal"] * (ratio - 1) / vt)
    vd = p["a"] * p["vref"] - p["n"] * ipt * resistance(temp_c, p["rxt"], p["tcx1"], p["tcx2"])
    icd = m * p["is_d"] * shape * np.exp(vd / (nf * vt))
    vb = nf * vt * np.log((ipt + p["gain"] * icd) / (2 * p["is_b"] * shape))
    vs = nf * vt * np.log((p["copy_s"] * ipt + p["gain_s"] * icd) / (p["is_s"] * shape))
    return vb, vs


PARAMETERS = {
    "nf": 1.0246, "tnf": 1.77e-4, "xis": 2.23, "ea": 1.065, "is_b": 9.98e-17, "is_s": 9.98e-17, "is_d": 9.93e-17,
    "p": 4.0, "rpt": 89.78e3, "tc1": -9.9e-5, "tc2": 5.5e-7, "ileak": 5.6e-13, "eal": 1.21,
    "a": 0.8609, "vref": 1.2, "n": 3.0, "rxt": 170.1e3, "tcx1": -1.23e-4, "tcx2": 6.4e-7,
    "gain": 8.02, "gain_s": 4.01, "copy_s": 0.505,
}


def test_compiled_model_follows_its_equations(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    osdi = bench.compile_model(ROOT, tmp_path)
    other = dict(PARAMETERS, is_s=1.05 * PARAMETERS["is_s"])
    temp, runs = bench.run_model([PARAMETERS, other], osdi, tmp_path, start=-30, stop=105, step=67.5)
    assert temp == pytest.approx([-30, 37.5, 105])
    for index, parameters in enumerate((PARAMETERS, other)):
        for m in bench.SELECTS:
            vb, vs = equations(parameters, temp, m)
            assert runs[(index, m)][0] == pytest.approx(vb, abs=1e-6)
            assert runs[(index, m)][1] == pytest.approx(vs, abs=1e-6)
    step = runs[(0, 9)][0] - runs[(0, 8)][0]
    assert np.all(step > 1.2e-3) and np.all(step < 2.8e-3)


def test_compile_model_fails_without_source(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.compile_model(tmp_path, tmp_path / "out")


def test_model_deck_has_three_instances_a_set():
    text, nodes = bench.model_deck([PARAMETERS, PARAMETERS])
    assert text.count(" arbeon_vb ") == 2
    assert len([line for line in text.splitlines() if line.startswith("n")]) == 6
    assert len(nodes) == 12


# MISMATCH SWEEP
CORE = """.subckt core c1 b1 c2 b2 e2 cb cs bd cd8 cd9 cd10 rx_a rx_b vss
XQ1_0 c1 b1 vss vss npn13G2
XQ1_1 c1 b1 vss vss npn13G2
XQ2_0 c2 b2 e2 vss npn13G2
XQB_0 cb cb vss vss npn13G2
XQS_0 cs cs vss vss npn13G2
XQD8_0 cd8 bd vss vss npn13G2
XQD8_1 cd8 bd vss vss npn13G2
XQD8_2 cd8 bd vss vss npn13G2
XQD9_0 cd9 bd vss vss npn13G2
XQD10_0 cd10 bd vss vss npn13G2
XQDUM_0 vss e2 vss vss npn13G2
.ends core
"""


def test_instance_counts():
    counts = mc.instance_counts(CORE)
    assert counts == {"q1": 2, "q2": 1, "qb": 1, "qs": 1, "qd8": 3, "qd9": 1, "qd10": 1}
    with pytest.raises(FitError):
        mc.instance_counts(CORE.replace("XQS_0", "XQT_0"))


def test_instance_counts_of_the_core():
    counts = mc.instance_counts((ROOT / "cells" / "core.spice").read_text())
    assert counts == {"q1": 64, "q2": 512, "qb": 16, "qs": 8, "qd8": 64, "qd9": 8, "qd10": 8}


def test_area_sigma_of_one_instance():
    assert mc.area_sigma(2.66e-3, 1.018) == pytest.approx(0.101, abs=1e-3)
    with pytest.raises(FitError):
        mc.area_sigma(-1e-3, 1.018)


def test_draw_sets():
    counts = {"q1": 64, "q2": 512, "qb": 16, "qs": 8, "qd8": 64, "qd9": 8, "qd10": 8}
    normals = np.zeros((2, len(mc.DRAWN)))
    normals[1, mc.DRAWN.index("qb")] = 1.0
    normals[1, mc.DRAWN.index("rxt")] = -2.0
    sets = mc.draw_sets(PARAMETERS, counts, 0.1, 0.001, normals)
    assert sets[0]["a1"] == 1.0 and sets[0]["is_b"] == PARAMETERS["is_b"] and sets[0]["rxt"] == PARAMETERS["rxt"]
    assert sets[1]["is_b"] == pytest.approx(PARAMETERS["is_b"] * math.exp(0.1 / 4))
    assert sets[1]["is_s"] == PARAMETERS["is_s"]
    assert sets[1]["rxt"] == pytest.approx(PARAMETERS["rxt"] * 0.998)
    with pytest.raises(FitError):
        mc.draw_sets(PARAMETERS, counts, 0.1, 0.001, np.zeros((2, 3)))


def test_spread_ignores_missing_switches():
    assert mc.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    assert mc.spread([1.0, 2.0, math.nan, 3.0, 4.0]) == pytest.approx(1.2909944)
    with pytest.raises(FitError):
        mc.spread([1.0, math.nan])


def test_other_sigma():
    assert mc.other_sigma(1.0e-3, 1.41e-3, 0.31) == pytest.approx(math.sqrt(1.41e-3**2 - 1e-6) / 0.31)
    assert mc.other_sigma(1.5e-3, 1.41e-3, 0.31) == 0.0
    assert mc.other_sigma(1.0e-3, 1.41e-3, -0.31) == pytest.approx(math.sqrt(1.41e-3**2 - 1e-6) / 0.31)
    with pytest.raises(FitError):
        mc.other_sigma(1.0e-3, 1.41e-3, 0.0)


def test_switching_table_per_draw():
    line = 0.7 - 0.0016 * (TEMPS + 30)
    runs = {}
    for index, shift in enumerate((0.0, 0.0016)):
        for m in bench.SELECTS:
            vs = line + shift + 0.002 * (m - 8)
            runs[(index, m)] = (vs, vs)
    trips = {"35": {"rise_v": 0.6, "fall_v": 0.608}, "75": {"rise_v": 0.54, "fall_v": 0.55}}
    table = mc.switching_table(TEMPS, runs, 2, trips)
    assert table[0] == pytest.approx([32.5, 71.25, 66.25, 28.75])
    assert table[1] == pytest.approx([33.5, 72.25, 67.25, 29.75])


def test_fit_parameters_recovers_a_known_front_end():
    temp = bench.TEMPS
    truth = PARAMETERS
    nf = emission(temp, truth["nf"], truth["tnf"])
    shape = saturation_shape(temp, truth["xis"], truth["ea"], truth["nf"])
    units = {}
    for device, key, currents in (("qd8", "is_d", (0.15e-7, 0.3e-7)), ("qb", "is_b", (1.1e-6, 1.6e-6)),
                                  ("qs", "is_s", (1.1e-6, 1.6e-6))):
        saturation = truth[key] * shape
        bias = [(diode_voltage(np.full_like(temp, i), saturation, nf, temp), np.full_like(temp, i)) for i in currents]
        units[device] = (nf, saturation, bias)
    units["rx"] = resistance(temp, 78.7e3, truth["tcx1"], truth["tcx2"])
    ipt = ipt_law(temp, nf, math.log(32), truth["rpt"], truth["tc1"], truth["tc2"], truth["ileak"], truth["eal"])
    vd = truth["a"] * 1.2 - 3 * ipt * resistance(temp, truth["rxt"], truth["tcx1"], truth["tcx2"])
    ptat = {"ipt_qb": ipt, "ipt_qs": truth["copy_s"] * ipt, "vd": vd}
    gains = {m: (np.full_like(temp, truth["gain"]), np.full_like(temp, truth["gain_s"])) for m in bench.SELECTS}
    found, residuals = bench.fit_parameters(units, ptat, gains, 1.2)
    for name in ("nf", "is_b", "is_s", "is_d", "rpt", "a", "rxt", "gain", "gain_s", "copy_s"):
        assert found[name] == pytest.approx(truth[name], rel=1e-3), name
    assert found["tnf"] == pytest.approx(truth["tnf"], rel=1e-2)
    assert residuals["unit_fit_mv"] < 0.01
    assert residuals["ipt_fit_pct"] < 1e-3
    assert residuals["vd_fit_mv"] < 0.01
    ptat["vd"] = vd[:-1]
    with pytest.raises(FitError):
        bench.fit_parameters(units, ptat, gains, 1.2)


def test_table_checks_its_points(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{t:g} {0.6 - 0.001 * t:g} {t:g} {1e-6:g}\n" for t in (-30, -25, -20)))
    data = bench.table(tmp_path, "sweep.txt", ["vd", "ipt"], 3)
    assert data["vd"] == pytest.approx([0.63, 0.625, 0.62])
    with pytest.raises(bench.SpiceError):
        bench.table(tmp_path, "sweep.txt", ["vd", "ipt"], 4)
    with pytest.raises(bench.SpiceError):
        bench.table(tmp_path, "sweep.txt", ["vd"], 3)
    with pytest.raises(bench.SpiceError):
        bench.table(tmp_path, "missing.txt", ["vd", "ipt"], 3)


# BLOCK DECKS
HEADER = ".lib models.lib hbt_typ\n.temp 27\n.param vdd=3.3\n"


def fake_bench(tmp_path, netlist=""):
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)
    return Bench(HEADER, cells, tmp_path, "tt", 27.0, 3.3, 1.2, 1.2, 1)


def test_block_deck_bounds_newton_before_the_analysis(tmp_path):
    deck = bench.block_deck("title", fake_bench(tmp_path), "r1 a 0 1k", "op", hbts=["xcore.x57"])
    assert "itl1=" in deck and "itl2=" in deck and ".temp" not in deck
    control = deck.index(".control")
    optran = deck.index("optran 1 0 0 0 10u 0")
    off = deck.index("alter @q.xcore.x57.qnpn13g2[off] = 1")
    assert control < optran < off < deck.index("\nop\n")
    assert "dyngmin" not in deck
    assert "alter" not in bench.block_deck("title", fake_bench(tmp_path), "r1 a 0 1k", "op")


def test_core_hbts_walk_the_extracted_core(tmp_path):
    netlist = ".subckt core c b e vss\nX3 c b vss rsil l=40u w=1u\nX57 c b e vss npn13g2 nx=1\nX58 c b e vss npn13g2\n.ends\n"
    assert bench.core_hbts(fake_bench(tmp_path, netlist)) == ["xcore.x57", "xcore.x58"]
    with pytest.raises(bench.SpiceError):
        bench.core_hbts(fake_bench(tmp_path, netlist.replace("core", "other")))


def test_units_and_mirror_decks_are_bounded(tmp_path):
    units = bench.units_deck(fake_bench(tmp_path), ["xcore.x57"])
    assert "alter @q.xcore.x57.qnpn13g2[off] = 1" in units
    mirror = bench.mirror_deck(fake_bench(tmp_path))
    assert "dyngmin" not in mirror and bench.MIRROR_START in mirror
    assert mirror.index("optran") < mirror.index("dc temp")


# PTAT DECK
def test_ptat_levels_are_the_first_starts_at_the_deck_nodes():
    levels = bench.ptat_levels(25.0)
    assert set(levels) == set(bench.PTAT_DRIVEN.values())
    assert levels["cb"] == levels["cs"] == start_levels(25.0)["vb"]
    assert levels["pbias"] == start_levels(25.0)["xfe.pbias"]


def ascii_raw(path, rows, names=("time", "v(cb)", "v(xptat.ngate)")):
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    lines = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_settled_state_takes_the_end_once_nothing_moves(tmp_path):
    path = tmp_path / "start.raw"
    ascii_raw(path, [(28e-6, 0.611, 1.460), (30e-6, 0.612, 1.461)])
    assert bench.settled_state(path, "start") == pytest.approx({"cb": 0.612, "xptat.ngate": 1.461})
    ascii_raw(path, [(28e-6, 0.611, 1.40), (30e-6, 0.612, 1.46)])
    with pytest.raises(bench.SpiceError, match="xptat.ngate still moves by 60 mV"):
        bench.settled_state(path, "start")
    ascii_raw(path, [(30e-6, 0.612, 1.461)])
    with pytest.raises(bench.SpiceError):
        bench.settled_state(path, "start")
    with pytest.raises(bench.SpiceError):
        bench.settled_state(tmp_path / "none.raw", "start")


def test_ptat_deck_sweeps_both_ways_from_the_state(tmp_path):
    state = {"cb": 0.6118, "pbias": 2.2501, "xcore.x57.t": 0.0, "start_0": 1.0}
    deck = bench.ptat_deck(fake_bench(tmp_path), ["xcore.x57"], state)
    assert ".nodeset v(cb)=0.6118" in deck and ".nodeset v(pbias)=2.2501" in deck
    assert "xcore.x57.t" not in deck and "start_0" not in deck
    assert "dc temp 25 105 5" in deck and "dc temp 20 -30 -5" in deck
    assert deck.index("alter @q.xcore.x57.qnpn13g2[off] = 1") < deck.index("dc temp 25 105 5")


def write_table(path, x, columns):
    path.write_text("".join(" ".join(f"{t:.9g} {column[k]:.9g}" for column in columns) + "\n"
                            for k, t in enumerate(x)))


def test_measure_ptat_merges_the_sweeps_in_order(tmp_path, monkeypatch):
    def run(deck, folder, name):
        for file, first, last, step in (("ptat_up.txt", 25, 105, 5), ("ptat_down.txt", 20, -30, -5)):
            x = np.arange(first, last + step / 2, step, dtype=float)
            columns = [0.6 - 1e-3 * x, np.full_like(x, 1.46)] + [1e-6 * (1 + x / 300)] * 4 + [-3.7e-6 - 1e-9 * x]
            write_table(tmp_path / file, x, columns)

    monkeypatch.setattr(bench, "ptat_start", lambda fake: {"cb": 0.61})
    monkeypatch.setattr(bench, "run_deck", run)
    merged = bench.measure_ptat(fake_bench(tmp_path), ["xcore.x57"])
    assert merged["x"] == pytest.approx(bench.TEMPS)
    assert merged["vd"] == pytest.approx(0.6 - 1e-3 * bench.TEMPS)
    assert merged["iref"] == pytest.approx(3.7e-6 + 1e-9 * bench.TEMPS)


# COMPARATOR DECKS
def test_comparator_state_on_either_side_of_the_tap():
    above = bench.comparator_state("35", True, 3.3, 1.2)
    below = bench.comparator_state("75", False, 3.3, 1.2)
    assert above["xcmp35.sa"] < above["xcmp35.sb"] and above["c35"] == 0.0 and above["m0"] == 0.0
    assert below["xcmp75.sa"] > below["xcmp75.sb"] and below["c75"] == 3.3 and below["m1"] == 1.2
    assert below["xdown1.mid"] == 0.0 and above["xdown0.mid"] == 3.3


def test_comparator_deck_sets_the_state_past_the_trip(tmp_path):
    down = bench.comparator_deck(fake_bench(tmp_path), "35", 35.0, 1.05e-6, 1e-6, "down")
    up = bench.comparator_deck(fake_bench(tmp_path), "35", 35.0, 1.05e-6, 1e-6, "up")
    assert "v(c35)=3.3" in down and "v(c75)=0 " in down
    assert "v(c35)=0 " in up and "v(c75)=0 " in up
    assert "dc voffset 0.015 -0.015 -5e-05" in down and "dc voffset -0.015 0.015 5e-05" in up
    assert "bin vin 0 v = v(vth35) + v(offset)" in down and "vpark park 0 dc 0.9" in down
    assert down.index("optran") < down.index("dc voffset")


def test_measure_trips_adds_each_sweep_to_its_tap(tmp_path, monkeypatch):
    taps = {"35": 0.61, "75": 0.55}

    def run(deck, folder, name):
        label, sweep = name.removeprefix("model_comparator").split("_")
        side = 1 if sweep == "down" else -1
        x = np.arange(0.015, -0.015 - 2.5e-5, -5e-5) * side
        if sweep == "down":
            out = np.where(x > -0.004, 0.0, 3.3)
        else:
            out = np.where(x < 0.004, 3.3, 0.0)
        write_table(tmp_path / f"trip{label}_{sweep}.txt", x, [out, np.full_like(x, taps[label])])

    monkeypatch.setattr(bench, "run_deck", run)
    ptat = {"x": bench.TEMPS, "ipt_qb": np.full(bench.TEMPS.size, 1e-6), "iref": np.full(bench.TEMPS.size, 3e-6)}
    trips = bench.measure_trips(fake_bench(tmp_path), ptat)
    assert trips["35"] == pytest.approx((0.606, 0.614, 0.61), abs=3e-5)
    assert trips["75"] == pytest.approx((0.546, 0.554, 0.55), abs=3e-5)

    def moving(deck, folder, name):
        run(deck, folder, name)
        if name.endswith("up"):
            label = name.removeprefix("model_comparator").split("_")[0]
            path = tmp_path / f"trip{label}_up.txt"
            table = np.loadtxt(path)
            table[:, 3] += 1e-3
            path.write_text("".join(" ".join(f"{v:.9g}" for v in row) + "\n" for row in table))

    monkeypatch.setattr(bench, "run_deck", moving)
    with pytest.raises(bench.SpiceError, match="tap moved"):
        bench.measure_trips(fake_bench(tmp_path), ptat)


# TRANSISTOR REFERENCE
def test_reference_legs_leave_the_start_on_both_sides():
    assert bench.reference_legs() == [(25.0, -30.0, -5.0), (30.0, 105.0, 5.0)]
    assert bench.reference_legs(step=1.0) == [(27.0, -30.0, -1.0), (28.0, 105.0, 1.0)]
    with pytest.raises(bench.SpiceError):
        bench.reference_legs(origin=110.0)
    with pytest.raises(bench.SpiceError):
        bench.reference_legs(step=20.0)


LATCHED = {"xfe.xcmp35.sa": 0.1512, "xfe.xcmp35.sb": 0.9462, "xfe.xcmp75.sa": 1.0261, "xfe.xcmp75.sb": 0.0387}


def test_merge_legs_sorts_and_rejects_overlaps():
    cold = np.arange(25.0, -31.0, -5.0)
    hot = np.arange(30.0, 106.0, 5.0)
    temp, curves = bench.merge_legs([(cold, {"vb": 2 * cold}), (hot, {"vb": 2 * hot})])
    assert temp == pytest.approx(bench.TEMPS)
    assert curves["vb"] == pytest.approx(2 * bench.TEMPS)
    with pytest.raises(bench.SpiceError):
        bench.merge_legs([(cold, {"vb": cold}), (cold, {"vb": cold})])
    with pytest.raises(bench.SpiceError):
        bench.merge_legs([(cold, {"vb": cold}), (hot, {"xfe.vs": hot})])
    with pytest.raises(bench.SpiceError):
        bench.merge_legs([])


def line(temp, bits):
    vb = 0.7 - 1.6e-3 * (np.asarray(temp) + 30) + 2e-3 * sum(bits)
    return vb, vb + 1e-4


def test_held_curves_sweep_once_each_way(tmp_path, monkeypatch):
    calls = []

    def sweep(fake, root, state, first, last, step, bits, name, nodes=None, extra="", paths=None):
        calls.append((first, last, step, name, tuple(nodes), extra))
        temp = np.arange(first, last + step / 2, step)
        vb, vs = line(temp, bits)
        return temp, {"vb": 1, "xfe.vs": 2}, np.column_stack([temp, vb, vs])

    monkeypatch.setattr(bench, "held_sweep", sweep)
    temp, curves = bench.held_curves(fake_bench(tmp_path), tmp_path, dict(LATCHED, vb=0.6), (1, 0), "m9")
    assert [call[:4] for call in calls] == [(25.0, -30.0, -5.0, "m9_cold"), (30.0, 105.0, 5.0, "m9_hot")]
    assert calls[0][4] == bench.REFERENCE_NODES
    assert calls[0][5] == calls[1][5] == latch_holds(LATCHED)
    assert "rlatch_0 xfe.xcmp35.sa latch_0 1k" in calls[0][5]
    assert temp == pytest.approx(bench.TEMPS)
    assert curves["vb"] == pytest.approx(line(bench.TEMPS, (1, 0))[0])
    assert curves["xfe.vs"] == pytest.approx(line(bench.TEMPS, (1, 0))[1])


def test_reference_takes_one_first_start_and_moves_to_each_m(tmp_path, monkeypatch):
    calls = []

    def first_start(fake, root, temp, bits, name):
        calls.append(("start", temp, bits))
        return {"from": "start"}

    def moved_state(fake, root, state, temp, bits, name, paths=None):
        calls.append(("move", temp, bits, state["from"]))
        return {"from": f"move{bits}"}

    def held_op(fake, root, state, temp, bits, name, paths=None):
        calls.append(("op", temp, bits, state["from"]))
        return {"from": f"op{bits}"}

    def held_curves(fake, root, state, bits, name, paths=None):
        calls.append(("sweep", bits, state["from"]))
        vb, vs = line(bench.TEMPS, bits)
        return bench.TEMPS, {"vb": vb, "xfe.vs": vs}

    monkeypatch.setattr(bench, "netlist_text", lambda fake, root: "")
    monkeypatch.setattr(bench, "hbt_paths", lambda text: ["xfe.xcore.x57"])
    for name, function in (("first_start", first_start), ("moved_state", moved_state), ("held_op", held_op),
                           ("held_curves", held_curves)):
        monkeypatch.setattr(bench, name, function)
    result = bench.reference(fake_bench(tmp_path), tmp_path)
    assert calls == [
        ("start", 27.0, (0, 0)), ("sweep", (0, 0), "start"),
        ("move", 27.0, (1, 0), "start"), ("op", 27.0, (1, 0), "move(1, 0)"), ("sweep", (1, 0), "op(1, 0)"),
        ("move", 27.0, (1, 1), "op(1, 0)"), ("op", 27.0, (1, 1), "move(1, 1)"), ("sweep", (1, 1), "op(1, 1)"),
    ]
    for m, bits in bench.SELECTS.items():
        assert result[m][0] == pytest.approx(line(bench.TEMPS, bits)[0])
        assert result[m][1] == pytest.approx(line(bench.TEMPS, bits)[1])


def test_transistor_sweep_of_make_mc_runs_from_its_own_first_start(tmp_path, monkeypatch):
    calls = []
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("")

    def first_start(fake, root, temp, bits, name):
        calls.append((temp, bits))
        return {"vb": 0.6}

    def held_curves(fake, root, state, bits, name, step, nodes):
        calls.append((bits, step, nodes))
        temp = np.arange(mc.COLD, mc.HOT + step / 2, step)
        return temp[:size], {"vb": np.zeros(size)}

    monkeypatch.setattr(mc, "first_start", first_start)
    monkeypatch.setattr(mc, "held_curves", held_curves)
    size = 136
    cpu = mc.transistor_sweep(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path / "out")
    assert cpu >= 0.0
    assert calls == [(27.0, (0, 0)), ((0, 0), mc.STEP, ("vb",))]
    size = 135
    with pytest.raises(mc.SpiceError):
        mc.transistor_sweep(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path / "out")
