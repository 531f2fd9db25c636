// Vb(T) and Vs(T) of the arbeon front end for each Qd count M, from its block parameters.
`include "constants.vams"
`include "disciplines.vams"

module arbeon_vb(vb, vs, sel9, sel10);
    output vb, vs;
    input sel9, sel10;
    electrical vb, vs, sel9, sel10;

    // HBT UNITS
    parameter real nf = 1.018 from (0.5:2);      // emission coefficient at tnom
    parameter real tnf = 1.5e-4;                 // 1/K
    parameter real xis = 2.3;                    // temperature exponent of Is
    parameter real ea = 1.056 from (0:inf);      // activation energy of Is, eV
    parameter real is_b = 1.2e-17 from (0:inf);  // Is of a Qb unit at tnom, A
    parameter real is_s = 1.2e-17 from (0:inf);  // Is of the Qs unit at tnom, A
    parameter real is_d = 1.2e-17 from (0:inf);  // Is of a Qd unit at tnom, A
    parameter real units_b = 2 from (0:inf);     // Qb units

    // PTAT CURRENT
    parameter real p = 4 from (1:inf);           // Q1 to Q2 current ratio
    parameter real a1 = 1 from (0:inf);          // Q1 area against its drawn size
    parameter real a2 = 1 from (0:inf);          // Q2 area against its drawn size
    parameter real rpt = 90e3 from (0:inf);      // Rpt at tnom, ohm
    parameter real tc1 = 0;                      // Rpt, 1/K
    parameter real tc2 = 0;                      // Rpt, 1/K^2
    parameter real ileak = 0 from [0:inf);       // Q2 collector-substrate leakage at tnom, A
    parameter real eal = 1.2 from (0:inf);       // its activation energy, eV

    // VD LINE
    parameter real a = 0.86 from (0:1);          // string ratio at the tap
    parameter real vref = 1.2 from (0:inf);      // V
    parameter real n = 3 from (0:inf);           // Ipt copies in the sink
    parameter real rxt = 175e3 from (0:inf);     // Rx plus the string's Thevenin resistance at tnom, ohm
    parameter real tcx1 = 0;                     // Rxt, 1/K
    parameter real tcx2 = 0;                     // Rxt, 1/K^2

    // QD GROUPS, MIRROR AND COPIES
    parameter real d8 = 1 from (0:inf);          // area of the 8-unit group against its drawn size
    parameter real d9 = 1 from (0:inf);          // of the ninth unit
    parameter real d10 = 1 from (0:inf);         // of the tenth unit
    parameter real gain = 8 from (0:inf);        // Qd mirror gain into Qb
    parameter real gain_s = 4 from (0:inf);      // Qd mirror gain into Qs
    parameter real copy_s = 0.5 from (0:inf);    // Ipt copy into Qs against Ipt

    // SELECT
    parameter real vsel = 1.65;                  // select input at half a unit, V
    parameter real wsel = 0.05 from (0:inf);     // select width, V

    parameter real tnom = 27;                    // C

    real temp, vt, dtemp, ratio, nft, shape;
    real ipt, rpt_t, rxt_t, vd, m, icd, isb, iss, isd;

    analog begin
        temp = $temperature;
        vt = `P_K * temp / `P_Q;
        dtemp = temp - (tnom + `P_CELSIUS0);
        ratio = temp / (tnom + `P_CELSIUS0);
        nft = nf * (1 + tnf * dtemp);

        // Is of each device
        shape = exp((xis * ln(ratio) + ea * (ratio - 1) / vt) / nf);
        isb = is_b * shape;
        iss = is_s * shape;
        isd = is_d * shape;

        // Ipt
        rpt_t = rpt * (1 + tc1 * dtemp + tc2 * dtemp * dtemp);
        ipt = nft * vt * ln(8 * p * a2 / a1) / rpt_t + ileak * exp(eal * (ratio - 1) / vt);

        // Vd
        rxt_t = rxt * (1 + tcx1 * dtemp + tcx2 * dtemp * dtemp);
        vd = a * vref - n * ipt * rxt_t;

        // M from the selects, with no event
        m = 8 * d8 + d9 / (1 + exp(-(V(sel9) - vsel) / wsel)) + d10 / (1 + exp(-(V(sel10) - vsel) / wsel));
        icd = m * isd * exp(vd / (nft * vt));

        // Vb and Vs
        V(vb) <+ nft * vt * ln((ipt + gain * icd) / (units_b * isb));
        V(vs) <+ nft * vt * ln((copy_s * ipt + gain_s * icd) / iss);
    end
endmodule
