arbeon Vb of the whole front end after a power-up
.param ramp=10u cut=0 start=0
.include benches/fixture.spice
.include cells/arbeon_fe.spice
.option gear reltol=1e-4 method=gear maxord=1

.control
save v(vb)

* POWER-UP
* Integrate with backward Euler (maxord=1), at about three times the cost. Second-order gear
* stopped with "timestep too small" on the self-heating HBTs in three of four mismatch draws
* at 27 C: near zero current early in the ramp, while Qd saturates before the Vd sink runs,
* or where a comparator trips during the power-up. A shorter step limit moved the failures
* but did not remove them.
tran 0.2u 60u 0 2u

* SETTLED VB
* Vb is within 0.01 mV of its final value about 40 us after the start at every corner, so
* the last 15 us must hold it that close or the sample is void.
let vb_end = 1e30
let vb_high = 1e30
let vb_low = 1e30
meas tran vb_end find v(vb) at=60u
meas tran vb_high max v(vb) from=45u to=60u
meas tran vb_low min v(vb) from=45u to=60u
if (vb_end eq 1e30) or (vb_high eq 1e30) or (vb_low eq 1e30)
  echo "error: Vb could not be measured, the transient stopped early"
  quit 1
end
let settle_uv = 1e6 * max(vb_high - vb_end, vb_end - vb_low)
if settle_uv gt 10
  echo "error: Vb moved by $&settle_uv uV in the last 15 us"
  quit 1
end
let vb_mv = 1000 * vb_end
echo "vb_mv = $&vb_mv"
echo "settle_uv = $&settle_uv"
.endc
.end
