arbeon Vb over the supply range
.param ramp=10u cut=0 start=0
.include benches/fixture.spice
.include cells/arbeon_fe.spice
.option gear reltol=1e-4
.save v(vb) v(m0) v(m1)

.control
dc vdd_src 2.97 3.63 0.01
meas dc vb_high max v(vb)
meas dc vb_low min v(vb)
meas dc m0_high max v(m0)
meas dc m1_high max v(m1)
let dvb = 1000 * (vb_high - vb_low)
echo "dvb_mv = $&dvb"
let code = (m0_high > 0.5) + (m1_high > 0.5)
echo "code_max = $&code"
.endc
.end
