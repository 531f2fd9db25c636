# Crossings run: each block's shortest bench once, outside CI, at the crossings
# that the specification's ranges allow. Kept out of signoff/ so that CI does not
# run it. Limits, benches and rows are copied from signoff/arbeon.limits.toml and
# signoff/arbeon.toml.

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "arbeon is an analog front end with no timing views: these rows judge its block benches at the crossings"

[library]
cells = ["core", "ptat", "vd_gen", "qd_switch", "comparator", "thresholds", "level_down", "level_up"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[spice]
options = "reltol=1e-4"

# CROSSINGS
[[corner]]
name = "slow"
process = "ss"
vdd = 2.97
temp = -30
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddc = 1.08, vref = 1.2}

[[corner]]
name = "fast_low"
process = "ff"
vdd = 2.97
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddc = 1.08, vref = 1.2}

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 3.3
temp = 27
res = "wcs"
hbt = "wcs"
params = {vddc = 1.2, vref = 1.2}

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 3.3
temp = 27
res = "bcs"
hbt = "bcs"
params = {vddc = 1.2, vref = 1.2}

# BLOCK BENCHES
[[bench]]
name = "startup"
deck = "benches/startup.sp"
as_printed = ["startup_na"]

[[bench]]
name = "ptat"
deck = "benches/ptat.sp"
as_printed = ["copy_vd_pct"]

[[bench]]
name = "vd_gen"
deck = "benches/vd_gen.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"
as_printed = ["vth35_v", "vth75_v", "iref_ua", "trip_fall_mv", "trip_rise_mv", "hyst_mv", "offset_mv", "idd_ua",
              "delay_rise_us", "delay_fall_us", "vth_kick_mv", "step_edges", "static_offset_mv"]

[[bench]]
name = "levels"
deck = "benches/levels.sp"
as_printed = ["down_rise_ns", "down_fall_ns", "up_rise_ns", "up_fall_ns",
              "down_vdd_leak_na", "down_vddc_leak_na", "up_vdd_leak_na", "up_vddc_leak_na"]

[[bench]]
name = "qd_switch"
deck = "benches/qd_switch.sp"
as_printed = ["vb_v", "vb_cut_v", "step_89_mv", "step_910_mv", "return_mv", "vs_vb_mv", "mirror_gain", "mirror_gain_m10",
              "mirror_gain_qs_m10", "iout_m8_ua", "iout_m10_ua", "iout_cut_na", "icell_ua", "incas_na", "qd_vcb_min_v",
              "qd_vce_max_v", "ncas_glitch_mv", "settle_err_mv", "settle_us"]

# ROWS FROM THE LOCKED SPECIFICATION
[[spec]]
name = "startup"
figure = "startup.ipt_ua"
min = 0.5
unit = "uA"
at = {tramp = ["10u", "1m"]}
about = "PTAT current 100 us after a 10 us and after a 1 ms supply ramp: the self-biased core leaves its zero state"

# ROWS FROM THE PROJECT CONFIGURATION
[[spec]]
name = "startup_off"
figure = "startup.startup_na"
max = 10
unit = "nA"
at = {tramp = ["10u", "1m"]}
about = "start-up branch current 100 us after the ramp"

[[spec]]
name = "ptat_copy"
figure = "ptat.copy_vd_pct"
min = -0.05
max = 0.05
unit = "%"
about = "Ipt copy into the Vd sink's diode against the current through Rpt, after a power-up"

[[spec]]
name = "sink_headroom"
figure = "vd_gen.sink_headroom_v"
min = 0.1
unit = "V"
about = "Vds - Vdsat of the Vd sink, lowest over -30 to 105 C"

[[spec]]
name = "vd_node"
figure = "vd_gen.rnode_kohm"
max = 300
unit = "kohm"
about = "resistance of the Vd node, so Qd's base current moves Vd by less than 1 mV"

[[spec]]
name = "comparator_hysteresis"
figure = "comparator.static_hyst_mv"
min = 4.0
unit = "mV"
about = "comparator hysteresis at the 35 C tap from DC sweeps, at least twice the 1.9 to 2.1 mV Vb step of an M change"

[[spec]]
name = "level_down"
figure = "levels.down_ok"
min = 1
about = "M shifter reaches 10% and 90% of VDDC and switches both ways, on a comparator's output"

[[spec]]
name = "level_up"
figure = "levels.up_ok"
min = 1
about = "CUT shifter reaches 10% and 90% of VDD and switches both ways, on the steering drivers"

[[spec]]
name = "qs_mirror_gain"
figure = "qd_switch.mirror_gain_qs"
min = 3.92
max = 4.08
about = "Qd mirror gain into Qs at M = 8; 2% moves Vs by about 0.3 mV, half the switching budget for mirror and MOS corners"
