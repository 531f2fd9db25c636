vd_gen line against the need of one Qd group
.option gear reltol=1e-4
* Each sweep's first point gets 200 Newton iterations and each further point 100, and
* optran in the control block turns off gmin, source and transient-op stepping, so an
* operating point that does not converge stops the deck at once.
.option itl1=200 itl2=100

* SUPPLIES AND REFERENCE
vdd_src vdd 0 dc {vdd}
vref_src vref_pin 0 dc {vref}
rref vref_pin vref 1k

* PTAT AND CORE
* The PTAT cell feeds the line through its own Ipt copy, as in the front end. The ammeter
* vq2 reads the current through Rpt, which ipt carries as a voltage for the need below.
xptat vdd 0 q1 q2 cb cs nbias pbias nsteer ptat
vq1 q1 q1_core 0
vq2 q2 q2_core 0
xcore q1_core q1_core q2_core q2_core e2 cb cs vd cd8 cd9 cd10 tap vd 0 core
bipt ipt 0 v = i(vq2)
ccb cb 0 2p

* QD COLLECTORS
* NMOS cascodes on the PTAT's steering bias hold the collectors where qd_switch puts them.
vam8 vdd d8 dc 0
xcas8 d8 nsteer cd8 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as qd_switch's group 8 pair
xcas9 vdd nsteer cd9 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as group 9
xcas10 vdd nsteer cd10 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as group 10

* DEVICE UNDER TEST
xvd vref 0 nbias tap vd vd_gen
* NODE RESISTANCE PROBE
* 10 nA into vd at every other point of the sweeps below (27 C plus an odd multiple of
* 3 C), so no second sweep needs an operating point of its own: at slow one from zero
* failed with the probe set.
bprobe 0 vd i = 5n * (1 - cos(3.14159265358979 * (temper - 27) / 3))

* NEED OF ONE QD GROUP
* A 64-instance copy of Qd8 is forced with 0.19*Ipt at its collector, and its base sits
* below the collector by cd8's collector-base voltage, so its base voltage is the line
* that vd must follow. The copy is diode-connected through that level, with no servo,
* because a servo on its base found no operating point at slow on the extracted core.
* The level supplies the base current, so the collector carries 0.19*Ipt exactly.
* At the slow and fast HBT cards the need is moved back by nf*VT*ln(vbic_is), so vd is
* judged against the typical card's need. Ipt still follows the resistor corner there,
* which moves the need by nf*VT*ln(Ipt/Ipt_tt), about 3 mV, so vd_err_mv is a design
* figure at tt only.
gneed 0 colr ipt 0 0.19
bbase needcard 0 v = v(colr) - v(cd8) + v(vd)
bneedtt need 0 v = v(needcard) + 1.018*(1 + 1.5e-4*(temper - 27)) * 8.617333e-5*(temper + 273.15) * ln(vbic_is)
xneed0 colr needcard 0 0 npn13G2
xneed1 colr needcard 0 0 npn13G2
xneed2 colr needcard 0 0 npn13G2
xneed3 colr needcard 0 0 npn13G2
xneed4 colr needcard 0 0 npn13G2
xneed5 colr needcard 0 0 npn13G2
xneed6 colr needcard 0 0 npn13G2
xneed7 colr needcard 0 0 npn13G2
xneed8 colr needcard 0 0 npn13G2
xneed9 colr needcard 0 0 npn13G2
xneed10 colr needcard 0 0 npn13G2
xneed11 colr needcard 0 0 npn13G2
xneed12 colr needcard 0 0 npn13G2
xneed13 colr needcard 0 0 npn13G2
xneed14 colr needcard 0 0 npn13G2
xneed15 colr needcard 0 0 npn13G2
xneed16 colr needcard 0 0 npn13G2
xneed17 colr needcard 0 0 npn13G2
xneed18 colr needcard 0 0 npn13G2
xneed19 colr needcard 0 0 npn13G2
xneed20 colr needcard 0 0 npn13G2
xneed21 colr needcard 0 0 npn13G2
xneed22 colr needcard 0 0 npn13G2
xneed23 colr needcard 0 0 npn13G2
xneed24 colr needcard 0 0 npn13G2
xneed25 colr needcard 0 0 npn13G2
xneed26 colr needcard 0 0 npn13G2
xneed27 colr needcard 0 0 npn13G2
xneed28 colr needcard 0 0 npn13G2
xneed29 colr needcard 0 0 npn13G2
xneed30 colr needcard 0 0 npn13G2
xneed31 colr needcard 0 0 npn13G2
xneed32 colr needcard 0 0 npn13G2
xneed33 colr needcard 0 0 npn13G2
xneed34 colr needcard 0 0 npn13G2
xneed35 colr needcard 0 0 npn13G2
xneed36 colr needcard 0 0 npn13G2
xneed37 colr needcard 0 0 npn13G2
xneed38 colr needcard 0 0 npn13G2
xneed39 colr needcard 0 0 npn13G2
xneed40 colr needcard 0 0 npn13G2
xneed41 colr needcard 0 0 npn13G2
xneed42 colr needcard 0 0 npn13G2
xneed43 colr needcard 0 0 npn13G2
xneed44 colr needcard 0 0 npn13G2
xneed45 colr needcard 0 0 npn13G2
xneed46 colr needcard 0 0 npn13G2
xneed47 colr needcard 0 0 npn13G2
xneed48 colr needcard 0 0 npn13G2
xneed49 colr needcard 0 0 npn13G2
xneed50 colr needcard 0 0 npn13G2
xneed51 colr needcard 0 0 npn13G2
xneed52 colr needcard 0 0 npn13G2
xneed53 colr needcard 0 0 npn13G2
xneed54 colr needcard 0 0 npn13G2
xneed55 colr needcard 0 0 npn13G2
xneed56 colr needcard 0 0 npn13G2
xneed57 colr needcard 0 0 npn13G2
xneed58 colr needcard 0 0 npn13G2
xneed59 colr needcard 0 0 npn13G2
xneed60 colr needcard 0 0 npn13G2
xneed61 colr needcard 0 0 npn13G2
xneed62 colr needcard 0 0 npn13G2
xneed63 colr needcard 0 0 npn13G2

