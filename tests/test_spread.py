import math

import pytest

from arbeon import spread
from arbeon.measure import MeasureError
from arbeon.signoff_env import Bench
from arbeon.spice import SpiceError
from arbeon.spread import (card_difference_pct, figures, front_end_states, held_levels, ipt_copy, ptat_deck,
                           ptat_paths, ptat_state)

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerHBT.lib hbt_typ
.temp 27
"""

NETLIST = """\
.subckt core c1 b1 c2 b2 e2 cb cs bd cd8 cd9 cd10 rx_a rx_b vss
XQ1_0 c1 b1 vss vss npn13G2
X7 c2 b2 e2 vss npn13g2
X8 rx_a rx_b vss rppd l=36u w=1u
.ends
.subckt ptat vdd vss q1 q2 ipt_qb ipt_qs ipt_vd pbias nsteer
xmn1 d1 ngate q1 vss sg13_hv_nmos w=40u l=40u
.ends ptat
.subckt vd_gen vref vss nbias tap vd
xrbot0 string_tap rbot0 vss rppd w=1u l=36u
.ends vd_gen
"""

FRONT_END = {
    "vdd": 3.3, "vref": 1.199, "vb": 0.6146, "xfe.vs": 0.6147, "xfe.q1": 0.70, "xfe.q2": 0.61, "xfe.e2": 0.092,
    "xfe.nbias": 0.645, "xfe.pbias": 2.25, "xfe.nsteer": 1.46, "xfe.vd": 0.513, "xfe.tap": 0.52,
    "xfe.xptat.ngate": 1.46, "xfe.xcore.rpt_0_0": 0.08, "xfe.xvd.string_tap": 0.53, "xfe.xcore.xq1_0.t": 0.01,
    "xfe.cd8": 1.1, "xfe.xqd.sum": 2.4, "xfe.c35": 0.0, "vdd_pin": 3.3,
}


def bench(tmp_path, temp=27.0):
    return Bench(HEADER, tmp_path / "cells.spice", tmp_path, "tt", temp, 3.3, 1.2, 1.2, 1)


# CARD DIFFERENCE
def test_card_difference_in_percent_of_the_mean():
    assert card_difference_pct(1.02e-6, 1.00e-6) == pytest.approx(100 * 0.02 / 1.01)
    assert card_difference_pct(1.00e-6, 1.02e-6) == pytest.approx(100 * 0.02 / 1.01)
    assert card_difference_pct(2.0, 1.0) == pytest.approx(100 / 1.5)
    assert card_difference_pct(1.0, 1.0) == 0.0


def test_card_difference_rejects_bad_currents():
    with pytest.raises(MeasureError):
        card_difference_pct(math.nan, 1.0)
    with pytest.raises(MeasureError):
        card_difference_pct(-1.0, -1.0)
    with pytest.raises(MeasureError):
        card_difference_pct("1.0", 1.0)


# HELD LEVELS
def test_held_levels_follow_temperature_and_cut():
    assert held_levels(27, 0) == (0, 0)
    assert held_levels(60, 0) == (1, 0)
    assert held_levels(105, 0) == (1, 1)
    assert held_levels(27, 1) == (1, 0)
    assert held_levels(-30, 1) == (0, 0)
    assert held_levels(60, 1) == (1, 0)
    assert held_levels(65, 1) == (1, 1)


# PTAT DECK
def test_ptat_state_renames_the_front_end_nodes():
    assert ptat_state(FRONT_END) == {
        "vdd": 3.3, "vref": 1.199, "cs": 0.6147, "q1": 0.70, "q2": 0.61, "e2": 0.092, "nbias": 0.645,
        "pbias": 2.25, "nsteer": 1.46, "vd": 0.513, "tap": 0.52, "xptat.ngate": 1.46, "xcore.rpt_0_0": 0.08,
        "xvd.string_tap": 0.53, "xcore.xq1_0.t": 0.01,
    }


def test_ptat_state_fails_without_a_loop_node():
    with pytest.raises(SpiceError):
        ptat_state({k: v for k, v in FRONT_END.items() if k != "xfe.q2"})
    with pytest.raises(SpiceError):
        ptat_state({k: v for k, v in FRONT_END.items() if k != "xfe.vs"})
    with pytest.raises(SpiceError):
        ptat_state({})


def test_ptat_paths_name_the_core_hbts_under_the_deck_instance():
    assert ptat_paths(NETLIST) == ["xcore.xq1_0", "xcore.x7"]
    with pytest.raises(SpiceError):
        ptat_paths(NETLIST.replace("vd_gen", "other"))


def test_ptat_deck_starts_from_the_front_end_by_newton(tmp_path):
    deck = ptat_deck(HEADER, tmp_path / "cells.spice", 0.61234, -30.0, FRONT_END, ["xcore.xq1_0", "xcore.x7"])
    lines = deck.splitlines()
    assert "xptat vdd 0 q1 q2 ipt_qb cs nbias pbias nsteer ptat" in lines
    assert "xcore q1 q1 q2 q2 e2 cb cs vd qd qd qd tap vd 0 core" in lines
    assert "vqb ipt_qb 0 dc 0.612340" in lines and "vcb cb 0 dc 0.612340" in lines
    assert ".temp -30.0000" in lines and ".temp 27" not in lines
    assert ".nodeset v(xptat.ngate)=1.46" in lines and ".nodeset v(cs)=0.6147" in lines
    assert "alter @q.xcore.x7.qnpn13g2[off] = 1" in lines
    assert "optran 1 0 0 0 10u 0" in lines and "op" in lines
    assert ".option reltol=1e-4 itl1=200 itl2=100" in lines
    assert "xfe." not in deck and "xcore.xq1_0.t" not in deck and "dyngmin" not in deck
    assert lines.index("optran 1 0 0 0 10u 0") < lines.index("op")


def test_ipt_copy_reads_the_copy_and_rejects_a_dead_loop(tmp_path, monkeypatch):
    seen = []

    def run(text, folder, name):
        seen.append((name, text))
        return "iqb = 1.02091E-06\n"

    monkeypatch.setattr(spread, "run_deck", run)
    assert ipt_copy(bench(tmp_path), "hbt_wcs", FRONT_END, ["xcore.xq1_0"]) == pytest.approx(1.02091e-6)
    assert seen[0][0] == "ptat_hbt_wcs" and "cornerHBT.lib hbt_wcs" in seen[0][1]
    assert "vqb ipt_qb 0 dc 0.614600" in seen[0][1]
    monkeypatch.setattr(spread, "run_deck", lambda text, folder, name: "iqb = -2e-9\n")
    with pytest.raises(SpiceError):
        ipt_copy(bench(tmp_path), "hbt_wcs", FRONT_END, ["xcore.xq1_0"])
    monkeypatch.setattr(spread, "run_deck", lambda text, folder, name: "no figure\n")
    with pytest.raises(SpiceError):
        ipt_copy(bench(tmp_path), "hbt_wcs", FRONT_END, ["xcore.xq1_0"])


# WHOLE FRONT END
class Recorder:
    """Stand-ins for the start functions, each returning a state whose Vb names the call."""

    def __init__(self, monkeypatch, vb=0.6):
        self.calls = []
        self.vb = vb
        for name in ("first_start", "held_op", "moved_state"):
            monkeypatch.setattr(spread, name, self.point(name))
        monkeypatch.setattr(spread, "held_sweep", self.sweep)

    def state(self, label):
        return {"vb": self.vb + 0.001 * len(self.calls), "label": label}

    def point(self, kind):
        def run(bench, root, *arguments, **keywords):
            self.calls.append((kind, arguments, keywords))
            return self.state(arguments[2 if kind == "first_start" else 3])
        return run

    def sweep(self, bench, root, state, first, last, step, bits, name, **keywords):
        import numpy as np

        self.calls.append(("held_sweep", (state, first, last, step, bits, name), keywords))
        values = np.array([[first, 0.59], [last, self.vb + 0.001 * len(self.calls)]])
        return values[:, 0], {"vb": 1}, values


def test_front_end_states_make_one_first_start_and_carry_it(tmp_path, monkeypatch):
    recorder = Recorder(monkeypatch)
    states = front_end_states(bench(tmp_path, 27.0), tmp_path, ["xfe.xcore.x1"])
    kinds = [call[0] for call in recorder.calls]
    assert kinds == ["first_start", "held_sweep", "held_sweep", "moved_state", "held_op", "held_op"]

    start = recorder.calls[0]
    assert start[1][:3] == (27.0, (0, 0), "start") and "hbt_bcs" in start[2]["header"]

    # Qd in use, the second card from the first
    bcs, wcs = recorder.calls[1], recorder.calls[2]
    assert bcs[1][0]["label"] == "start" and bcs[1][1:5] == (26.99, 27.0, 0.01, (0, 0))
    assert bcs[2]["release"] == pytest.approx(26.995) and "hbt_bcs" in bcs[2]["header"]
    assert wcs[1][0] == states[("hbt_bcs", 0)] and "hbt_wcs" in wcs[2]["header"]

    # Qd cut out: one move on the first card, Newton for both
    move, first, second = recorder.calls[3:]
    state, temp, bits, name, header, params, paths = move[1]
    assert state == states[("hbt_bcs", 0)] and (temp, bits) == (27.0, (1, 0)) and "hbt_bcs" in header
    assert params["cut"] == 1 and params["start"] == 1 and paths == ["xfe.xcore.x1"]
    assert first[1][0]["label"] == "move_hbt_bcs_cut1" and first[1][3] == "fe_hbt_bcs_cut1"
    assert "hbt_bcs" in first[1][4] and first[1][5]["cut"] == 1 and first[1][2] == (1, 0)
    assert second[1][0] == states[("hbt_bcs", 1)] and second[1][3] == "fe_hbt_wcs_cut1"
    assert "hbt_wcs" in second[1][4] and second[1][5]["cut"] == 1 and second[1][2] == (1, 0)
    assert states[("hbt_bcs", 0)]["vb"] == pytest.approx(0.602)
    assert states[("hbt_wcs", 1)]["vb"] == pytest.approx(0.606)


def test_front_end_states_hold_the_hot_levels(tmp_path, monkeypatch):
    recorder = Recorder(monkeypatch)
    front_end_states(bench(tmp_path, 60.0), tmp_path, ["xfe.xcore.x1"])
    assert recorder.calls[0][1][1] == (1, 0)
    assert recorder.calls[1][1][4] == (1, 0)
    assert recorder.calls[3][1][2] == (1, 0) and recorder.calls[5][1][2] == (1, 0)
    recorder = Recorder(monkeypatch)
    front_end_states(bench(tmp_path, 65.0), tmp_path, ["xfe.xcore.x1"])
    assert recorder.calls[1][1][4] == (1, 0) and recorder.calls[3][1][2] == (1, 1) and recorder.calls[4][1][2] == (1, 1)


def test_front_end_states_fail_on_a_dead_front_end(tmp_path, monkeypatch):
    Recorder(monkeypatch, vb=0.01)
    with pytest.raises(SpiceError):
        front_end_states(bench(tmp_path), tmp_path, ["xfe.xcore.x1"])


# FIGURES
def test_figures_from_vb_and_the_copies():
    vb = {("hbt_bcs", 0): 0.6146, ("hbt_wcs", 0): 0.6202, ("hbt_bcs", 1): 0.5864, ("hbt_wcs", 1): 0.6004}
    result = figures(vb, {"hbt_bcs": 1.0209e-6, "hbt_wcs": 1.0211e-6})
    assert float(result["ratio"]) == pytest.approx(5.6 / 14.0, abs=1e-5)
    assert float(result["comp_mv"]) == pytest.approx(-5.6) and float(result["cut_mv"]) == pytest.approx(-14.0)
    assert float(result["vb_bcs_cut_v"]) == pytest.approx(0.5864) and float(result["vb_wcs_v"]) == pytest.approx(0.6202)
    assert float(result["ipt_wcs_ua"]) == pytest.approx(1.0211)
    assert float(result["ipt_card_pct"]) == pytest.approx(100 * 0.0002 / 1.021, rel=1e-3)
    assert list(result) == ["ratio", "comp_mv", "cut_mv", "vb_bcs_v", "vb_bcs_cut_v", "ipt_bcs_ua", "vb_wcs_v",
                            "vb_wcs_cut_v", "ipt_wcs_ua", "ipt_card_pct"]
    with pytest.raises(KeyError):
        figures({k: v for k, v in vb.items() if k != ("hbt_wcs", 1)}, {"hbt_bcs": 1e-6, "hbt_wcs": 1e-6})
