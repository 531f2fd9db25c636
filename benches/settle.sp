arbeon settling after a 10 us supply ramp
.param ramp=10u cut=0 start=0
.include benches/fixture.spice
.include cells/arbeon_fe.spice
* Backward Euler: gear stopped with "timestep too small" in Q2 at the end of the ramp
* once the PTAT's gate lines grew fourfold. KLU cut a fifth of the run but moved the
* largest Vce at slow by 0.1 mV, where the steps fall on its peak, so it is left out.
.option reltol=1e-4 method=gear maxord=1
.save v(vb) v(xfe.q1) v(xfe.q2) v(xfe.e2) v(xfe.cd8) v(xfe.cd9) v(xfe.cd10) i(vdd_src) i(vddc_src)

.control
* POWER-UP FROM ZERO
* uic starts every node at 0 V, where the supplies start, so the run needs no operating
* point. One at zero supplies met NaN in the HBT self-heating and needed gmin stepping.
* Most of the run is the loop's start between 10 and 20 us, where the error control sets
* the step, and the 2 us largest step only spaces the settled tail.
tran 0.2u 400u 0 2u uic

* SETTLING, 200 US AFTER THE RAMP
meas tran vb_end find v(vb) at=400u
meas tran vb_high max v(vb) from=210u to=400u
meas tran vb_low min v(vb) from=210u to=400u
let err = 1000 * max(vb_high - vb_end, vb_end - vb_low)
echo "err_mv = $&err"

* SUPPLY CURRENT AT THE END
meas tran idd avg i(vdd_src) from=380u to=400u
meas tran iddc avg i(vddc_src) from=380u to=400u
let isupply = -1e6 * (idd + iddc)
echo "isupply_ua = $&isupply"

* HBT COLLECTOR-EMITTER VOLTAGE
meas tran vce_q1 max v(xfe.q1)
let q2_vce = v(xfe.q2) - v(xfe.e2)
meas tran vce_q2 max q2_vce
meas tran vce_qb max v(vb)
meas tran vce_qd8 max v(xfe.cd8)
meas tran vce_qd9 max v(xfe.cd9)
meas tran vce_qd10 max v(xfe.cd10)
let vce = max(max(max(vce_q1, vce_q2), max(vce_qb, vce_qd8)), max(vce_qd9, vce_qd10))
echo "vce_max_v = $&vce"
let vb_v = vb_end
echo "vb_final_v = $&vb_v"
.endc
.end
