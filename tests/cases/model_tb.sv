// ZEBIN model test bench
`timescale 1ns/1ps

// Pin 0 held, then stepped: 20 mV, 0.5 V up and down on the p side (below VHO), the same on the n
// side; BUS and OUT written every ns until TEND. zebin_params.svh holds the test's parameters.
module model_tb #(
    parameter real TEND = 16000.0   // ns
) ();
    localparam real VDD = `ZEBIN_VDD;

    real vsrc = 1.0;
    real out;
    integer fd;

    zebin #(
`include "zebin_params.svh"
    ) dut (.vsrc0(vsrc), .vsrc1(0.0), .vsrc2(0.0), .vsrc3(0.0), .sw(4'b0001), .out(out));

    // record the source, BUS and OUT
    initial begin
        fd = $fopen("model_tb.dat", "w");
        $fwrite(fd, "time vsrc vbus out\n");
        forever begin
            $fwrite(fd, "%.7e %.9f %.9f %.9f\n", $realtime * 1.0e-9, vsrc, dut.vbus, out);
            #1.0;
        end
    end

    // step the source
    initial begin
        #2000.0 vsrc = 1.02;
        #2000.0 vsrc = 1.52;
        #2000.0 vsrc = 1.02;
        #2000.0 vsrc = 2.92;
        #2000.0 vsrc = 2.94;
        #2000.0 vsrc = 2.44;
        #2000.0 vsrc = 2.94;
    end

    initial begin
        #(TEND + 0.5);
        $fclose(fd);
        $finish;
    end
endmodule
