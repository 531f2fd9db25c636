arbeon Vb of the whole front end after a power-up
.param ramp=10u cut=0 start=0
.include benches/fixture.spice
.include cells/arbeon_fe.spice
.option gear reltol=1e-4 method=gear maxord=1

.control
save v(vb) v(m0) v(m1) v(vddc)

* POWER-UP
* Integrate with backward Euler (maxord=1), at about three times the cost. Second-order gear
* stopped with "timestep too small" on the self-heating HBTs in three of four mismatch draws
* at 27 C: near zero current early in the ramp, while Qd saturates before the Vd sink runs,
* or where a comparator trips during the power-up. A shorter step limit moved the failures
* but did not remove them.
tran 0.2u 100u 0 2u

* SETTLED VB
* The 35 C comparator can trip while Vb undershoots in the power-up at 27 C, and one draw
* took until 48 us to fall back to M = 8. Vb is read at 100 us, and a sample whose Vb moves
* by more than 10 uV in the last 20 us is void.
let vb_end = 1e30
let vb_high = 1e30
let vb_low = 1e30
let m0_end = 1e30
let m1_end = 1e30
let vddc_end = 1e30
meas tran vb_end find v(vb) at=100u
meas tran vb_high max v(vb) from=80u to=100u
meas tran vb_low min v(vb) from=80u to=100u
meas tran m0_end find v(m0) at=100u
meas tran m1_end find v(m1) at=100u
meas tran vddc_end find v(vddc) at=100u
if (vb_end eq 1e30) or (vb_high eq 1e30) or (vb_low eq 1e30) or (m0_end eq 1e30) or (m1_end eq 1e30) or (vddc_end eq 1e30)
  echo "error: a figure could not be measured, the transient stopped early"
  quit 1
end
let settle_uv = 1e6 * max(vb_high - vb_end, vb_end - vb_low)
if settle_uv gt 10
  echo "error: Vb moved by $&settle_uv uV in the last 20 us"
  quit 1
end

* FIGURES
let vb_mv = 1000 * vb_end
let m_code = (m0_end gt vddc_end / 2) + (m1_end gt vddc_end / 2)
echo "vb_mv = $&vb_mv"
echo "settle_uv = $&settle_uv"
echo "m_code = $&m_code"
.endc
.end
