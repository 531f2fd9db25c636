comparator trip points, hysteresis and delay
.option gear reltol=1e-4
.param vs_mid=0.6085 span=12m
* Ramp rate in V/s. At 5 V/s the ramp adds about 0.2 mV to each trip point, against
* a DC sweep, through the comparator's delay near its trip point.
.param rate=5
.param tramp={2*span/rate}

* SUPPLIES AND REFERENCE
vdd_src vdd 0 {vdd}
vddc_src vddc 0 {vddc}
vref_src vref_pin 0 {vref}
rref vref_pin vref 1k
xth vref 0 vth35 vth75 thresholds

* PTAT MIRROR UNIT
* Ipt = 1 uA at 27 C, proportional to absolute temperature.
bipt pbias 0 i = 1u*(temper + 273.15)/300.15
xunit pbias pbias vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VS SOURCES
* Qs's own resistance is about VT/1.3 uA, 20 kohm, and each comparator takes Vs through
* the top's filter of about 1 Mohm and 1 pF. The first input ramps down and up through
* the trip points, then steps 10 mV either side of vth for the delays.
vs_src vs_drive 0 pwl(0 {vs_mid+span} 50u {vs_mid+span} {50u+tramp} {vs_mid-span} {100u+tramp} {vs_mid-span} {100u+2*tramp} {vs_mid+span} {150u+2*tramp} {vs_mid+span} {150.1u+2*tramp} {vs_mid-10m} {250u+2*tramp} {vs_mid-10m} {250.1u+2*tramp} {vs_mid+10m} {350u+2*tramp} {vs_mid+10m})
rs vs_drive vs 20k
xrf vs vsf 0 rhigh w=0.5u l=380u
xcf vsf 0 cap_cmim w=26u l=26u

* The second input ramps the same way, and its comparator's decision raises Vs by
* 1.9 mV through a 1 us lag, as the Qd step does.
vs2_src vs2_drive 0 pwl(0 {vs_mid+span} 50u {vs_mid+span} {50u+tramp} {vs_mid-span} {100u+tramp} {vs_mid-span} {100u+2*tramp} {vs_mid+span})
rs2 vs2_drive vs2 20k
xrf2 vs2 vsf2 0 rhigh w=0.5u l=380u
xcf2 vsf2 0 cap_cmim w=26u l=26u
rlag out2 lag 1meg
clag lag 0 1p
bstep 0 vs2 i = 0.095u*v(lag)/{vdd}

* COMPARATORS
vmeter vdd vdd_dut 0
xdut vdd_dut 0 vth35 vsf pbias out comparator
xstep vdd 0 vth35 vsf2 pbias out2 comparator

* LOADS
* Two gate drivers in the steering block and one level shifter, with its thin-oxide load.
xdrv1n d1 out 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrv1p d1 out vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2n d2 out 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrv2p d2 out vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdown vdd vddc 0 out m level_down
xloadn mload m 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xloadp mload m vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
cwire out 0 15f
xdrv3n d3 out2 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrv3p d3 out2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv4n d4 out2 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrv4p d4 out2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdown2 vdd vddc 0 out2 m2 level_down
cwire2 out2 0 15f

* START STATE
* Every operating point is Newton alone, since optran in the control block turns off the
* gmin, source and transient-op stepping that ngspice runs after a failure. Newton from
* ngspice's own guesses failed at the first sweep's first point. With the DUT's latch and
* output set near their state with the output high, which lies past the first sweep's
* trip and at the second sweep's start, both sweeps ran at every corner. With the opposite
* state set, the second sweep failed at fast. Its trip needed more than 100 iterations at
* typical, hence itl2.
.nodeset v(xdut.sa)=1 v(xdut.sb)=0.08 v(xdut.mirror)={vdd} v(xdut.outb)=0 v(out)={vdd} v(xdown.mid)=0 v(m)={vddc}
.option itl1=200 itl2=500

.save v(vs) v(vth35) v(vth75) i(vref_src) v(out) v(out2) i(vmeter)
.csparam vdd_v={vdd}
.csparam t_ramp={tramp}
.csparam vs_top={vs_mid+span}
.csparam vs_bottom={vs_mid-span}
.tran 0.2u {350u + 2*tramp}

.control
optran 1 0 0 0 10u 0

* A failed measure keeps its old value, so each one starts from a sentinel and is
* checked before anything is printed. Their own lines go to /dev/null.
set measures = ( vth_ref vth75_ref iref t_rise t_fall vs_at_rise vs_at_fall i_high i_low t_drise
+ t_dfall vth_min vth_max )
let half = vdd_v/2
let missing = 0

