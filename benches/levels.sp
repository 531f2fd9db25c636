level shifters, both directions
.option gear reltol=1e-4

* SUPPLIES
* Each cell has its own meters so that its leakage is read alone.
vdd_src vdd 0 {vdd}
vddc_src vddc 0 {vddc}
vdown_vdd vdd vdd_down 0
vdown_vddc vddc vddc_down 0
vup_vdd vdd vdd_up 0
vup_vddc vddc vddc_up 0

* INPUTS
* A comparator output for the down shifter, the CUT pin for the up shifter, each
* through 1 kohm with 20 ns edges.
vin_down in_down_pin 0 pwl(0 0 10u 0 10.02u {vdd} 20u {vdd} 20.02u 0)
rin_down in_down_pin in_down 1k
vin_up in_up_pin 0 pwl(0 0 10u 0 10.02u {vddc} 20u {vddc} 20.02u 0)
rin_up in_up_pin in_up 1k

* CELLS
xdown vdd_down vddc_down 0 in_down out_down level_down
xup vdd_up vddc_up 0 in_up out_up level_up

* LOADS
* One thin-oxide gate on VDDC for the M bit, two steering gate drivers for CUT.
xloadn mload out_down 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xloadp mload out_down vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
cwire_down out_down 0 10f
xdrv1n d1 out_up 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrv1p d1 out_up vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2n d2 out_up 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrv2p d2 out_up vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_up out_up 0 15f

* START STATE
* The up shifter's cross-coupled pair has two states, and Newton from ngspice's own
* guesses failed at slow. Its nodes start where a low input puts them.
.nodeset v(xup.shift)=0 v(xup.shiftb)={vdd} v(out_up)=0

.save v(in_down) v(out_down) v(in_up) v(out_up) i(vdown_vdd) i(vdown_vddc) i(vup_vdd) i(vup_vddc)
.csparam vdd_v={vdd}
.csparam vddc_v={vddc}
.tran 2n 30u

.control
* optran turns off the gmin, source and transient-op stepping that ngspice runs after a
* failed Newton, so the operating point fails within ngspice's iteration limit.
optran 1 0 0 0 10u 0
run
let half_vdd = vdd_v/2
let half_vddc = vddc_v/2

* A failed measure keeps its old value, so each one starts from a sentinel and is
* checked before anything is printed. Their own lines go to /dev/null.
set measures = ( down_low0 down_high down_low1 up_low0 up_high up_low1 down_in_rise
+ down_out_rise down_in_fall down_out_fall up_in_rise up_out_rise up_in_fall up_out_fall
+ down_vdd_low down_vdd_high down_vddc_low down_vddc_high up_vdd_low up_vdd_high up_vddc_low
+ up_vddc_high )
foreach name $measures
  let $name = -1e30
end

* LEVELS IN EACH STATE
meas tran down_low0 find v(out_down) at=9u > /dev/null
meas tran down_high find v(out_down) at=19u > /dev/null
meas tran down_low1 find v(out_down) at=29u > /dev/null
meas tran up_low0 find v(out_up) at=9u > /dev/null
meas tran up_high find v(out_up) at=19u > /dev/null
meas tran up_low1 find v(out_up) at=29u > /dev/null

* DELAYS
meas tran down_in_rise when v(in_down)=$&half_vdd rise=1 > /dev/null
meas tran down_out_rise when v(out_down)=$&half_vddc rise=1 > /dev/null
meas tran down_in_fall when v(in_down)=$&half_vdd fall=1 > /dev/null
meas tran down_out_fall when v(out_down)=$&half_vddc fall=1 > /dev/null
meas tran up_in_rise when v(in_up)=$&half_vddc rise=1 > /dev/null
meas tran up_out_rise when v(out_up)=$&half_vdd rise=1 > /dev/null
meas tran up_in_fall when v(in_up)=$&half_vddc fall=1 > /dev/null
meas tran up_out_fall when v(out_up)=$&half_vdd fall=1 > /dev/null

* LEAKAGE IN BOTH STATIC STATES
meas tran down_vdd_low avg i(vdown_vdd) from=5u to=9u > /dev/null
meas tran down_vdd_high avg i(vdown_vdd) from=15u to=19u > /dev/null
meas tran down_vddc_low avg i(vdown_vddc) from=5u to=9u > /dev/null
meas tran down_vddc_high avg i(vdown_vddc) from=15u to=19u > /dev/null
meas tran up_vdd_low avg i(vup_vdd) from=5u to=9u > /dev/null
meas tran up_vdd_high avg i(vup_vdd) from=15u to=19u > /dev/null
meas tran up_vddc_low avg i(vup_vddc) from=5u to=9u > /dev/null
meas tran up_vddc_high avg i(vup_vddc) from=15u to=19u > /dev/null

let missing = 0
foreach name $measures
  if $name = -1e30
    let missing = missing + 1
  end
end
if missing > 0
  echo "levels: $&missing of the measures found nothing"
else
  let down_rise_ns = 1e9*(down_out_rise - down_in_rise)
  let down_fall_ns = 1e9*(down_out_fall - down_in_fall)
  let up_rise_ns = 1e9*(up_out_rise - up_in_rise)
  let up_fall_ns = 1e9*(up_out_fall - up_in_fall)
  let down_ok = 0
  if down_low0 < 0.1*vddc_v and down_high > 0.9*vddc_v and down_low1 < 0.1*vddc_v and down_rise_ns > 0 and down_fall_ns > 0
    let down_ok = 1
  end
  let up_ok = 0
  if up_low0 < 0.1*vdd_v and up_high > 0.9*vdd_v and up_low1 < 0.1*vdd_v and up_rise_ns > 0 and up_fall_ns > 0
    let up_ok = 1
  end
  let down_vdd_leak_na = 1e9*max(abs(down_vdd_low), abs(down_vdd_high))
  let down_vddc_leak_na = 1e9*max(abs(down_vddc_low), abs(down_vddc_high))
  let up_vdd_leak_na = 1e9*max(abs(up_vdd_low), abs(up_vdd_high))
  let up_vddc_leak_na = 1e9*max(abs(up_vddc_low), abs(up_vddc_high))
  echo "down_ok = $&down_ok"
  echo "up_ok = $&up_ok"
  echo "down_rise_ns = $&down_rise_ns"
  echo "down_fall_ns = $&down_fall_ns"
  echo "up_rise_ns = $&up_rise_ns"
  echo "up_fall_ns = $&up_fall_ns"
  echo "down_vdd_leak_na = $&down_vdd_leak_na"
  echo "down_vddc_leak_na = $&down_vddc_leak_na"
  echo "up_vdd_leak_na = $&up_vdd_leak_na"
  echo "up_vddc_leak_na = $&up_vddc_leak_na"
end
.endc
.end
