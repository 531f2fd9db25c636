arbeon Vb over the supply range
.param ramp=10u cut=0 start=0
.include benches/fixture.spice
.include cells/arbeon_fe.spice
.option gear reltol=1e-4 method=gear maxord=1

.control
save v(vb) v(vdd_pin)

* SUPPLY STEPS
* The fixture's own VDD source is reshaped, so its other sources and loads stay as they are:
* a power-up to 2.97 V, then 2 us edges to 3.30 V at 60 us and to 3.63 V at 100 us.
* Backward Euler for the same reason as in the vb bench.
alter @vdd_src[pwl] = [ 0 0 10u 2.97 60u 2.97 62u 3.3 100u 3.3 102u 3.63 ]
tran 0.2u 140u 0 2u

* VB AT THE END OF EACH HOLD
* Each level is read at the end of its hold, and the last 15 us of the hold must keep Vb
* within 10 uV of that reading. The supply pin is read back too, because a step that never
* happened would give a perfect figure.
let levels = 3
let ends = vector(3)
let ends[0] = 60u
let ends[1] = 100u
let ends[2] = 140u
let targets = vector(3)
let targets[0] = 2.97
let targets[1] = 3.3
let targets[2] = 3.63
let vb_hold = vector(3)
let index = 0
while index lt levels
  let tend = ends[index]
  let tstart = tend - 15u
  let vdd_end = 1e30
  meas tran vdd_end find v(vdd_pin) at=$&tend
  if abs(vdd_end - targets[index]) gt 1m
    echo "error: VDD is $&vdd_end V at $&tend s, not the step's level"
    quit 1
  end
  let vb_end = 1e30
  let vb_high = 1e30
  let vb_low = 1e30
  meas tran vb_end find v(vb) at=$&tend
  meas tran vb_high max v(vb) from=$&tstart to=$&tend
  meas tran vb_low min v(vb) from=$&tstart to=$&tend
  if (vb_end eq 1e30) or (vb_high eq 1e30) or (vb_low eq 1e30)
    echo "error: Vb could not be measured at $&tend s, the transient stopped early"
    quit 1
  end
  let settle_uv = 1e6 * max(vb_high - vb_end, vb_end - vb_low)
  if settle_uv gt 10
    echo "error: Vb moved by $&settle_uv uV in the 15 us before $&tend s"
    quit 1
  end
  let vb_hold[index] = vb_end
  let index = index + 1
end

* FIGURES
let vb_2v97_mv = 1000 * vb_hold[0]
let vb_3v30_mv = 1000 * vb_hold[1]
let vb_3v63_mv = 1000 * vb_hold[2]
let dvb_mv = 1000 * (vecmax(vb_hold) - vecmin(vb_hold))
echo "vb_2v97_mv = $&vb_2v97_mv"
echo "vb_3v30_mv = $&vb_3v30_mv"
echo "vb_3v63_mv = $&vb_3v63_mv"
echo "dvb_mv = $&dvb_mv"
.endc
.end
