// ZEBIN scan sequencer (bench code)
`timescale 1ns/1ps

module scan_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rdy,
    output logic       en,
    output logic [1:0] ch,
    output logic       done
);

    // list the channels
    // With the scan bench's pins (pass 1: 0.2, 1.2, 2.1 and VDD-0.2 V on pins 0-3; pass 2: pin 0 at
    // 0 V, pin 3 at VDD), pass 1 makes both full-range steps and visits every channel; pass 2 puts a
    // rail pin (0 V, then VDD) on, each followed by a channel that is judged.
    localparam int N = 10;
    function automatic logic [1:0] seq(input int i);
        case (i)
            // pass 1
            0: seq = 2'd0;  1: seq = 2'd3;  2: seq = 2'd0;
            3: seq = 2'd1;  4: seq = 2'd2;  5: seq = 2'd3;
            // pass 2
            6: seq = 2'd0;  7: seq = 2'd2;  8: seq = 2'd3;  9: seq = 2'd1;
            default: seq = 2'd0;
        endcase
    endfunction

    int step;   // index of the request in seq()

    // request the next channel at each clock that sees rdy
    // Each request takes SETTLE + 3 clocks: rdy seen (1), ch changes and all switches open (1), the
    // new switch closes, SETTLE clocks to rdy. After the last, en falls, every switch opens and done
    // rises.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= 0;
            en   <= 1'b0;
            ch   <= seq(0);
            done <= 1'b0;
        end else if (!en && !done) begin
            en   <= 1'b1;               // first request
        end else if (en && rdy) begin
            if (step == N - 1) begin
                en   <= 1'b0;
                done <= 1'b1;
            end else begin
                step <= step + 1;
                ch   <= seq(step + 1);
            end
        end
    end

endmodule
