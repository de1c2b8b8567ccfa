// ZEBIN control self-checking bench (bench code)
`timescale 1ns/1ps

module ctrl_bench;

    localparam int      SETTLE = 100;       // the product's default: 2 us at 50 MHz
    localparam realtime TCLK   = 20.0;      // 50 MHz
    localparam real     ERR_MAX = 0.8e-3;   // V, OUT against the selected source when rdy rises
    localparam int      NRAND  = 80;        // random requests
    localparam int      SEED   = 20261224;

    // pin sources at distinct voltages, as in the scan bench
    localparam real V0 = 0.2, V1 = 1.2, V2 = 2.1, V3 = 3.1;

    logic       clk, rst_n, en;
    logic [1:0] ch;
    logic [3:0] sw;
    logic       rdy;
    real        vout;

    // run the product's control into the real-number model
    // The model's parameter defaults are those of the typical corner (3.3 V, 27 C).
    zebin_ctrl #(.SETTLE(SETTLE)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .ch(ch), .sw(sw), .rdy(rdy)
    );

    zebin u_model (
        .vsrc0(V0), .vsrc1(V1), .vsrc2(V2), .vsrc3(V3), .sw(sw), .out(vout)
    );

    // clock at 50 MHz; inputs change on the falling edge
    initial begin
        clk = 1'b0;
        forever #(TCLK / 2) clk = ~clk;
    end

    int failures = 0;
    bit checking = 0;

    function automatic real vsrc(input logic [1:0] c);
        case (c)
            2'd0: return V0;
            2'd1: return V1;
            2'd2: return V2;
            default: return V3;
        endcase
    endfunction

    function automatic logic [3:0] onehot(input logic [1:0] c);
        return 4'b0001 << c;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("ctrl_bench FAIL t = %0t ns: %s (en = %b ch = %0d sw = %b rdy = %b)",
                 $time, what, en, ch, sw, rdy);
    endtask

    // ---- checks at each rising edge ---------------------------------------------------------
    // Read just before the edge, as a user clocked by clk reads: sw and rdy as the previous edge
    // left them, en and ch as this edge takes them. age counts the edges that have taken the
    // present request (en high, same ch), 1 at the edge that first takes it.
    logic       p_en = 1'b0, p_rdy = 1'b0;
    logic [1:0] p_ch = 2'd0;
    logic [3:0] p_sw = 4'b0000;
    int         age = 0, p_age = 0;
    bit         req_written = 0;        // this edge takes a request written anew, the same ch too
    logic [3:0] exp_sw;
    logic       exp_rdy;

    // coverage of the cases that the sequence must reach
    int n_change_ready = 0, n_change_settling = 0, n_change_dead = 0, n_repeat_ready = 0;
    int n_repeat_settling = 0, n_en_drop = 0, n_en_rise = 0, n_rdy_rise = 0;

    always @(posedge clk) if (checking) begin
        // check sw one-hot or zero and known
        if ((^{sw, rdy}) === 1'bx)
            fail("sw or rdy unknown");
        else if ($countones(sw) > 1)
            fail("more than one switch closed");

        // check break before make: one switch never follows another directly
        if (p_sw != 4'b0000 && sw != 4'b0000 && sw != p_sw)
            fail($sformatf("sw went from %b to %b with no dead clock", p_sw, sw));

        // expect the switches from the previous edge's request
        if (!p_en)            exp_sw = 4'b0000;
        else if (p_age == 1)  exp_sw = 4'b0000;
        else                  exp_sw = onehot(p_ch);
        if (sw !== exp_sw) begin
            if (!p_en)
                fail("en low did not open every switch at the next clock");
            else if (p_age == 1)
                fail($sformatf("no dead clock after the request for channel %0d", p_ch));
            else
                fail($sformatf("channel %0d not closed alone one clock after its dead clock (sw expected %b)",
                               p_ch, exp_sw));
        end

        // expect rdy: settled, and asked for the same channel at this edge
        exp_rdy = p_en && (p_age >= SETTLE + 2) && en && (ch == p_ch);
        if (rdy !== exp_rdy) begin
            if (rdy && p_en && ch != p_ch)
                fail($sformatf("rdy high at the edge after ch changed from %0d to %0d", p_ch, ch));
            else if (rdy && !en)
                fail("rdy high with en low");
            else if (rdy)
                fail($sformatf("rdy early: %0d clocks after the request, %0d expected",
                               p_age, SETTLE + 2));
            else if (p_rdy && en && ch == p_ch)
                fail($sformatf("rdy fell on a repeated request of channel %0d", ch));
            else
                fail($sformatf("rdy late: low %0d clocks after the request", p_age));
        end

        // count the cases reached
        if (en && !p_en) n_en_rise++;
        if (!en && p_en) n_en_drop++;
        if (en && p_en && ch != p_ch) begin
            if (p_rdy)                        n_change_ready++;
            else if (p_age == 1)              n_change_dead++;
            else                              n_change_settling++;
        end
        if (en && p_en && ch == p_ch && req_written) begin
            if (p_rdy) n_repeat_ready++;
            else       n_repeat_settling++;
        end

        // step the request's age
        if (!en)                         age = 0;
        else if (!p_en || ch != p_ch)    age = 1;
        else if (age < SETTLE + 10)      age = age + 1;
        p_age = age;
        p_en  = en;
        p_ch  = ch;
        p_sw  = sw;
        p_rdy = rdy;
    end

    // ---- checks when rdy rises --------------------------------------------------------------
    realtime t_close = 0.0;
    logic [3:0] sw_closed = 4'b0000;

    always @(sw) if (sw != 4'b0000) begin
        t_close   = $realtime;
        sw_closed = sw;
    end

    always @(posedge rdy) if (checking) begin
        n_rdy_rise++;
        // check that rdy waited SETTLE clocks from the switch closing
        if (sw !== onehot(ch) || sw_closed !== sw)
            fail($sformatf("rdy rose with sw = %b for channel %0d", sw, ch));
        else if ($realtime - t_close < SETTLE * TCLK - 0.001)
            fail($sformatf("rdy rose %0.1f ns after channel %0d closed, %0.1f ns expected",
                           $realtime - t_close, ch, SETTLE * TCLK));
        // check OUT against the selected source
        if (vout - vsrc(ch) > ERR_MAX || vsrc(ch) - vout > ERR_MAX)
            fail($sformatf("OUT %0.5f V against channel %0d's %0.3f V when rdy rose (%0.3f mV)",
                           vout, ch, vsrc(ch), (vout - vsrc(ch)) * 1e3));
        else
            $display("ctrl_bench: t = %0t ns: rdy on channel %0d, OUT - source = %0.2f uV",
                     $time, ch, (vout - vsrc(ch)) * 1e6);
    end

    // ---- stimulus ---------------------------------------------------------------------------
    task automatic ask(input logic e, input logic [1:0] c);
        @(negedge clk);
        en = e;
        ch = c;
        req_written = 1;
        @(posedge clk);
        #1 req_written = 0;
    endtask

    task automatic hold(input int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic wait_rdy();
        int n;
        n = 0;
        while (rdy !== 1'b1 && n < SETTLE + 10) begin
            @(negedge clk);
            n++;
        end
        if (rdy !== 1'b1)
            fail($sformatf("rdy not high %0d clocks after the request", SETTLE + 10));
    endtask

    int seed = SEED;
    int action, n, c;

    initial begin
        $timeformat(-9, 1, "", 0);
        rst_n = 1'b0;
        en    = 1'b0;
        ch    = 2'd0;

        // reset, then start checking with en low
        hold(5);
        rst_n = 1'b1;
        hold(5);
        checking = 1;
        hold(2);

        // ask for every channel in turn, both full-range steps among them
        ask(1, 0); wait_rdy(); hold(3);
        ask(1, 3); wait_rdy(); hold(3);
        ask(1, 0); wait_rdy(); hold(3);
        ask(1, 1); wait_rdy(); hold(3);
        ask(1, 2); wait_rdy(); hold(3);
        ask(1, 3); wait_rdy();

        // repeat the request of the connected channel
        ask(1, 3); ask(1, 3); hold(3); ask(1, 3); hold(3);

        // change the request while settling, and during the dead clock
        ask(1, 1); hold(20); ask(1, 2); wait_rdy(); hold(2);
        ask(1, 0); ask(1, 1); wait_rdy(); hold(2);

        // repeat a request while settling
        ask(1, 2); hold(30); ask(1, 2); hold(30); ask(1, 2); wait_rdy(); hold(2);

        // drop en when ready, while settling, for one clock, and change ch while en is low
        ask(0, 2); hold(3); ask(1, 2); wait_rdy(); hold(2);
        ask(1, 3); hold(40); ask(0, 3); hold(2); ask(1, 3); wait_rdy(); hold(2);
        ask(0, 3); ask(1, 3); wait_rdy(); hold(2);
        ask(0, 3); ask(0, 0); hold(3); ask(1, 0); wait_rdy(); hold(2);

        // ask at random clock counts with a fixed seed
        for (int i = 0; i < NRAND; i++) begin
            action = $unsigned($random(seed)) % 8;
            c      = $unsigned($random(seed)) % 4;
            n      = $unsigned($random(seed)) % (SETTLE + 20);
            case (action)
                0, 1, 2: begin ask(1, c); wait_rdy(); hold(n % 8); end    // a full request
                3, 4:    begin ask(1, c); hold(n); end                     // cut at a random count
                5:       begin ask(1, ch); hold(n % 30); end               // a repeat
                6:       begin ask(0, ch); hold(n % 6); end                // en dropped
                default: begin ask(1, c); hold(n % 3); end                 // quick changes
            endcase
        end
        ask(1, 1); wait_rdy(); hold(3);
        ask(0, 1); hold(3);

        // fail on a case the sequence did not reach
        if (n_change_ready == 0)    fail("coverage: no change of channel while ready");
        if (n_change_settling == 0) fail("coverage: no change of channel while settling");
        if (n_change_dead == 0)     fail("coverage: no change of channel in the dead clock");
        if (n_repeat_ready == 0)    fail("coverage: no repeated request while ready");
        if (n_repeat_settling == 0) fail("coverage: no repeated request while settling");
        if (n_en_drop == 0)         fail("coverage: en never dropped");
        if (n_en_rise == 0)         fail("coverage: en never rose");
        $display("ctrl_bench: %0d rdy rises; changes while ready %0d, settling %0d, dead %0d; repeats while ready %0d, settling %0d; en drops %0d, rises %0d",
                 n_rdy_rise, n_change_ready, n_change_settling, n_change_dead, n_repeat_ready,
                 n_repeat_settling, n_en_drop, n_en_rise);
        $display("failures = %0d", failures);
        $display("ctrl_bench: end");
        $finish;
    end

    // stop on a hang
    initial begin
        #2_000_000;
        $display("ctrl_bench: time-out at 2 ms, the sequence did not finish");
        $fatal(1);
    end

endmodule
