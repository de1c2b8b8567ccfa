// ZEBIN scan co-simulation top (bench code)
`timescale 1ns/1ps

module scan_cosim (
    input  logic [1:0] in,      // {clk, rst_n}
    output logic [4:0] out      // {sw[3:0], rdy}
);

    logic       clk, rst_n, en, rdy, done;
    logic [1:0] ch;
    logic [3:0] sw;

    // unpack the vectors
    // d_cosim passes one input and one output vector, the first bit of the instance's list being
    // the vector's MSB:  a... [clk rst_n] [sw3 sw2 sw1 sw0 rdy] ...
    assign clk   = in[1];
    assign rst_n = in[0];
    assign out   = {sw, rdy};

    // run the product's control with the bench's sequencer
    zebin_ctrl #(.SETTLE(100)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .ch(ch), .sw(sw), .rdy(rdy)
    );

    scan_seq seq (
        .clk(clk), .rst_n(rst_n), .rdy(rdy), .en(en), .ch(ch), .done(done)
    );

endmodule