* STATIC TRIP POINTS
* A DC sweep each way, each point starting from the one before, as in a slow
* temperature sweep. The results are carried into the transient's plot as variables.
dc vs_src $&vs_top $&vs_bottom -0.05m
let static_rise = -1e30
meas dc static_rise when v(out)=$&half rise=1 > /dev/null
if static_rise = -1e30
  let missing = missing + 1
end
set static_rise = "$&static_rise"
dc vs_src $&vs_bottom $&vs_top 0.05m
let static_fall = -1e30
meas dc static_fall when v(out)=$&half fall=1 > /dev/null
if static_fall = -1e30
  let missing = missing + 1
end
set static_fall = "$&static_fall"
let vth_static = v(vth35)[0]
set vth_static = "$&vth_static"
set missing = "$&missing"

* RAMP AND STEPS
run
let missing = $missing
let half = vdd_v/2
let t_low = 50u + t_ramp
let t_high = 150u + 2*t_ramp
let t_step = 250u + 2*t_ramp
let t_a = t_low - 40u
let t_b = t_high - 40u
foreach name $measures
  let $name = -1e30
end

* tap voltages and reference current
meas tran vth_ref find v(vth35) at=40u > /dev/null
meas tran vth75_ref find v(vth75) at=40u > /dev/null
meas tran iref find i(vref_src) at=40u > /dev/null

* trip points on the ramp
meas tran t_rise when v(out)=$&half rise=1 > /dev/null
meas tran t_fall when v(out)=$&half fall=1 > /dev/null
meas tran vs_at_rise find v(vs) when v(out)=$&half rise=1 > /dev/null
meas tran vs_at_fall find v(vs) when v(out)=$&half fall=1 > /dev/null

* supply current in both states
meas tran i_high avg i(vmeter) from=$&t_a to=$&t_low > /dev/null
meas tran i_low avg i(vmeter) from=$&t_b to=$&t_high > /dev/null

* delays for 10 mV steps
meas tran t_drise when v(out)=$&half rise=2 > /dev/null
meas tran t_dfall when v(out)=$&half fall=2 > /dev/null

* disturbance of the tap
meas tran vth_min min v(vth35) from=50u to=$&t_high > /dev/null
meas tran vth_max max v(vth35) from=50u to=$&t_high > /dev/null

foreach name $measures
  if $name = -1e30
    let missing = missing + 1
  end
end

* EDGES IN TIME ORDER
let in_order = 0
if missing = 0
  if t_rise > 50u and t_rise < t_low + 50u and t_fall > t_low + 50u and t_fall < t_high and t_drise > t_high and t_drise < t_step and t_dfall > t_step
    let in_order = 1
  end
end

if missing > 0
  echo "comparator: $&missing of the measures found nothing"
end
if missing = 0 and in_order = 0
  echo "comparator: an edge is missing or out of its window"
end
if missing = 0 and in_order = 1
  let static_hyst_mv = 1000*($static_fall - $static_rise)
  let static_offset_mv = 1000*(($static_fall + $static_rise)/2 - $vth_static)
  let vth35_v = vth_ref
  let vth75_v = vth75_ref
  let iref_ua = -1e6*iref
  let trip_fall_mv = 1000*(vs_at_rise - vth_ref)
  let trip_rise_mv = 1000*(vs_at_fall - vth_ref)
  let hyst_mv = trip_rise_mv - trip_fall_mv
  let offset_mv = (trip_rise_mv + trip_fall_mv)/2
  let idd_ua = 1e6*max(i_high, i_low)
  let delay_rise_us = 1e6*(t_drise - t_high - 0.1u)
  let delay_fall_us = 1e6*(t_dfall - t_step - 0.1u)
  * Both comparators sit on vth35 here, so the kick is twice that of one.
  let vth_kick_mv = 1000*max(vth_ref - vth_min, vth_max - vth_ref)
  let above = v(out2) gt half
  let n = length(above)
  let changes = abs(above[1,n-1] - above[0,n-2])
  let step_edges = mean(changes)*(n-1)
  echo "vth35_v = $&vth35_v"
  echo "vth75_v = $&vth75_v"
  echo "iref_ua = $&iref_ua"
  echo "trip_fall_mv = $&trip_fall_mv"
  echo "trip_rise_mv = $&trip_rise_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "offset_mv = $&offset_mv"
  echo "idd_ua = $&idd_ua"
  echo "delay_rise_us = $&delay_rise_us"
  echo "delay_fall_us = $&delay_fall_us"
  echo "vth_kick_mv = $&vth_kick_mv"
  echo "step_edges = $&step_edges"
  echo "static_hyst_mv = $&static_hyst_mv"
  echo "static_offset_mv = $&static_offset_mv"
end
.endc
.end
