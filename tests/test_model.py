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
