arbeon Vb of the whole front end
.param ramp=10u cut=0 start=1
.include benches/fixture.spice
.include cells/arbeon_fe.spice
.option gear reltol=1e-4
.save v(vb) v(m0) v(m1)

.control
op
let vb_op = v(vb)
tran 0.2u 50u
meas tran vb_end find v(vb) at=50u
let vb_mv = 1000 * vb_end
let drift_mv = 1000 * abs(vb_end - vb_op)
echo "vb_mv = $&vb_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
