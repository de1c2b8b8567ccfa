// ZEBIN channel control (VCORE domain)
`timescale 1ns/1ps

module zebin_ctrl #(
    parameter int SETTLE = 100          // clocks from the switch closing to rdy (>= 1)
) (
    input  logic       clk,
    input  logic       rst_n,           // asynchronous assert, synchronous release
    input  logic       en,              // channel request
    input  logic [1:0] ch,              // requested channel
    output logic [3:0] sw,              // T-switch selects, one-hot or zero (1 = closed)
    output logic       rdy              // the connected channel is ch and has settled
);

    // refuse a SETTLE below 1
    if (SETTLE < 1) begin : g_bad_settle
        $error("zebin_ctrl: SETTLE must be at least 1");
    end

    // size the counter: SETTLE-1 down to 0
    localparam int CW = (SETTLE > 1) ? $clog2(SETTLE) : 1;

    // synchronise the reset's release
    // Both flops clear at once with rst_n low, so sw is 0 before any clock; the release reaches
    // rst_q_n on the second edge, and every flop leaves reset on the same one. Hold rst_n low while
    // VCORE rises: the flops then never hold a power-up value, even with the clock stopped (the level
    // shifters keep every channel off until VCORE is there, design review R6).
    logic rst_m_n, rst_q_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_m_n <= 1'b0;
            rst_q_n <= 1'b0;
        end else begin
            rst_m_n <= 1'b1;
            rst_q_n <= rst_m_n;
        end
    end

    // step the channel state
    // IDLE: all open, no request. BREAK: all open for one clock. SETTLING: cur's switch closed,
    // counting. READY: closed and settled. en low opens every switch at the next clock.
    // One dead clock of 20 ns at 50 MHz breaks before it makes. SETTLE = 100 clocks = 2 us covers
    // the worst channel change at ss: 20 ns + 2.6 V / 3 V/us + 0.3 us = 1.2 us.
    typedef enum logic [1:0] {IDLE, BREAK, SETTLING, READY} state_t;
    state_t          state;
    logic [1:0]      cur;               // the channel being connected or connected
    logic [CW-1:0]   cnt;

    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            state <= IDLE;
            cur   <= 2'd0;
            cnt   <= '0;
            sw    <= 4'b0000;
        end else if (!en) begin
            state <= IDLE;
            sw    <= 4'b0000;
        end else if (state == IDLE || ch != cur) begin
            // open everything for one clock on en rising or a new channel
            state <= BREAK;
            cur   <= ch;
            sw    <= 4'b0000;
        end else begin
            case (state)
                BREAK: begin
                    state <= SETTLING;
                    sw    <= 4'b0001 << cur;
                    cnt   <= CW'(SETTLE - 1);
                end
                SETTLING: begin
                    if (cnt == '0) state <= READY;
                    else           cnt   <= cnt - 1'b1;
                end
                default: ;      // READY holds
            endcase
        end
    end

    // flag the settled channel
    // rdy is a level, forced low at once while en is low or ch differs from cur, so a read at the
    // edge after a change of ch never sees a stale high. Asking again for cur keeps it high.
    assign rdy = (state == READY) && en && (ch == cur);

endmodule
