core bench: Ipt that Q1, Q2 and Rpt set with Q1's current forced to 4 times Q2's
.option reltol=1e-4

* 4:1 FORCING
* Q2's current rises until Q1 and Q2 plus Rpt reach one voltage, as the PTAT loop's
* NMOS pair makes them; Q1 takes four times that current. The loop also holds at zero
* current, so 1 nA starts it, which moves Ipt by 1 nV over 1 A/V.
gloop 0 loop c1 c2 1
istart 0 loop dc 1n
vipt loop c2 0
fq1 0 q1_feed vipt 4
viq1 q1_feed c1 0

* OTHER PORTS AT WORKING LEVELS
ivb 0 cb dc 2.6u
ivs 0 cs dc 1.3u
vbd bd 0 dc 0.5
vcd8 cd8 0 dc 0.8
vcd9 cd9 0 dc 0.8
vcd10 cd10 0 dc 0.8
vrxa rx_a 0 dc 0.9
vrxb rx_b 0 dc 0.5

* DEVICE UNDER TEST
xcore c1 c1 c2 c2 e2 cb cs bd cd8 cd9 cd10 rx_a rx_b 0 core

.nodeset v(c1)=0.75 v(c2)=0.67 v(e2)=0.09

.control
* optran turns off the gmin, source and transient-op stepping that ngspice runs after a
* failed Newton, so the operating point fails within ngspice's iteration limit.
optran 1 0 0 0 10u 0
op
let ipt_ua = 1e6 * i(vipt)
let ratio = i(viq1) / i(vipt)
let vbe_diff_mv = 1e3 * (v(c1) - v(c2) + v(e2))
echo "ipt_ua = $&ipt_ua"
echo "q1_ratio = $&ratio"
echo "dvbe_mv = $&vbe_diff_mv"
.endc
.end
