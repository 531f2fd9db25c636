arbeon Vb over the supply range
.param ramp=10u cut=0 start=0
.include benches/fixture.spice
.include cells/arbeon_fe.spice
* Backward Euler: gear stopped with "timestep too small" on the self-heating HBTs during
* the power-up.
.option reltol=1e-4 method=gear maxord=1
.save v(vb) v(vdd) v(m0) v(m1) v(vddc)

* COMPARATOR OUTPUTS HELD DURING THE POWER-UP
* Both outputs are tied to VSS through 1 kohm, the level that 27 C gives, until 40 us,
* and let go over 1 us. Without the hold M glitches while Vb undershoots near 17 us.
vrelease release 0 pwl(0 1 40u 1 41u 0)
bhold35 xfe.c35 0 i=1m*v(xfe.c35)*v(release)
bhold75 xfe.c75 0 i=1m*v(xfe.c75)*v(release)

.control
* SUPPLY STEPS
* Every operating point of the whole front end starts with ngspice's junction guesses,
* which give NaN on every node, and only dynamic gmin stepping, with no bound on its
* step count, recovers from it; the dc sweep of VDD failed that way at typical. The deck
* therefore powers up once with uic at 2.97 V and steps VDD within the same transient,
* 100 us a level, at least five settling time constants of Vb.
alter @vdd_src[pwl] = [ 0 0 10u 2.97 150u 2.97 151u 3.30 250u 3.30 251u 3.63 350u 3.63 ]
tran 0.5u 350u 0 1u uic

* LEVELS AND THEIR SETTLING
* Each level is read at the end of its window; its settling is the move over the last
* 20 us, and an exponential tail of 20 us leaves less than that still to come. A failed
* meas keeps the value set before it, which the checks below reject.
let vb_2v97 = 0
let vb_3v30 = 0
let vb_3v63 = 0
let vb_2v97_before = 1
let vb_3v30_before = 1
let vb_3v63_before = 1
let vdd_2v97 = 0
let vdd_3v63 = 0
meas tran vb_2v97 find v(vb) at=150u
meas tran vb_2v97_before find v(vb) at=130u
meas tran vb_3v30 find v(vb) at=250u
meas tran vb_3v30_before find v(vb) at=230u
meas tran vb_3v63 find v(vb) at=350u
meas tran vb_3v63_before find v(vb) at=330u
meas tran vdd_2v97 find v(vdd) at=150u
meas tran vdd_3v63 find v(vdd) at=350u

* CHECKS
* Every measurement must be there and Vb must be in its working range. M is judged from
* 100 us on: after the hold lets go, the 35 C comparator can flip while Vb still recovers.
if (vb_2v97 lt 0.3) or (vb_2v97 gt 0.95) or (vb_3v30 lt 0.3) or (vb_3v30 gt 0.95) or (vb_3v63 lt 0.3) or (vb_3v63 gt 0.95)
  echo "error: Vb left its working range, the front end did not start"
  quit 1
end
if (abs(vdd_2v97 - 2.97) gt 0.01) or (abs(vdd_3v63 - 3.63) gt 0.01)
  echo "error: VDD did not reach its levels"
  quit 1
end
let m_code = (v(m0) gt v(vddc) / 2) + (v(m1) gt v(vddc) / 2)
meas tran m_code_low min m_code from=100u to=350u
meas tran m_code_high max m_code from=100u to=350u

* FIGURES
let vb_2v97_mv = 1000 * vb_2v97
let vb_3v30_mv = 1000 * vb_3v30
let vb_3v63_mv = 1000 * vb_3v63
let dvb_mv = 1000 * (max(max(vb_2v97, vb_3v30), vb_3v63) - min(min(vb_2v97, vb_3v30), vb_3v63))
let settle_uv = 1e6 * max(max(abs(vb_2v97 - vb_2v97_before), abs(vb_3v30 - vb_3v30_before)), abs(vb_3v63 - vb_3v63_before))
echo "vb_2v97_mv = $&vb_2v97_mv"
echo "vb_3v30_mv = $&vb_3v30_mv"
echo "vb_3v63_mv = $&vb_3v63_mv"
echo "dvb_mv = $&dvb_mv"
echo "settle_uv = $&settle_uv"
echo "m_code_low = $&m_code_low"
echo "m_code_high = $&m_code_high"
.endc
.end
