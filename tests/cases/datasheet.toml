# Figures for the datasheet that no sign-off row gives: Vb and the VREF current with
# VREF moved by 1% each way, and Vb(T) at the three HBT cards with M held at each level
# and with Qd cut out. Kept out of signoff/ so that CI does not run it. Library,
# core layout key, options and corners are copied from signoff/arbeon.toml and
# signoff/arbeon.limits.toml, and tests/test_datasheet.py holds them equal.

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "arbeon is an analog front end with no timing views: these rows only measure the whole front end for its datasheet"

[library]
cells = ["core", "ptat", "vd_gen", "qd_switch", "comparator", "thresholds", "level_down", "level_up"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[spice]
options = "reltol=1e-4"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddc = 1.2, vref = 1.2}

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
name = "fast"
process = "ff"
vdd = 3.63
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddc = 1.32, vref = 1.2}

# WHOLE FRONT END
[[bench]]
name = "reference"
command = "/usr/bin/python3 -m arbeon.reference"
cell = ["core", "ptat", "vd_gen", "qd_switch", "comparator", "thresholds", "level_down", "level_up"]

# MEASURED ROWS
# The VREF rows are stretch rows because signoff asks every other row for a limit, and
# these only measure. The card rows hold the held curves to the specification's spread
# limit, so the configuration has a binding row, which signoff requires.
[[spec]]
name = "vref_vb"
figure = "reference.vb_mv"
unit = "mV"
at = {vref = [1.188, 1.2, 1.212]}
stretch = true
about = "Vb with VREF at 1.188, 1.2 and 1.212 V"

[[spec]]
name = "vref_load"
figure = "reference.iref_ua"
unit = "uA"
at = {vref = [1.188, 1.2, 1.212]}
stretch = true
about = "current drawn from VREF"

[[bench]]
name = "cards"
command = "/usr/bin/python3 -m arbeon.reference cards"
cell = ["core", "ptat", "vd_gen", "qd_switch", "comparator", "thresholds", "level_down", "level_up"]

[[spec]]
name = "cards_ratio"
figure = "cards.ratio_27"
corners = ["tt"]
reason = "the bench sweeps temperature at typical MOS, resistors and supply, and sets the HBT card itself"
max = 0.5
about = "spread ratio at 27 C from the held curves at the HBT cards"

[[spec]]
name = "cards_ratio_hot"
figure = "cards.ratio_105"
corners = ["tt"]
reason = "the bench sweeps temperature at typical MOS, resistors and supply, and sets the HBT card itself"
max = 0.5
about = "spread ratio at 105 C from the held curves at the HBT cards"
