arbeon Vb over the supply range
.param ramp=10u cut=0 start=0
.include benches/fixture.spice
.include cells/arbeon_fe.spice
.option gear reltol=1e-4 method=gear maxord=1

.control
save v(vb) v(vdd) v(m0) v(m1) v(vddc)

* SUPPLY STEPS
* The fixture's own VDD source is reshaped, so its other sources and loads stay as they are:
* a power-up to 2.97 V, then 2 us edges to 3.30 V at 80 us and to 3.63 V at 130 us.
* Backward Euler for the same reason as in the vb bench.
alter @vdd_src[pwl] = [ 0 0 10u 2.97 80u 2.97 82u 3.3 130u 3.3 132u 3.63 ]
tran 0.2u 180u 0 2u

* VB AT THE END OF EACH HOLD
* Each level is read at the end of its hold, and the last 20 us of the hold must keep Vb
* within 10 uV of that reading. VDD is read back too, because a step that never
* happened would give a perfect figure.
let levels = 3
let ends = vector(3)
let ends[0] = 80u
let ends[1] = 130u
let ends[2] = 180u
let targets = vector(3)
let targets[0] = 2.97
let targets[1] = 3.3
let targets[2] = 3.63
let vb_hold = vector(3)
let m_hold = vector(3)
let index = 0
while index lt levels
  let tend = ends[index]
  let tstart = tend - 20u
  let vdd_end = 1e30
  let vb_end = 1e30
  let vb_high = 1e30
  let vb_low = 1e30
  let m0_end = 1e30
  let m1_end = 1e30
  let vddc_end = 1e30
  meas tran vdd_end find v(vdd) at=$&tend
  meas tran vb_end find v(vb) at=$&tend
  meas tran vb_high max v(vb) from=$&tstart to=$&tend
  meas tran vb_low min v(vb) from=$&tstart to=$&tend
  meas tran m0_end find v(m0) at=$&tend
  meas tran m1_end find v(m1) at=$&tend
  meas tran vddc_end find v(vddc) at=$&tend
  if (vdd_end eq 1e30) or (vb_end eq 1e30) or (vb_high eq 1e30) or (vb_low eq 1e30) or (m0_end eq 1e30) or (m1_end eq 1e30) or (vddc_end eq 1e30)
    echo "error: a figure could not be measured at $&tend s, the transient stopped early"
    quit 1
  end
  if abs(vdd_end - targets[index]) gt 1m
    echo "error: VDD is $&vdd_end V at $&tend s, not the step's level"
    quit 1
  end
  let settle_uv = 1e6 * max(vb_high - vb_end, vb_end - vb_low)
  if settle_uv gt 10
    echo "error: Vb moved by $&settle_uv uV in the 20 us before $&tend s"
    quit 1
  end
  let vb_hold[index] = vb_end
  let m_hold[index] = (m0_end gt vddc_end / 2) + (m1_end gt vddc_end / 2)
  let index = index + 1
end

* FIGURES
let vb_2v97_mv = 1000 * vb_hold[0]
let vb_3v30_mv = 1000 * vb_hold[1]
let vb_3v63_mv = 1000 * vb_hold[2]
let dvb_mv = 1000 * (vecmax(vb_hold) - vecmin(vb_hold))
let m_code_low = vecmin(m_hold)
let m_code_high = vecmax(m_hold)
echo "vb_2v97_mv = $&vb_2v97_mv"
echo "vb_3v30_mv = $&vb_3v30_mv"
echo "vb_3v63_mv = $&vb_3v63_mv"
echo "dvb_mv = $&dvb_mv"
echo "m_code_low = $&m_code_low"
echo "m_code_high = $&m_code_high"
.endc
.end
