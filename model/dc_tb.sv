// ZEBIN model staircase bench
`timescale 1ns/1ps

// Pin 0 through 10 kOhm stepped from VLO to VHI in NSTEP equal steps, DWELL ns a level; OUT and the
// source are written at the end of each dwell. zebin_params.svh holds the parameter list (written
// by model/bench.py).
module dc_tb #(
    parameter real    VLO   = 0.2,
    parameter real    VHI   = 3.1,
    parameter integer NSTEP = 290,
    parameter real    DWELL = 3000.0
) ();
    localparam real VDD = `ZEBIN_VDD;

    real vsrc = VLO;
    real out;
    integer fd, k;

    zebin #(
`include "zebin_params.svh"
    ) dut (.vsrc0(vsrc), .vsrc1(VDD / 2.0), .vsrc2(VDD / 2.0), .vsrc3(VDD / 2.0), .sw(4'b0001), .out(out));

    // step the source, read OUT at the end of each level
    initial begin
        fd = $fopen("model_dc.dat", "w");
        $fwrite(fd, "vsrc out\n");
        #(2.0 * DWELL);
        for (k = 0; k <= NSTEP; k++) begin
            vsrc = VLO + (VHI - VLO) * k / NSTEP;
            #(DWELL);
            $fwrite(fd, "%.9f %.9f\n", vsrc, out);
        end
        $fclose(fd);
        $finish;
    end
endmodule
