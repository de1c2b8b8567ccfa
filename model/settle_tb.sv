// ZEBIN model settle bench
`timescale 1ns/1ps

// The settle bench's stimulus on the model: pin 0 through 10 kOhm, 10 ns edges, 3 us a level; then
// 20 mV up on the p side and on the n side, 2 us each, as model/blocks/step.sp drives the transistors.
// zebin_params.svh holds the fitted parameter list (written by model/bench.py).
module settle_tb;
    localparam real VDD = `ZEBIN_VDD;

    real vsrc = 0.2;
    real out;

    zebin #(
`include "zebin_params.svh"
    ) dut (.vsrc0(vsrc), .vsrc1(VDD / 2.0), .vsrc2(VDD / 2.0), .vsrc3(VDD / 2.0), .sw(4'b0001), .out(out));

    // ramp the source to v1 over 10 ns from time t0 (ns)
    task automatic step_to(input real t0, input real v1);
        real v0;
        integer k;
        #(t0 - $realtime);
        v0 = vsrc;
        for (k = 1; k <= 100; k++) begin
            #0.1;
            vsrc = v0 + (v1 - v0) * k / 100.0;
        end
    endtask

    integer fd;

    // record the source and OUT every 0.5 ns
    // Seven digits: four would round the times past 10 us to whole ns.
    initial begin
        fd = $fopen("model_settle.dat", "w");
        $fwrite(fd, "time vsrc out\n");
        forever begin
            $fwrite(fd, "%.7e %.9f %.9f\n", $realtime * 1.0e-9, vsrc, out);
            #0.5;
        end
    end

    // step as the settle bench does
    initial begin
        step_to(6000.0,  0.7);
        step_to(9000.0,  VDD / 2.0 - 0.25);
        step_to(12000.0, VDD / 2.0 + 0.25);
        step_to(15000.0, VDD - 0.2);
        step_to(18000.0, VDD - 0.7);
        step_to(21000.0, VDD - 1.2);
        step_to(24000.0, VDD - 1.18);
        step_to(26000.0, VDD - 0.4);
        step_to(28000.0, VDD - 0.38);
        // run a sample past the last final-value time
        #(29901.0 - $realtime);
        $fclose(fd);
        $finish;
    end
endmodule
