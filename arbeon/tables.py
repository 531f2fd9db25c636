"""Sizing tables: sg13_hv gm/ID sweeps, npn13G2 Vbe against Ic, Vbe mismatch and run time.

`python3 -m arbeon.tables --out build/tables` writes one .npz file per table and summary.txt.
"""

import argparse
import time
from pathlib import Path

import numpy as np

from arbeon.spice import SpiceError, kit_root, read_wrdata, run_deck

LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
TEMPERATURES = (-30, 27, 105)
CARDS = ("hbt_typ", "hbt_bcs", "hbt_wcs")
SEEDS = range(1, 31)
VDS = 1.0
DELTA_VDS = 0.05


def models():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def mos_deck(kind, length_um, vds):
    sign = -1 if kind == "pmos" else 1
    device = f"sg13_hv_{kind}"
    width = 10.0
    return f"""{kind} gm/ID sweep
.lib {models() / 'cornerMOShv.lib'} mos_tt
vd d 0 {sign * vds}
vg g 0 0
xm d g 0 0 {device} w={width}u l={length_um}u as={width * 0.34:.3f}p ad={width * 0.34:.3f}p ps={2 * (width + 0.34):.2f}u pd={2 * (width + 0.34):.2f}u
.control
dc vg 0 {sign * 3.3} {sign * 0.005}
wrdata mos.txt i(vd)
.endc
.end
"""


def gm_id_table(kind, folder):
    """gm/ID, ID/W, Vdsat and gds against Vgs for each length, at Vds = 1 V."""
    width = 10e-6
    result = {"length_um": np.array(LENGTHS_UM)}
    rows = {"gm_id": [], "id_w": [], "vdsat": [], "gds": []}
    vgs = None
    for length in LENGTHS_UM:
        currents = []
        for vds in (VDS, VDS + DELTA_VDS):
            run_deck(mos_deck(kind, length, vds), folder, "mos")
            table = read_wrdata(folder / "mos.txt", ("id",))
            currents.append(np.abs(table["id"]))
            vgs = np.abs(table["x"])
        current, current_high = currents
        current = np.maximum(current, 1e-18)
        gm = np.gradient(current, vgs)
        gm_id = gm / current
        rows["gm_id"].append(gm_id)
        rows["id_w"].append(current / width)
        rows["vdsat"].append(2.0 / np.maximum(gm_id, 1e-3))
        rows["gds"].append((current_high - current) / DELTA_VDS)
    result["vgs"] = vgs
    for name, values in rows.items():
        result[name] = np.array(values)
    return result


def vbe_deck(card, instances, seed=None, mismatch=False):
    section = f"{card}_mismatch" if mismatch else card
    seed_line = f".option seed={seed}" if seed is not None else ""
    diodes = "\n".join(f"xq{i} b b 0 0 npn13G2" for i in range(instances))
    sweeps = "\n".join(
        f"set temp = {temp}\ndc ib 1n 10u 1n\nwrdata vbe_{temp}.txt v(b)" for temp in TEMPERATURES
    )
    return f"""npn13G2 Vbe against Ic
.lib {models() / 'cornerHBT.lib'} {section}
{seed_line}
ib 0 b 1u
{diodes}
.control
{sweeps}
.endc
.end
"""


def vbe_table(folder):
    """Vbe of one diode-connected instance against its current, each temperature and card."""
    result = {"temperature_c": np.array(TEMPERATURES)}
    for card in CARDS:
        run_deck(vbe_deck(card, 1), folder, f"vbe_{card}")
        curves = []
        for temp in TEMPERATURES:
            table = read_wrdata(folder / f"vbe_{temp}.txt", ("vbe",))
            curves.append(table["vbe"])
            result["ic"] = table["x"]
        result[card] = np.array(curves)
    return result


def mismatch_deck(instances, seed):
    diodes = "\n".join(f"xq{i} b b 0 0 npn13G2" for i in range(instances))
    return f"""npn13G2 Vbe mismatch
.lib {models() / 'cornerHBT.lib'} hbt_typ_mismatch
.option seed={seed}
.temp 27
ib 0 b {instances * 0.1}u
{diodes}
.control
op
let vbe = v(b)
echo "vbe = $&vbe"
.endc
.end
"""


def vbe_sigma(instances, folder):
    """Sample sigma of Vbe over the fixed seeds, at 0.1 uA per instance and 27 C."""
    values = []
    for seed in SEEDS:
        log = run_deck(mismatch_deck(instances, seed), folder, "mismatch")
        found = [line for line in log.splitlines() if line.startswith("vbe = ")]
        if not found:
            raise SpiceError(f"no Vbe printed for seed {seed}")
        values.append(float(found[-1].split("=")[1]))
    values = np.array(values)
    return values, float(np.std(values, ddof=1))


def core_op_seconds(folder, root):
    deck = f"""core operating point
.lib {models() / 'cornerHBT.lib'} hbt_typ
.lib {models() / 'cornerRES.lib'} res_typ
.include {root / 'cells' / 'core.spice'}
vc1 c1 0 0.8
vc2 c2 0 0.8
vb b 0 0.72
vcb cb 0 0.62
vcs cs 0 0.62
vbd bd 0 0.51
vcd cd 0 0.8
vrx rx_a 0 1.0
xcore c1 b c2 b e2 cb cs bd cd cd cd rx_a 0 0 core
.control
op
.endc
.end
"""
    start = time.perf_counter()
    run_deck(deck, folder, "core_op")
    return time.perf_counter() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    work = out / "runs"
    work.mkdir(parents=True, exist_ok=True)
    root = Path.cwd()

    for kind in ("nmos", "pmos"):
        np.savez(out / f"hv_{kind}.npz", **gm_id_table(kind, work))
    np.savez(out / "npn13g2_vbe.npz", **vbe_table(work))

    sigma = {}
    draws = {}
    for instances in (1, 8):
        draws[instances], sigma[instances] = vbe_sigma(instances, work)
    np.savez(out / "vbe_mismatch.npz", one=draws[1], eight=draws[8], seeds=np.array(list(SEEDS)))
    seconds = core_op_seconds(work, root)

    summary = [
        f"vbe_sigma_1_mv = {1000 * sigma[1]:.4f}",
        f"vbe_sigma_8_mv = {1000 * sigma[8]:.4f}",
        f"sigma_ratio = {sigma[1] / sigma[8]:.4f}",
        f"core_op_s = {seconds:.3f}",
    ]
    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
