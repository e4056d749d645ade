// wake_seq: wake-up sequencer of the Inigap reference.
//
// On the switched rail VDDD (header D in pwr_hdr), unpowered and unclocked while EN is low.
// RST_N (pwr_hdr: EN and supply-good) resets every flop asynchronously; none is set.
//   sync1, sync2   two-flop synchroniser of RST_N: asynchronous assert, synchronous release
//   cnt            saturating up-counter: counts while sync2 is high, stops at N_READY-1
//   PRE_DONE       flop: set when cnt = N_PRE-1 (and sync2), held until RST_N falls
//   READY_I        flop: set when cnt = N_READY-1 (and sync2), held until RST_N falls
// Both outputs come from flops, so each rises once, on a clock edge, without glitches. The
// counter's D inputs equal its reset value until sync2 is high, so only sync1 sees the raw
// release. pwr_hdr clamps PRE = EN and not PRE_DONE, READY = EN and READY_I.
// The README ("Wake-up timing") gives the edge-by-edge timing and how N_PRE and N_READY were set.

`timescale 1ns/1ps

module wake_seq #(
    parameter int N_PRE   = 4,    // cycles of the synchronised count until PRE_DONE
    parameter int N_READY = 22    // cycles of the synchronised count until READY_I
) (
    input  logic CLK,
    input  logic RST_N,      // from pwr_hdr: low while EN is low or VDDD is not good
    output logic PRE_DONE,   // ends the precharge / boost phase (PRE = EN and not PRE_DONE)
    output logic READY_I     // reference settled (READY = EN and READY_I)
);

    // The count reaches N_READY-1 at most.
    localparam int CW = (N_READY > 2) ? $clog2(N_READY) : 1;

    // N_PRE >= 1 and N_READY > N_PRE: PRE_DONE before READY_I, and both after the synchroniser.
    if (N_PRE < 1 || N_READY <= N_PRE) begin : g_bad_params
        $error("wake_seq: parameters need 1 <= N_PRE < N_READY");
    end

    logic          sync1, sync2;
    logic [CW-1:0] cnt;

    wire cnt_last = (cnt == CW'(N_READY - 1));
    wire pre_hit  = sync2 && (cnt == CW'(N_PRE - 1));
    wire rdy_hit  = sync2 && cnt_last;

    // Synchroniser: the only flops that see the asynchronous release of RST_N at their D path.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
        end
    end

    // Counter: runs once sync2 is high, saturates at N_READY-1 so it stops toggling.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cnt <= '0;
        end else if (sync2 && !cnt_last) begin
            cnt <= cnt + 1'b1;
        end
    end

    // Outputs: set once, held until RST_N falls.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            PRE_DONE <= 1'b0;
            READY_I  <= 1'b0;
        end else begin
            if (pre_hit) PRE_DONE <= 1'b1;
            if (rdy_hit) READY_I  <= 1'b1;
        end
    end

endmodule
