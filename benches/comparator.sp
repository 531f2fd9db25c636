comparator trip points, hysteresis and delay
.option gear reltol=1e-4
.param vb_mid=0.6085 span=12m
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

* VB SOURCES
* Qb's own resistance is about VT/2.6 uA, 10 kohm, and Vb carries the 2 pF sampling
* capacitor. The first input ramps down and up through the trip points, then steps
* 10 mV either side of vth for the delays.
vb_src vb_drive 0 pwl(0 {vb_mid+span} 50u {vb_mid+span} {50u+tramp} {vb_mid-span} {100u+tramp} {vb_mid-span} {100u+2*tramp} {vb_mid+span} {150u+2*tramp} {vb_mid+span} {150.1u+2*tramp} {vb_mid-10m} {250u+2*tramp} {vb_mid-10m} {250.1u+2*tramp} {vb_mid+10m} {350u+2*tramp} {vb_mid+10m})
rb vb_drive vb 10k
cb vb 0 2p

* The second input ramps the same way, and its comparator's decision raises it by
* 1.9 mV through a 1 us lag, as the Qd step raises Vb.
vb2_src vb2_drive 0 pwl(0 {vb_mid+span} 50u {vb_mid+span} {50u+tramp} {vb_mid-span} {100u+tramp} {vb_mid-span} {100u+2*tramp} {vb_mid+span})
rb2 vb2_drive vb2 10k
cb2 vb2 0 2p
rlag out2 lag 1meg
clag lag 0 1p
bstep 0 vb2 i = 0.19u*v(lag)/{vdd}

* COMPARATORS
vmeter vdd vdd_dut 0
xdut vdd_dut 0 vth35 vb pbias out comparator
xstep vdd 0 vth35 vb2 pbias out2 comparator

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

.save v(vb) v(vth35) v(vth75) i(vref_src) v(out) v(vb2) v(out2) i(vmeter)
.csparam vdd_v={vdd}
.csparam t_ramp={tramp}
.csparam vb_top={vb_mid+span}
.csparam vb_bottom={vb_mid-span}
.tran 0.2u {350u + 2*tramp}

.control
* STATIC TRIP POINTS
* A DC sweep each way, each point starting from the one before, as in a slow
* temperature sweep.
dc vb_src $&vb_top $&vb_bottom -0.05m
let vb_out_rise = -1
let half = vdd_v/2
meas dc vb_out_rise when v(out)=$&half rise=1
dc vb_src $&vb_bottom $&vb_top 0.05m
let vb_out_fall = -1
let half = vdd_v/2
meas dc vb_out_fall when v(out)=$&half fall=1
let vb_out_rise = dc1.vb_out_rise
let vth_static = v(vth35)[0]
let static_ok = 1
if vb_out_rise < 0 or vb_out_fall < 0
  let static_ok = 0
  echo "comparator: no trip in the DC sweeps"
end
let static_hyst_mv = 1000*(vb_out_fall - vb_out_rise)
let static_offset_mv = 1000*((vb_out_fall + vb_out_rise)/2 - vth_static)
set static_ok = $&static_ok
set static_hyst = $&static_hyst_mv
set static_offset = $&static_offset_mv

* RAMP AND STEPS
run
let half = vdd_v/2
let t_low = 50u + t_ramp
let t_high = 150u + 2*t_ramp
let t_step = 250u + 2*t_ramp
let ok = $static_ok

* TRIP POINTS ON THE RAMP
meas tran vth_ref find v(vth35) at=40u
meas tran vth75_ref find v(vth75) at=40u
meas tran iref find i(vref_src) at=40u
let vth35_v = vth_ref
let vth75_v = vth75_ref
let iref_ua = -1e6*iref
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(out)=$&half rise=1
meas tran t_fall when v(out)=$&half fall=1
if t_rise < 50u or t_rise > t_low + 50u or t_fall < t_low + 50u or t_fall > t_high
  let ok = 0
  echo "comparator: no trip on the ramp"
end
meas tran vb_at_rise find v(vb) at=$&t_rise
meas tran vb_at_fall find v(vb) at=$&t_fall
let trip_fall_mv = 1000*(vb_at_rise - vth_ref)
let trip_rise_mv = 1000*(vb_at_fall - vth_ref)
let hyst_mv = trip_rise_mv - trip_fall_mv
let offset_mv = (trip_rise_mv + trip_fall_mv)/2

* SUPPLY CURRENT IN BOTH STATES
let t_a = t_low - 40u
let t_b = t_high - 40u
meas tran i_high avg i(vmeter) from=$&t_a to=$&t_low
meas tran i_low avg i(vmeter) from=$&t_b to=$&t_high
let idd_ua = 1e6*max(i_high, i_low)

* DELAYS FOR 10 MV STEPS
let t_drise = -1
let t_dfall = -1
meas tran t_drise when v(out)=$&half rise=2
meas tran t_dfall when v(out)=$&half fall=2
if t_drise < t_high or t_drise > t_step or t_dfall < t_step
  let ok = 0
  echo "comparator: no edge after a step"
end
let delay_rise_us = 1e6*(t_drise - t_high - 0.1u)
let delay_fall_us = 1e6*(t_dfall - t_step - 0.1u)

* DISTURBANCE OF THE TAP
* Both comparators sit on vth35 here, so the kick is twice that of one.
meas tran vth_min min v(vth35) from=50u to=$&t_high
meas tran vth_max max v(vth35) from=50u to=$&t_high
let vth_kick_mv = 1000*max(vth_ref - vth_min, vth_max - vth_ref)

* EDGES WITH THE VB STEP FED BACK
let above = v(out2) gt half
let n = length(above)
let changes = abs(above[1,n-1] - above[0,n-2])
let step_edges = mean(changes)*(n-1)

if ok = 1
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
  echo "static_hyst_mv = $static_hyst"
  echo "static_offset_mv = $static_offset"
end
.endc
.end
