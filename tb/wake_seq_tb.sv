// wake_seq_tb: self-checking Icarus bench of rtl/wake_seq.sv (iverilog -g2012).
//
// Four instances share CLK and RST_N: the default (16, 32), a short one (3, 7), the smallest
// legal one (1, 2) and one whose N_READY is a power of two (5, 32, the counter's full range).
// Each numbered check below is one check over all four instances, or over one instance where
// it says so; it fails once however many samples disagree. The bench prints a line for each
// failed check and ends with exactly one line `failures = N`.
//
// Edges are counted as in the RTL: edge 1 is the first rising CLK edge after the release of
// RST_N, PRE_DONE rises at edge 2+N_PRE and READY_I at edge 2+N_READY. This is a zero-delay
// simulation: a release 1 ps before an edge is captured at that edge.

`timescale 1ns/1ps

module wake_seq_tb;

    localparam realtime TCLK = 250.0;   // 4 MHz bench clock
    localparam int      NI   = 4;

    // Parameters of the instances, in the order u0..u3.
    localparam int NP0 = 16, NR0 = 32;
    localparam int NP1 = 3,  NR1 = 7;
    localparam int NP2 = 1,  NR2 = 2;
    localparam int NP3 = 5,  NR3 = 32;

    logic   clk = 1'b0;
    logic   clk_run = 1'b1;
    logic   rst_n;             // X until the bench drives it low, as at power-up
    logic [NI-1:0] pre, rdy;
    int     np [NI];
    int     nr [NI];
    int     failures = 0;
    int     checks = 0;
    int     edge_n = 0;        // rising edges since the last release of RST_N
    realtime t_edge = -1.0;    // time of the last rising CLK edge

    always begin
        #(TCLK / 2);
        if (clk_run) clk = ~clk;
        else         clk = 1'b0;
    end

    always @(posedge clk) begin
        t_edge = $realtime;
        if (rst_n) edge_n = edge_n + 1;
    end
    always @(negedge rst_n) edge_n = 0;

    wake_seq #(.N_PRE(NP0), .N_READY(NR0)) u0 (.CLK(clk), .RST_N(rst_n), .PRE_DONE(pre[0]), .READY_I(rdy[0]));
    wake_seq #(.N_PRE(NP1), .N_READY(NR1)) u1 (.CLK(clk), .RST_N(rst_n), .PRE_DONE(pre[1]), .READY_I(rdy[1]));
    wake_seq #(.N_PRE(NP2), .N_READY(NR2)) u2 (.CLK(clk), .RST_N(rst_n), .PRE_DONE(pre[2]), .READY_I(rdy[2]));
    wake_seq #(.N_PRE(NP3), .N_READY(NR3)) u3 (.CLK(clk), .RST_N(rst_n), .PRE_DONE(pre[3]), .READY_I(rdy[3]));

    // Whole state of each instance, zero-extended, for the hold and reset checks.
    logic [15:0] st [NI];
    assign st[0] = 16'({u0.cnt, u0.sync2, u0.sync1, u0.READY_I, u0.PRE_DONE});
    assign st[1] = 16'({u1.cnt, u1.sync2, u1.sync1, u1.READY_I, u1.PRE_DONE});
    assign st[2] = 16'({u2.cnt, u2.sync2, u2.sync1, u2.READY_I, u2.PRE_DONE});
    assign st[3] = 16'({u3.cnt, u3.sync2, u3.sync1, u3.READY_I, u3.PRE_DONE});

    // State changes of each instance (any flop), for the no-toggle check.
    int st_events [NI];
    initial foreach (st_events[i]) st_events[i] = 0;
    always @(st[0]) st_events[0]++;
    always @(st[1]) st_events[1]++;
    always @(st[2]) st_events[2]++;
    always @(st[3]) st_events[3]++;

    // Rising outputs must come with a rising clock edge (registered, glitch-free).
    int off_edge_rises = 0;
    always @(posedge pre[0] or posedge pre[1] or posedge pre[2] or posedge pre[3] or
             posedge rdy[0] or posedge rdy[1] or posedge rdy[2] or posedge rdy[3]) begin
        #0;
        if ($realtime != t_edge) off_edge_rises++;
    end

    // Count the transitions of each output, to see that each rises exactly once a wake-up.
    int pre_rises [NI];
    int rdy_rises [NI];
    initial foreach (pre_rises[i]) begin pre_rises[i] = 0; rdy_rises[i] = 0; end
    always @(posedge pre[0]) pre_rises[0]++;
    always @(posedge pre[1]) pre_rises[1]++;
    always @(posedge pre[2]) pre_rises[2]++;
    always @(posedge pre[3]) pre_rises[3]++;
    always @(posedge rdy[0]) rdy_rises[0]++;
    always @(posedge rdy[1]) rdy_rises[1]++;
    always @(posedge rdy[2]) rdy_rises[2]++;
    always @(posedge rdy[3]) rdy_rises[3]++;

    task automatic check(input bit ok, input string name);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s (t = %0t)", name, $realtime);
        end
    endtask

    // Both outputs low, and not X, on every instance.
    function automatic bit all_low();
        return (pre === '0) && (rdy === '0);
    endfunction

    // Whole state zero on every instance.
    function automatic bit all_state_zero();
        bit z = 1;
        for (int i = 0; i < NI; i++) z &= (st[i] === '0);
        return z;
    endfunction

    // After a release, sample the outputs 1 ns after each rising edge up to `last` and compare
    // with the expected count; `shift` moves the expected edge (0 = as the RTL counts).
    task automatic check_count(input string name, input int last, input int shift = 0);
        bit ok = 1;
        repeat (last) begin
            @(posedge clk);
            #1;
            for (int i = 0; i < NI; i++) begin
                if (pre[i] !== (edge_n >= 2 + np[i] + shift)) ok = 0;
                if (rdy[i] !== (edge_n >= 2 + nr[i] + shift)) ok = 0;
            end
        end
        check(ok, name);
    endtask

    // Release RST_N `dt` before the next rising edge (dt > 0) or -dt after it (dt < 0).
    task automatic release_near_edge(input realtime dt);
        @(negedge clk);
        if (dt > 0) #(TCLK / 2 - dt);
        else begin @(posedge clk); #(-dt); end
        rst_n = 1'b1;
    endtask

    task automatic reset_for(input int cycles);
        rst_n = 1'b0;
        repeat (cycles) @(posedge clk);
    endtask

    int max_nr;
    int ev [NI];
    bit ok;
    int clk_edges;

    initial begin
        np = '{NP0, NP1, NP2, NP3};
        nr = '{NR0, NR1, NR2, NR3};
        max_nr = 0;
        foreach (nr[i]) if (nr[i] > max_nr) max_nr = nr[i];

        // 1. Outputs low during reset, clock running (first sample before the first edge).
        #0.5;
        rst_n = 1'b0;
        #0.5;
        ok = all_low();
        repeat (5) begin @(negedge clk); ok &= all_low() && all_state_zero(); end
        check(ok, "1 outputs and state low during reset");

        // 2. Exact edges of PRE_DONE and READY_I after a mid-cycle release; they stay high.
        release_near_edge(TCLK / 2);
        check_count("2 PRE_DONE at edge 2+N_PRE, READY_I at edge 2+N_READY, held high",
                    max_nr + 20);
        check(off_edge_rises == 0, "2 outputs rise only at a rising clock edge");
        ok = 1;
        foreach (pre_rises[i]) ok &= (pre_rises[i] == 1) && (rdy_rises[i] == 1);
        check(ok, "2 each output rose exactly once");

        // 3. Counter and every other flop hold once READY_I is high (no state toggling).
        foreach (ev[i]) ev[i] = st_events[i];
        repeat (40) @(posedge clk);
        #1;
        ok = 1;
        foreach (ev[i]) ok &= (st_events[i] == ev[i]);
        check(ok, "3 no flop changes state in 40 cycles after READY_I");
        check(u0.cnt == NR0 - 1 && u3.cnt == NR3 - 1, "3 counter saturated at N_READY-1");

        // 4. Asynchronous reset with the clock stopped: both outputs clear at once.
        @(negedge clk);
        #10;
        clk_run = 1'b0;
        #(2 * TCLK);
        clk_edges = 0;
        fork
            begin @(posedge clk); clk_edges++; end
            begin
                rst_n = 1'b0;
                #0.001;
                check(all_low() && all_state_zero(),
                      "4 reset with clock stopped clears outputs and state within 1 ps");
                #(2 * TCLK);
            end
        join_any
        disable fork;
        check(clk_edges == 0, "4 no clock edge during the stopped-clock reset");
        clk_run = 1'b1;
        reset_for(3);

        // 5. Re-release restarts from zero; release 1 ps before an edge is counted at that edge.
        release_near_edge(0.001);
        check_count("5 release 1 ps before an edge: counted from that edge", max_nr + 4);

        // 6. Asynchronous reset in mid-count (u0 past PRE_DONE, before READY_I): both clear at
        //    once, mid-cycle, without a clock edge.
        reset_for(2);
        release_near_edge(TCLK / 2);
        while (edge_n < 2 + NP0 + 3) @(posedge clk);
        @(negedge clk);
        #20;
        ok = (pre[0] === 1'b1) && (rdy[0] === 1'b0);
        rst_n = 1'b0;
        #0.001;
        check(ok && all_low() && all_state_zero(),
              "6 mid-count reset clears both outputs at once, between clock edges");

        // 7. Release 1 ps after an edge: that edge does not count.
        release_near_edge(-0.001);
        check_count("7 release 1 ps after an edge: counted from the next edge", max_nr + 4);

        // 8. Reset pulse of 20 ns (under a clock period, between edges) after READY_I.
        @(negedge clk);
        #30;
        rst_n = 1'b0;
        #0.001;
        ok = all_low() && all_state_zero();
        #20;
        rst_n = 1'b1;
        check(ok, "8 20 ns reset pulse between edges clears outputs and state");
        foreach (pre_rises[i]) begin pre_rises[i] = 0; rdy_rises[i] = 0; end
        check_count("8 count restarts from zero after the short pulse", max_nr + 4);
        ok = 1;
        foreach (pre_rises[i]) ok &= (pre_rises[i] == 1) && (rdy_rises[i] == 1);
        check(ok, "8 each output rose exactly once after the short pulse");

        // 9. Short reset pulse that spans a rising edge, released right after it.
        @(negedge clk);
        #(TCLK / 2 - 5);
        rst_n = 1'b0;
        #10;
        rst_n = 1'b1;
        check_count("9 10 ns pulse across an edge restarts the count", max_nr + 4);

        // 10. Release coincident with a rising edge (same time step). In zero-delay RTL this is
        //     a race; like a metastable synchroniser, it may be counted from this edge or the
        //     next, never otherwise, and the output order holds.
        reset_for(2);
        @(negedge clk);
        #(TCLK / 2);
        rst_n = 1'b1;
        #1;
        begin
            bit ok0, ok1;
            ok0 = 1;
            ok1 = 1;
            // k counts the edges after the coincident one.
            for (int k = 1; k <= max_nr + 4; k++) begin
                @(posedge clk);
                #1;
                for (int i = 0; i < NI; i++) begin
                    if (pre[i] !== (k >= 1 + np[i]) || rdy[i] !== (k >= 1 + nr[i])) ok0 = 0;
                    if (pre[i] !== (k >= 2 + np[i]) || rdy[i] !== (k >= 2 + nr[i])) ok1 = 0;
                end
            end
            check(ok0 || ok1, "10 release on an edge: counted from that edge or the next");
        end

        // 11. Outputs still high much later, still no glitches.
        repeat (100) @(posedge clk);
        #1;
        check(pre === '1 && rdy === '1, "11 both outputs high 100 cycles later");
        check(off_edge_rises == 0, "11 no output rose off a clock edge in the whole run");

        rst_n = 1'b0;
        #100;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog: a hung bench must not print a passing line.
    initial begin
        #(2ms);
        $display("FAIL watchdog: bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
