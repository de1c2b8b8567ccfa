// scan_cosim: the digital side of benches/scan.sp, run by ngspice's d_cosim in Icarus (bench
// code). The product's zebin_ctrl with the bench's sequencer scan_seq. d_cosim maps its ports as
// one input vector and one output vector, the first bit of the instance's list being the vector's
// MSB:  a... [clk rst_n] [sw3 sw2 sw1 sw0 rdy] ...
`timescale 1ns/1ps

module scan_cosim (
    input  logic [1:0] in,      // {clk, rst_n}
    output logic [4:0] out      // {sw[3:0], rdy}
);

    logic       clk, rst_n, en, rdy, done;
    logic [1:0] ch;
    logic [3:0] sw;

    assign clk   = in[1];
    assign rst_n = in[0];
    assign out   = {sw, rdy};

    zebin_ctrl #(.SETTLE(100)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .ch(ch), .sw(sw), .rdy(rdy)
    );

    scan_seq seq (
        .clk(clk), .rst_n(rst_n), .rdy(rdy), .en(en), .ch(ch), .done(done)
    );

endmodule
