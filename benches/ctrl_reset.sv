// ZEBIN control reset test (bench code)
`timescale 1ns/1ps

// power up one zebin_ctrl
// Its flops hold X until rst_n first falls, with the clock stopped; from then on every nanosecond
// with an X or Z output, or a closed switch while rst_n is low, counts one unknown.
module ctrl_reset_case #(
    parameter string NAME = "case",
    parameter logic  RST0 = 1'b1,       // rst_n before it falls: 1, or x (supply still rising)
    parameter logic  CLK0 = 1'b0,       // level of the stopped clock
    parameter int    SETTLE = 100
) (
    output int unknown,
    output bit done
);

    localparam realtime TCLK = 20.0;    // 50 MHz
    localparam int      NSHOW = 10;     // messages printed for each case

    logic       clk, rst_n, en;
    logic [1:0] ch;
    logic [3:0] sw;
    logic       rdy;
    bit         run_clk, judge;

    zebin_ctrl #(.SETTLE(SETTLE)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .ch(ch), .sw(sw), .rdy(rdy)
    );

    // hold the clock at CLK0 until run_clk
    initial begin
        clk = CLK0;
        forever begin
            #(TCLK / 2);
            if (run_clk) clk = ~clk;
            else         clk = CLK0;
        end
    end

    // sample the outputs every nanosecond once judged
    // Samples sit 0.25 ns off the bench's edges, so that none races a clock or reset edge.
    initial begin
        unknown = 0;
        #0.25;
        forever begin
            #1;
            if (judge) begin
                // Icarus 13's $isunknown reads 1 on a known concatenation: reduce with XOR instead.
                if ((^{sw, rdy}) === 1'bx) begin
                    unknown++;
                    if (unknown <= NSHOW)
                        $display("ctrl_reset %s: t = %0t ns: unknown output sw = %b rdy = %b",
                                 NAME, $time, sw, rdy);
                end else if (rst_n !== 1'b1 && sw !== 4'b0000) begin
                    unknown++;
                    if (unknown <= NSHOW)
                        $display("ctrl_reset %s: t = %0t ns: rst_n low and sw = %b", NAME, $time, sw);
                end
            end
        end
    end

    initial begin
        done    = 0;
        run_clk = 0;
        judge   = 0;
        en      = 1'bx;
        ch      = 2'bxx;
        rst_n   = RST0;

        // assert reset with the clock stopped
        #10.5;
        rst_n = 1'b0;
        #0.5 judge = 1;
        #50;

        // run the clock with reset held, then release
        run_clk = 1;
        en = 1'b0;
        ch = 2'd0;
        repeat (4) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // close channel 2 until rdy
        #3 en = 1'b1;
        ch = 2'd2;
        repeat (SETTLE + 10) @(posedge clk);
        if (rdy !== 1'b1 || sw !== 4'b0100) begin
            unknown++;
            $display("ctrl_reset %s: channel 2 not ready after %0d clocks: sw = %b rdy = %b",
                     NAME, SETTLE + 10, sw, rdy);
        end

        // assert reset again with the clock stopped
        #3 run_clk = 0;
        #40 rst_n = 1'b0;
        #50;
        run_clk = 1;
        repeat (4) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #5;
        $display("ctrl_reset %s: %0d unknown", NAME, unknown);
        done = 1;
    end

endmodule

module ctrl_reset;

    int  u_a, u_b, u_c;
    bit  d_a, d_b, d_c;

    // power up three ways
    ctrl_reset_case #(.NAME("rst_n 1 to 0, clock low"), .RST0(1'b1), .CLK0(1'b0)) c_a (u_a, d_a);
    ctrl_reset_case #(.NAME("rst_n x to 0, clock low"), .RST0(1'bx), .CLK0(1'b0)) c_b (u_b, d_b);
    ctrl_reset_case #(.NAME("rst_n x to 0, clock high"), .RST0(1'bx), .CLK0(1'b1)) c_c (u_c, d_c);

    // print times in ns
    initial $timeformat(-9, 1, "", 0);

    // stop on a hang
    initial begin
        #100000;
        $display("ctrl_reset: time-out, the cases did not finish");
        $fatal(1);
    end

    // print the figure once every case has finished
    initial begin
        wait (d_a && d_b && d_c);
        $display("unknown = %0d", u_a + u_b + u_c);
        $display("ctrl_reset: end");
        $finish;
    end

endmodule
