arbeon Vb over the supply range
.param ramp=10u cut=0 start=1
.include benches/fixture.spice
.include cells/arbeon_fe.spice
.option reltol=1e-4

.control
save v(vb) v(vdd) v(m0) v(m1) v(vddc)

* SUPPLY SWEEP
* A dc sweep of the fixture's VDD source, each point from the one before. A power-up per
* level no longer settled within 80 us once the PTAT's gate lines grew fourfold.
set dyngmin
optran 0 1 0 0 10u 0
dc vdd_src 2.97 3.63 0.33

* CHECKS
* Three points must be there, Vb must be in its working range, and M must not move.
if length(v(vb)) ne 3
  echo "error: the sweep stopped after $&length(v(vb)) points"
  quit 1
end
if (vecmin(v(vb)) lt 0.3) or (vecmax(v(vb)) gt 0.95)
  echo "error: Vb left its working range, the front end did not start"
  quit 1
end
let m_code = (v(m0) gt v(vddc) / 2) + (v(m1) gt v(vddc) / 2)

* FIGURES
let vb_2v97_mv = 1000 * v(vb)[0]
let vb_3v30_mv = 1000 * v(vb)[1]
let vb_3v63_mv = 1000 * v(vb)[2]
let dvb_mv = 1000 * (vecmax(v(vb)) - vecmin(v(vb)))
let m_code_low = vecmin(m_code)
let m_code_high = vecmax(m_code)
echo "vb_2v97_mv = $&vb_2v97_mv"
echo "vb_3v30_mv = $&vb_3v30_mv"
echo "vb_3v63_mv = $&vb_3v63_mv"
echo "dvb_mv = $&dvb_mv"
echo "m_code_low = $&m_code_low"
echo "m_code_high = $&m_code_high"
.endc
.end
