// ZEBIN model sine bench
`timescale 1ns/1ps

// A sine into pin 0 through 10 kOhm; OUT is recorded over NCYC whole cycles after NSKIP cycles,
// SPC samples a cycle. zebin_params.svh holds the fitted parameter list (written by model/bench.py).
module sine_tb #(
    parameter real    F0    = 10.0e3,   // Hz
    parameter real    AMP   = 1.0,      // V, half of peak-to-peak
    parameter integer NSKIP = 1,
    parameter integer NCYC  = 4,
    parameter integer SPC   = 1000,
    parameter real    TSRC  = 0.5       // ns, source update step
) ();
    localparam real VDD = `ZEBIN_VDD;
    localparam real PI  = 3.141592653589793;
    localparam real TS  = 1.0e9 / (F0 * SPC);   // ns, sample period

    real vsrc = VDD / 2.0;
    real out;

    zebin #(
`include "zebin_params.svh"
    ) dut (.vsrc0(vsrc), .vsrc1(VDD / 2.0), .vsrc2(VDD / 2.0), .vsrc3(VDD / 2.0), .sw(4'b0001), .out(out));

    // drive the sine
    always #(TSRC) vsrc = VDD / 2.0 + AMP * $sin(2.0 * PI * F0 * $realtime * 1.0e-9);

    integer fd, k;

    // record OUT over whole cycles
    initial begin
        fd = $fopen("model_sine.dat", "w");
        $fwrite(fd, "time out\n");
        #(NSKIP * SPC * TS);
        for (k = 0; k < NCYC * SPC; k++) begin
            $fwrite(fd, "%.6e %.12f\n", $realtime * 1.0e-9, out);
            #(TS);
        end
        $fclose(fd);
        $finish;
    end
endmodule
