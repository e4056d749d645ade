// wake_seq: wake-up sequencer of the Inigap reference.
//
// Lives on the switched rail VDDD (header D in pwr_hdr): unpowered and unclocked while EN is
// low (DR-7). RST_N comes from pwr_hdr's supply-good detector: low while EN is low or VDDD is
// not yet good, released asynchronously (DR-8). pwr_hdr clamps PRE = EN and not PRE_DONE,
// READY = EN and READY_I, so both outputs are taken as low while VDDD is off.
//
// Structure (every flop reset asynchronously by RST_N, none set):
//   sync1, sync2   two-flop synchroniser of RST_N: asynchronous assert, synchronous release
//   cnt            saturating up-counter, counts only while sync2 is high, stops at N_READY-1
//   PRE_DONE       flop: set when cnt = N_PRE-1 (and sync2), held until RST_N falls
//   READY_I        flop: set when cnt = N_READY-1 (and sync2), held until RST_N falls
// Both outputs are flop outputs, so they rise once, on a clock edge, without glitches.
// The counter flops are released asynchronously with RST_N, but their D input equals their
// reset value (0) until sync2 is high, so that release meets no recovery constraint; only
// sync1 sees the raw release.
//
// Timing, counting rising CLK edges after the release of RST_N (edge 1 is the first one that
// sync1 captures as high):
//   edge 1            sync1 = 1
//   edge 2            sync2 = 1                      (cnt = 0)
//   edge 2+k          cnt = k                        (k = 1 .. N_READY-1, then cnt holds)
//   edge 2+N_PRE      PRE_DONE = 1
//   edge 2+N_READY    READY_I = 1
// The counter stops at edge 1+N_READY (cnt = N_READY-1); from edge 2+N_READY on no flop
// changes state until RST_N falls, and only the clock pins toggle.
// So the release of RST_N to PRE_DONE is (1+N_PRE) to (2+N_PRE) clock periods plus clock-to-Q
// (to READY_I the same with N_READY), by where in the period the release falls. A release
// within sync1's recovery window before an edge may instead be counted from the next edge: up
// to (2+N) periods plus that window and sync1's resolution time. At the 4 MHz bench clock
// (250 ns) and the defaults N_PRE = 10, N_READY = 28: PRE_DONE 2.75 to 3.0 us and READY_I
// 7.25 to 7.5 us after RST_N rises. N_READY was 36 until the wake bench at ss_cold gave READY at
// 10.6 us after EN (doc/failures.md, F13), then 32 with N_PRE 16; with the boost's new switch
// and the parked output held at VSS, VREF settles before the boost ends at the slowest corner,
// so PRE falls after 10 counts; READY came after 24 until the zero resistor in the core loop's
// compensation slowed the core's final approach at sf_hot (ready_margin -0.02 us, review of that
// change, RC-1), so it comes after 28.
// Flop count: 2 + clog2(N_READY) + 2 (nine at the defaults).

`timescale 1ns/1ps

module wake_seq #(
    parameter int N_PRE   = 10,   // cycles of the synchronised count until PRE_DONE
    parameter int N_READY = 28    // cycles of the synchronised count until READY_I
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