* START
* The loop also holds at zero current in dc, and Newton from ngspice's own junction
* guesses meets NaN in the HBT self-heating at some temperatures. With every node of the
* loop, the Vd line and the need set near its working level, Newton converged at every
* corner from -12 to 3 C, while it failed at 27 C at fast and at 6 C at slow, so both
* sweeps start at 0 C.
.nodeset v(q1_core)=0.6 v(q2_core)=0.6 v(e2)=0.09 v(xptat.ngate)=1.5 v(pbias)={vdd-1.1}
.nodeset v(q1)=0.6 v(q2)=0.6 v(cb)=0.62 v(cs)=0.62 v(vd)=0.511 v(tap)=0.75 v(nbias)=0.645 v(nsteer)=1.46
.nodeset v(xptat.pcas)={vdd-1.27} v(xptat.ncas)=1.80 v(xptat.d1)=0.94 v(xptat.d2)=0.945 v(xptat.nmid)=0.944
.nodeset v(xptat.nsmid)=0.664 v(xptat.startup_gate)=0 v(cd8)=0.70 v(cd9)=0.725 v(cd10)=0.725
.nodeset v(colr)=0.70 v(needcard)=0.511 v(need)=0.511 v(ipt)=1u

.control
optran 1 0 0 0 10u 0
save v(vd) v(need) v(ipt) i(vam8) v(xvd.source_sink0) v(xvd.source_diode) v(nbias) @n.xvd.xmsink0.nsg13_hv_nmos[vdss]

* SWEEPS FROM 0 C
* Each sweep starts with its own operating point at 0 C and carries each point to the next.
dc temp 0 105 3
let margin = v(vd) - v(xvd.source_sink0) - @n.xvd.xmsink0.nsg13_hv_nmos[vdss]
let line = v(vd) - v(need)
wrdata vd_line_up.txt v(vd) v(need) v(ipt)
dc temp 0 -30 -3
let margin = v(vd) - v(xvd.source_sink0) - @n.xvd.xmsink0.nsg13_hv_nmos[vdss]
let line = v(vd) - v(need)
wrdata vd_line_down.txt v(vd) v(need) v(ipt)

* SWEEP CHECK
* A sweep whose first operating point failed leaves its plot short or missing, and the
* figures below would then read zero.
let complete = 0
if length(dc1.v(vd)) eq 36
  if length(dc2.v(vd)) eq 11
    let complete = 1
  end
end
if complete eq 0
  echo "error: a temperature sweep stopped before its last point"
  quit 1
end

* START-UP CHECK
* The loop also holds at zero current, and an operating point could land there.
let ipt_min = min(vecmin(dc1.v(ipt)), vecmin(dc2.v(ipt)))
if ipt_min lt 0.3e-6
  echo "error: Ipt fell to $&ipt_min A, the PTAT did not start"
  quit 1
end

* FIGURES
* The probe is off where (T - 27)/3 is even, which is every odd index of both sweeps. A
* probed point's Vd less the mean of its neighbours is the probe's 10 nA times the node
* resistance. At 0 C, where both sweeps start, the neighbours are the second point of each.
let vd_err = 0
let headroom = min(vecmin(dc1.margin), vecmin(dc2.margin))
let vd27 = dc1.v(vd)[9]
let vd105 = dc1.v(vd)[length(dc1.v(vd)) - 1]
let icd27 = dc1.i(vam8)[9] / dc1.v(ipt)[9]
let vd_a = dc1.v(vd)
let line_a = dc1.line
let vd_b = dc2.v(vd)
let line_b = dc2.line
let rnode = (vd_a[0] - 0.5 * (vd_a[1] + vd_b[1])) / 10e-9
let sweep = 0
while sweep lt 2
  if sweep eq 0
    let vd_s = vd_a
    let line_s = line_a
  else
    let vd_s = vd_b
    let line_s = line_b
  end
  let points = length(vd_s)
  let index = 1
  while index lt points
    if index - 2 * floor(index / 2) eq 1
      let vd_err = max(vd_err, abs(line_s[index]))
    else
      if index lt points - 1
        let rise = vd_s[index] - 0.5 * (vd_s[index - 1] + vd_s[index + 1])
        let rnode = max(rnode, rise / 10e-9)
      end
    end
    let index = index + 1
  end
  let sweep = sweep + 1
end
let vd_err_mv = 1000 * vd_err
let rnode_k = rnode / 1000
echo "vd_err_mv = $&vd_err_mv"
echo "vd_27_v = $&vd27"
echo "vd_105_v = $&vd105"
echo "sink_headroom_v = $&headroom"
echo "icd_ratio = $&icd27"
echo "rnode_kohm = $&rnode_k"
.endc
.end
