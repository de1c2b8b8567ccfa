// ZEBIN input path model
`timescale 1ns/1ps

module zebin #(
    // Defaults: the model bench's fit at tt (3.3 V, 27 C), its extracted core; each corner's own fit
    // overrides them.
    // supply
    parameter real VDD     = 3.3,       // V
    // pin path: source, rppd, closed T-switch
    parameter real RSRC    = 10.0e3,    // ohm, the pin source's impedance
    parameter real RESD    = 3.007e3,   // ohm, zebin_esd's rppd
    parameter real GN_SW   = 516.8e-6,  // S/V, n side of the T-switch: g = GN_SW (VDD - VTN_SW - v)
    parameter real VTN_SW  = 1.12,      // V, with the body effect folded in
    parameter real GP_SW   = 198.1e-6,  // S/V, p side: g = GP_SW (v - VTP_SW)
    parameter real VTP_SW  = 0.64,      // V
    parameter real GMIN_SW = 1.0e-7,    // S, keeps Ron finite where neither side conducts
    parameter real CIN     = 461.2e-15, // F, pin node, BUS and buffer input, seen through the channel
    // input pairs
    parameter real GM_P    = 126.4e-6,  // S, p pair
    parameter real GM_N    = 127.5e-6,  // S, n pair
    parameter real IT      = 12.47e-6,  // A, each pair's tail, as the slew sees it
    parameter real IT_N    = 15.21e-6,  // A, the n pair's tail, as the cells see it
    parameter real IT_P    = 15.7e-6,   // A, the p pair's tail
    parameter real VOS_P   = -3.51e-6,  // V, OUT minus the pin source, p pair passing
    parameter real VOS_N   = -3.526e-6, // V, n pair passing
    parameter real VHO     = 2.375,     // V, common mode of the static hand-over (near VDD - 1.0 V)
    parameter real VHW     = 0.01225,   // V, logistic width of the p tail's collapse there
    // n pair's mirrors into the cells (XSN1..XSN4): each a diode on a large gate
    parameter real BM      = 467.4e-6,  // A/V^2, the diode's gain factor (beta / n)
    parameter real VTM     = 0.6178,    // V, its threshold magnitude
    parameter real CM      = 459.4e-15, // F, its gate node (DNP, DNM)
    // p pair's tail node and folds into the cells (XFA1..XUB)
    parameter real IEX_R   = 0.02059,   // the p side's excess into each cell, share of IT (the unfold over the fold)
    parameter real IU      = 15.84e-6,  // A, each unfold source, what a cell's p input passes with its fold overfull
    parameter real CT      = 408.1e-15, // F, the tail node (TP and the pair's n-well), moved by the lower gate
    parameter real CF      = 202.6e-15, // F, each fold node (DPP, DPM)
    parameter real EFMAX   = 0.7098,    // V, a fold node's highest rise over its level
    parameter real GF      = 234.3e-9,  // S, how much less a p device passes a volt up its fold node (triode)
    parameter real EFMIN   = -0.06685,  // V, a fold node's fall under its level with its p device off and its drain on the floor
    parameter real BC      = 2.436e-3,  // A/V^2, each fold cascode (XFA2, XFB2) as (beta / n), its source the fold node
    parameter real VTC     = -0.05512,  // V, its gate drive's offset: it passes IF - IT_P/2 with the node at its level
    // maximum-current selection, one cell a branch: two drains on one gate G, G a follower below the higher
    parameter real BW      = 39.64e-6,  // A/V^2, each drain's sink device (3u/8u), as (beta / n)
    parameter real VTW     = 0.6275,    // V, its threshold
    parameter real NUT     = 0.03362,   // V, slope factor times kT/q at the corner's temperature
    parameter real VGSF    = 1.029,     // V, the follower's drop from the higher drain to G
    parameter real VFP     = 0.4574,    // V, the p side's drain floor (its fold cascode leaves saturation)
    parameter real CN      = 233.6e-15, // F, the n side's drain (DAN, DBN)
    parameter real CP      = 233.6e-15, // F, the p side's drain (DAP, DBP)
    parameter real BCL     = 487.5e-6,  // A/V^2, each drain's clamp, a follower from a replica of the winning drain
    parameter real VCL     = 2.025,     // V, its gate less its threshold: it sources ekv(BCL, VCL - v) into a drain at v
    // summing stage's mirror (XMB1, XMA1): IB reaches X through its diode, IA directly
    parameter real BMF     = 75.41e-6,  // A/V^2, the diode's gain factor (beta / n)
    parameter real VTMF    = 0.6385,    // V, its threshold magnitude
    parameter real CMF     = 418.3e-15, // F, its gate node (YB): a pole near 14 MHz on IB alone
    // slew limits, each side
    parameter real SR_UP_P = 2.774e6,   // V/s
    parameter real SR_DN_P = 3.152e6,   // V/s
    parameter real SR_UP_N = 2.873e6,   // V/s
    parameter real SR_DN_N = 2.924e6,   // V/s
    // Miller integrator and what follows it: (1 + s/wz) / ((1 + s/w2) (1 + s/w3) (1 + s/w4)), each side
    parameter real CC      = 4.255e-12, // F, as the loop sees it: GBW = gm/(2 pi CC)
    parameter real FZ_P    = 5.861e6,   // Hz, zero (nulling resistor)
    parameter real P2_P    = 21.04e6,   // Hz
    parameter real P3_P    = 21.04e6,   // Hz
    parameter real P4_P    = 21.04e6,   // Hz
    parameter real FZ_N    = 5.323e6,   // Hz
    parameter real P2_N    = 21.62e6,   // Hz
    parameter real P3_N    = 21.62e6,   // Hz
    parameter real P4_N    = 21.62e6,   // Hz
    parameter real OUT_LO  = 0.05,      // V, output swing above VSS
    parameter real OUT_HI  = 0.05,      // V, output swing below VDD
    // integration
    parameter real DT      = 0.1        // ns, fixed step, well below the fastest time constant
) (
    input  real        vsrc0, vsrc1, vsrc2, vsrc3,  // pin sources' open-circuit voltages (V), each behind RSRC = 10 kOhm
    input  logic [3:0] sw,                          // channel selects from zebin_ctrl (1 = closed)
    output real        out                          // buffer output into the 5 pF load (V)
);

    localparam real PI   = 3.141592653589793;
    localparam real H    = DT * 1.0e-9;     // s
    localparam real RPIN = RSRC + RESD;
    localparam real IEX  = IEX_R * IT;      // A
    localparam real IF   = IU - IEX;        // A, each fold sink
    // place the p tail's collapse so that the cells hand over at VHO: IT_P sigma/2 + IEX = IT_N/2
    localparam real SHO  = (IT_N - 2.0 * IEX) / IT_P;
    localparam real VPT  = VHO + VHW * $ln(SHO / (1.0 - SHO));

    real vbus;            // buffer input, V
    real vint;            // Miller integrator, V
    real y2, y3;          // after the second and third poles, V
    real dan, dap;        // branch A's drains: In(INP) through its mirror, Ip(INM) through its fold, V
    real dbn, dbp;        // branch B's drains: In(INM) and Ip(INP), V
    real ga, gb;          // each branch's common gate, V
    real vsp, vsm;        // source-gate voltage of the n pair's mirror at INP and at INM, V
    real inpm, inmm;      // what the mirrors pass on to the cells, A
    real vsf;             // source-gate voltage of the summing stage's mirror, V
    real ibm;             // what it passes into X, A
    real vid, itp, inp_, inm_, ipp, ipm, ia, ib, w, i1, a, k2, k3, k4;
    real vlow, vlow0;     // the lower of the pair's gates, now and one step before, V
    real efm = 0.0;       // fold node at INM's p device (branch A) over its level, V
    real efp = 0.0;       // fold node at INP's p device (branch B)
    real icm, icp;        // each fold cascode's current, A
    logic ridem, ridep;   // each p drain riding on its fold node (the cascode in triode)
    real g, gsum, isum, vinf;

    function automatic real clamp(input real x, input real lo, input real hi);
        return (x < lo) ? lo : ((x > hi) ? hi : x);
    endfunction

    function automatic real sigmoid(input real x);
        return 1.0 / (1.0 + $exp(-clamp(x, -60.0, 60.0)));
    endfunction

    // return the forward half of a device's current at overdrive x, gain factor b (EKV, weak to strong inversion)
    function automatic real ekv(input real b, input real x);
        real l;
        l = (x > 40.0 * NUT) ? x / (2.0 * NUT) : $ln(1.0 + $exp(x / (2.0 * NUT)));
        return 2.0 * b * NUT * NUT * l * l;
    endfunction

    // return a sink device's current at gate g and drain v
    function automatic real sink(input real g, input real v);
        return ekv(BW, g - VTW) - ekv(BW, g - VTW - v);
    endfunction

    // return what a drain's clamp sources into it at v: up to the tail into a starved drain, nothing into the winner
    function automatic real clampi(input real v);
        return ekv(BCL, VCL - v);
    endfunction

    // return the mirror diode's current at source-gate voltage v
    function automatic real mirror(input real v);
        return ekv(BM, v - VTM);
    endfunction

    // return the summing stage's mirror current at source-gate voltage v
    function automatic real mirror_f(input real v);
        return ekv(BMF, v - VTMF);
    endfunction

    // return what the fold cascode passes with its source ef over the node's level
    // It closes gradually: a node a few tens of mV up still passes a share of a uA, which holds back a p drain.
    function automatic real cascode(input real ef);
        return ekv(BC, -ef - VTC);
    endfunction

    // return the cascode's conductance at ef (minus its current's slope)
    function automatic real cascode_g(input real ef);
        real x;
        x = -ef - VTC;
        return 2.0 * BC * NUT * $ln(1.0 + $exp(clamp(x / (2.0 * NUT), -60.0, 60.0))) * sigmoid(x / (2.0 * NUT));
    endfunction

    // return a p drain's floor: VFP with the fold node collapsed to EFMIN, riding up with the node to its level
    function automatic real floor_p(input real ef);
        return VFP + ((ef < 0.0) ? ef : 0.0) - EFMIN;
    endfunction

    // return what the cascode passes with its drain v on sink s: no more than the drain's source leaves
    // On its floor the drain can't follow the cascode down: the fold node then collapses under its level.
    function automatic real cascode_i(input real ef, input real v, input real s);
        real c;
        c = cascode(ef);
        return (v <= floor_p(ef) && c > IU - s) ? ((IU > s) ? IU - s : 0.0) : c;
    endfunction

    // move a fold node by its p device's current i, its cascode's current c and the sink's
    // Take the step semi-implicitly: the cascode's conductance is fast beside a 0.5 ns step. A cascode held
    // by its drain's floor is in triode: the drain rides with the node, which then carries CP as well.
    function automatic real fill(input real ef, input real i, input real c);
        real cn;
        cn = (c < cascode(ef)) ? CF + CP : CF + H * cascode_g(ef);
        return clamp(ef + H * (i + c - IF - GF * ef) / cn, EFMIN, EFMAX);
    endfunction

    // return the gate that two followers set from drains v1 and v2 (a soft maximum less VGSF)
    function automatic real gate(input real v1, input real v2);
        real m;
        m = (v1 > v2) ? v1 : v2;
        return m + NUT * $ln(1.0 + $exp(-((v1 > v2) ? v1 - v2 : v2 - v1) / NUT)) - VGSF;
    endfunction

    // return the closed T-switch's on-resistance at v
    function automatic real ron(input real v);
        real gs;
        gs = GMIN_SW;
        if (VDD - VTN_SW - v > 0.0) gs = gs + GN_SW * (VDD - VTN_SW - v);
        if (v - VTP_SW > 0.0)       gs = gs + GP_SW * (v - VTP_SW);
        return 1.0 / gs;
    endfunction

    initial begin
        vbus = VDD / 2.0;
        vint = VDD / 2.0;
        y2   = VDD / 2.0;
        y3   = VDD / 2.0;
        out  = VDD / 2.0;
        // start the mirrors at half the tail, the p side selected, as at VDD/2
        vsp  = VTM + $sqrt(IT_N / BM);
        vsm  = vsp;
        vlow0 = VDD / 2.0;
        vsf  = VTMF + $sqrt(IT_N / BMF);
        dan  = 0.4;
        dap  = VGSF + VTW + 0.5;
        dbn  = 0.4;
        dbp  = VGSF + VTW + 0.5;
    end

    always #(DT) begin
        // charge BUS through each closed channel
        // With no channel closed BUS holds its charge: the open switches and the gates leak pA.
        gsum = 0.0;
        isum = 0.0;
        if (sw !== 4'b0000) begin
            g = 1.0 / (RPIN + ron(vbus));
            if (sw[0] === 1'b1) begin gsum += g; isum += g * vsrc0; end
            if (sw[1] === 1'b1) begin gsum += g; isum += g * vsrc1; end
            if (sw[2] === 1'b1) begin gsum += g; isum += g * vsrc2; end
            if (sw[3] === 1'b1) begin gsum += g; isum += g * vsrc3; end
        end
        if (gsum > 0.0) begin
            vinf = isum / gsum;
            vbus = vinf + (vbus - vinf) * $exp(-H * gsum / CIN);
        end

        // steer each pair's tail by the input difference
        ga   = gate(dan, dap);
        gb   = gate(dbn, dbp);
        w    = 0.5 * (sigmoid((dan - dap) / NUT) + sigmoid((dbn - dbp) / NUT));
        vid  = vbus - out + VOS_P + (VOS_N - VOS_P) * w;
        // add to the p tail what TP's capacitance gives up as it follows the lower gate down
        vlow = (vbus < out) ? vbus : out;
        itp  = IT_P * sigmoid((VPT - vbus) / VHW) + CT * (vlow0 - vlow) / H;
        itp  = (itp > 0.0) ? itp : 0.0;
        vlow0 = vlow;
        inp_ = 0.5 * IT_N + clamp(0.5 * GM_N * vid, -0.5 * IT_N, 0.5 * IT_N);
        inm_ = IT_N - inp_;
        ipm  = 0.5 * itp + clamp(0.5 * GM_P * (itp / IT_P) * vid, -0.5 * itp, 0.5 * itp);
        ipp  = itp - ipm;

        // fill each fold node with its p device's and its cascode's currents over the sink
        icm  = cascode_i(efm, dap, sink(ga, dap));
        icp  = cascode_i(efp, dbp, sink(gb, dbp));
        ridem = icm < cascode(efm);
        ridep = icp < cascode(efp);
        efm  = fill(efm, ipm, icm);
        efp  = fill(efp, ipp, icp);

        // pass the n pair's currents through the mirrors
        // A starved diode's gate drifts off slowly; the returning current must first pull it back.
        vsp  = clamp(vsp + H * (inp_ - mirror(vsp)) / CM, 0.0, VDD);
        vsm  = clamp(vsm + H * (inm_ - mirror(vsm)) / CM, 0.0, VDD);
        inpm = mirror(vsp);
        inmm = mirror(vsm);

        // charge each drain with its input less its sink
        // The higher drain holds G so that its sink passes its input; the lower one's sink, on the same G,
        // pulls it down onto its clamp. A lower drain fed more current climbs at the excess over its capacitance.
        // A losing drain stops on its clamp, a few tenths under the winner.
        dan = clamp(dan + H * (inpm + clampi(dan) - sink(ga, dan)) / CN, 0.0, VDD);
        dap = ridem ? floor_p(efm) : clamp(dap + H * (IU - icm + clampi(dap) - sink(ga, dap)) / CP, floor_p(efm), VDD);
        dbn = clamp(dbn + H * (inmm + clampi(dbn) - sink(gb, dbn)) / CN, 0.0, VDD);
        dbp = ridep ? floor_p(efp) : clamp(dbp + H * (IU - icp + clampi(dbp) - sink(gb, dbp)) / CP, floor_p(efp), VDD);

        // copy each gate's saturated sink into the summing stage
        ia = ekv(BW, ga - VTW);
        ib = ekv(BW, gb - VTW);

        // pass IB through the summing stage's mirror
        // IB starves while OUT slews up; the mirror's gate drifts off and returns late, so X meets IA with
        // less than IB mirrored as the slew ends, and OUT runs on. Down steps starve IA, which meets no mirror.
        vsf  = clamp(vsf + H * (ib - mirror_f(vsf)) / CMF, 0.0, VDD);
        ibm  = mirror_f(vsf);

        // drive Cc with the clamped difference
        i1   = clamp(ia - ibm, -(SR_DN_P + (SR_DN_N - SR_DN_P) * w) * CC,
                               (SR_UP_P + (SR_UP_N - SR_UP_P) * w) * CC);
        vint = clamp(vint + H * i1 / CC, OUT_LO, VDD - OUT_HI);

        // pass the zero and the three poles
        a   = (P2_P + (P2_N - P2_P) * w) / (FZ_P + (FZ_N - FZ_P) * w);
        k2  = 1.0 - $exp(-H * 2.0 * PI * (P2_P + (P2_N - P2_P) * w));
        k3  = 1.0 - $exp(-H * 2.0 * PI * (P3_P + (P3_N - P3_P) * w));
        k4  = 1.0 - $exp(-H * 2.0 * PI * (P4_P + (P4_N - P4_P) * w));
        y2  = y2 + (vint - y2) * k2;
        y3  = y3 + (a * vint + (1.0 - a) * y2 - y3) * k3;
        out = out + (y3 - out) * k4;
    end

endmodule
