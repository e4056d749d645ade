// wake_seq_cosim: the wake-up sequencer as ngspice's d_cosim runs it (Icarus through ivlng).
//
// ivlng maps the top module's ports in their order: inputs [CLK RST_N], outputs [PRE_DONE
// READY_I XBAD]; the transient benches' harness (wake_seq_cs in benches/inigap_tb.inc) bridges them.
`timescale 1ns/1ps

module wake_seq_cosim #(
    parameter int N_PRE   = 4,
    parameter int N_READY = 22
) (
    input  wire  CLK,
    input  wire  RST_N,
    output logic PRE_DONE,
    output logic READY_I,
    output logic XBAD       // 1 once any flop or output is unknown after the first reset
);

    // ivlng sets the inputs before the always blocks wait on their edges, so a reset that is
    // low from time 0 shows them no negedge and the flops stay X. A real flop is held by the
    // level: the reset seen here starts high for 1 ps, so a low RST_N gives the edge at once.
    logic boot = 1'b1;
    initial #0.001 boot = 1'b0;
    wire rst_n_i = RST_N | boot;

    wake_seq #(.N_PRE(N_PRE), .N_READY(N_READY)) u_seq (
        .CLK(CLK), .RST_N(rst_n_i), .PRE_DONE(PRE_DONE), .READY_I(READY_I)
    );

    // d_cosim shows X as 0 V with no warning: XBAD flags it, so the benches can refuse their
    // figures. Read at each clock edge, before the edge's own updates: a state still unknown
    // there was never reset (or went unknown at the edge before); XBAD stays set.
    initial XBAD = 1'b0;
    always @(posedge CLK) begin
        if (rst_n_i && $isunknown({u_seq.sync1, u_seq.sync2, u_seq.cnt, PRE_DONE, READY_I}))
            XBAD <= 1'b1;
    end

endmodule
