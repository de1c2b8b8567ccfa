// ZEBIN input path model
`timescale 1ns/1ps

module zebin #(
    // Defaults: the model bench's fit at tt (3.3 V, 27 C), its extracted core; each corner's own fit
    // overrides them.
    // supply
    parameter real    VDD     = 3.3,       // V
    // pin path: source, rppd, closed T-switch
    parameter real    RSRC    = 10.0e3,    // ohm, the pin source's impedance
    parameter real    RESD    = 3.007e3,   // ohm, zebin_esd's rppd
    parameter real    GN_SW   = 516.8e-6,  // S/V, n side of the T-switch: g = GN_SW (VDD - VTN_SW - v)
    parameter real    VTN_SW  = 1.12,      // V, with the body effect folded in
    parameter real    GP_SW   = 198.1e-6,  // S/V, p side: g = GP_SW (v - VTP_SW)
    parameter real    VTP_SW  = 0.64,      // V
    parameter real    CIN     = 461.2e-15, // F, pin node, BUS and buffer input, seen through the channel
    // input pairs, each side of the hand-over
    parameter real    GM_P    = 126.4e-6,  // S, p pair passing
    parameter real    GM_N    = 127.5e-6,  // S, n pair passing
    parameter real    VOS_P   = -3.51e-6,  // V, OUT minus the pin source, p pair passing
    parameter real    VOS_N   = -3.526e-6, // V, n pair passing
    parameter real    VHO     = 2.375,     // V, common mode of the hand-over
    parameter real    VHW     = 0.01225,   // V, its logistic width
    // slew, each side and direction
    parameter real    SR_UP_P = 2.717e6,   // V/s, the mean over 20-80 % of a 0.5 V swing
    parameter real    SR_DN_P = 3.084e6,   // V/s
    parameter real    SR_UP_N = 2.812e6,   // V/s
    parameter real    SR_DN_N = 2.855e6,   // V/s
    // loop: gm/(s CC) (1 + s/wz) / (1 + s/wp)^K, each side
    parameter real    CC      = 4.255e-12, // F, as the loop sees it: GBW = gm/(2 pi CC)
    parameter real    FZ_P    = 7.042e6,   // Hz, zero (the nulling resistor)
    parameter real    FP_P    = 30.93e6,   // Hz, the K equal poles
    parameter real    FZ_N    = 6.653e6,   // Hz
    parameter real    FP_N    = 25.74e6,   // Hz
    parameter integer K       = 5,         // poles: the output's, the fold's, the mirrors' and the cells', as one
    // integration
    parameter real    DT      = 0.1        // ns, fixed step, well below the fastest time constant
) (
    input  real        vsrc0, vsrc1, vsrc2, vsrc3,  // pin sources' open-circuit voltages (V), each behind RSRC = 10 kOhm
    input  logic [3:0] sw,                          // channel selects from zebin_ctrl (1 = closed)
    output real        out                          // buffer output into the 5 pF load (V)
);

    localparam real    PI      = 3.141592653589793;
    localparam real    H       = DT * 1.0e-9;   // s
    localparam real    GMIN_SW = 1.0e-7;        // S, keeps Ron finite where neither side conducts
    localparam integer KMAX    = 8;             // most poles the model holds

    real vbus;            // buffer input, V
    real vint;            // Miller integrator, V
    real y[KMAX];         // after each pole, V
    real w;               // 0: p pair passes, 1: n pair
    real e;               // input error with the offset, V
    real i1;              // first stage's current into CC, A
    real a, kp, x;
    real g, gsum, isum, vinf;
    integer j;

    function automatic real clamp(input real v, input real lo, input real hi);
        return (v < lo) ? lo : ((v > hi) ? hi : v);
    endfunction

    // return a side's figure at the hand-over's weight w
    function automatic real side(input real p, input real n);
        return p + (n - p) * w;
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
        if (K < 1 || K > KMAX) $fatal(1, "zebin: K = %0d poles, the model holds 1 to %0d", K, KMAX);
        vbus = VDD / 2.0;
        vint = VDD / 2.0;
        out  = VDD / 2.0;
        for (j = 0; j < KMAX; j++) y[j] = VDD / 2.0;
    end

    always #(DT) begin
        // charge BUS through each closed channel: C_IN dvbus/dt = (vsrc - vbus) / (RSRC + RESD + Ron(vbus))
        // With no channel closed BUS holds its charge: the open switches and the gates leak pA.
        gsum = 0.0;
        isum = 0.0;
        if (sw !== 4'b0000) begin
            g = 1.0 / (RSRC + RESD + ron(vbus));
            if (sw[0] === 1'b1) begin gsum += g; isum += g * vsrc0; end
            if (sw[1] === 1'b1) begin gsum += g; isum += g * vsrc1; end
            if (sw[2] === 1'b1) begin gsum += g; isum += g * vsrc2; end
            if (sw[3] === 1'b1) begin gsum += g; isum += g * vsrc3; end
        end
        if (gsum > 0.0) begin
            vinf = isum / gsum;
            vbus = vinf + (vbus - vinf) * $exp(-H * gsum / CIN);
        end

        // weigh the sides, add the side's offset, limit the current to the side's slew
        w    = 1.0 / (1.0 + $exp(-clamp((vbus - VHO) / VHW, -60.0, 60.0)));
        e    = vbus - out + side(VOS_P, VOS_N);
        i1   = clamp(side(GM_P, GM_N) * e, -side(SR_DN_P, SR_DN_N) * CC, side(SR_UP_P, SR_UP_N) * CC);
        vint = vint + H * i1 / CC;

        // pass the zero and the K poles: (1 + s/wz)/(1 + s/wp) = a + (1 - a)/(1 + s/wp), a = wp/wz
        kp   = 1.0 - $exp(-H * 2.0 * PI * side(FP_P, FP_N));
        a    = side(FP_P, FP_N) / side(FZ_P, FZ_N);
        y[0] = y[0] + (vint - y[0]) * kp;
        x    = a * vint + (1.0 - a) * y[0];
        for (j = 1; j < K; j++) begin
            y[j] = y[j] + (x - y[j]) * kp;
            x    = y[j];
        end
        out  = x;
    end

endmodule
