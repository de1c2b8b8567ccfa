// ZEBIN input path model
`timescale 1ns/1ps

module zebin #(
    // Defaults: the model bench's fit at tt (3.3 V, 27 C); each corner's own fit overrides them.
    // supply
    parameter real VDD     = 3.3,       // V
    // pin path: source, rppd, closed T-switch
    parameter real RSRC    = 10.0e3,    // ohm, the pin source's impedance
    parameter real RESD    = 3.007e3,   // ohm, zebin_esd's rppd
    parameter real GN_SW   = 5.168e-4,  // S/V, n side of the T-switch: g = GN_SW (VDD - VTN_SW - v)
    parameter real VTN_SW  = 1.12,      // V, with the body effect folded in
    parameter real GP_SW   = 1.981e-4,  // S/V, p side: g = GP_SW (v - VTP_SW)
    parameter real VTP_SW  = 0.64,      // V
    parameter real GMIN_SW = 1.0e-7,    // S, keeps Ron finite where neither side conducts
    parameter real CIN     = 0.4104e-12,// F, pin node, BUS and buffer input, seen through the channel
    // input pairs
    parameter real GM_P    = 126.3e-6,  // S, p pair
    parameter real GM_N    = 127.8e-6,  // S, n pair
    parameter real IT      = 15.16e-6,  // A, each pair's tail, as the slew sees it
    parameter real VOS_P   = 2.211e-6,  // V, OUT minus the pin source, p pair passing
    parameter real VOS_N   = 1.709e-6,  // V, n pair passing
    parameter real VHO     = 2.374,     // V, common mode of the static hand-over (near VDD - 1.0 V)
    parameter real VHW     = 0.0065,    // V, logistic width of the p tail's collapse there
    // maximum-current selection, one cell a branch
    parameter real IEX_R   = 0.02,      // the p side's excess into each cell, share of IT (unfold 2% over the fold)
    parameter real TFLIP   = 429.3e-9,  // s, a balanced cell's move from one side to the middle
    parameter real SEL_W   = 0.1,       // decision's soft width (of +-1)
    // slew limits, each side
    parameter real SR_UP_P = 3.874e6,   // V/s
    parameter real SR_DN_P = 4.048e6,   // V/s
    parameter real SR_UP_N = 3.667e6,   // V/s
    parameter real SR_DN_N = 3.934e6,   // V/s
    // Miller integrator and what follows it: (1 + s/wz) / ((1 + s/w2) (1 + s/w3) (1 + s/w4)), each side
    parameter real CC      = 3.907e-12, // F, as the loop sees it: GBW = gm/(2 pi CC)
    parameter real FZ_P    = 7.764e6,   // Hz, zero (nulling resistor)
    parameter real P2_P    = 13.25e6,   // Hz
    parameter real P3_P    = 26.22e6,   // Hz
    parameter real P4_P    = 26.22e6,   // Hz
    parameter real FZ_N    = 6.035e6,   // Hz
    parameter real P2_N    = 14.33e6,   // Hz
    parameter real P3_N    = 14.33e6,   // Hz
    parameter real P4_N    = 14.33e6,   // Hz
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
    // scale ds/dt = K (I1 - I2) so that a balanced cell (I2 = I1 + IEX) takes TFLIP to the middle
    localparam real K    = 1.0 / (IEX * TFLIP);
    // place the p tail's collapse so that the cells hand over at VHO: IT sigma/2 + IEX = IT/2
    localparam real VPT  = VHO + VHW * $ln((1.0 - 2.0 * IEX_R) / (2.0 * IEX_R));

    real vbus;            // buffer input, V
    real vint;            // Miller integrator, V
    real y2, y3;          // after the second and third poles, V
    real sa = -1.0;       // branch A's decision, -1 p pair ... +1 n pair
    real sb = -1.0;       // branch B's decision
    real vid, itp, inp_, inm_, ipp, ipm, fa, fb, ia, ib, w, i1, a, k2, k3, k4;
    real g, gsum, isum, vinf;

    function automatic real clamp(input real x, input real lo, input real hi);
        return (x < lo) ? lo : ((x > hi) ? hi : x);
    endfunction

    function automatic real sigmoid(input real x);
        return 1.0 / (1.0 + $exp(-clamp(x, -60.0, 60.0)));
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
        w    = 0.5 * (sigmoid(sa / SEL_W) + sigmoid(sb / SEL_W));
        vid  = vbus - out + VOS_P + (VOS_N - VOS_P) * w;
        itp  = IT * sigmoid((VPT - vbus) / VHW);
        inp_ = 0.5 * IT + clamp(0.5 * GM_N * vid, -0.5 * IT, 0.5 * IT);
        inm_ = IT - inp_;
        ipm  = 0.5 * itp + clamp(0.5 * GM_P * (itp / IT) * vid, -0.5 * itp, 0.5 * itp);
        ipp  = itp - ipm;

        // move each cell's decision by its current difference
        // A compares In(INP) with Ip(INM) + IEX, B compares In(INM) with Ip(INP) + IEX.
        sa = clamp(sa + H * K * (inp_ - ipm - IEX), -1.0, 1.0);
        sb = clamp(sb + H * K * (inm_ - ipp - IEX), -1.0, 1.0);
        fa = sigmoid(sa / SEL_W);
        fb = sigmoid(sb / SEL_W);
        ia = (ipm + IEX) + (inp_ - ipm - IEX) * fa;
        ib = (ipp + IEX) + (inm_ - ipp - IEX) * fb;

        // drive Cc with the clamped difference
        i1   = clamp(ia - ib, -(SR_DN_P + (SR_DN_N - SR_DN_P) * w) * CC,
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
