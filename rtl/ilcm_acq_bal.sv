// ilcm_acq_bal: the end of acquisition. While run is high it keeps the last ACQ_HIST synchronised
// detector decisions and raises bal once at least ACQ_HIST decisions have been taken since run rose
// and the decision changed sign at least ACQ_TOGGLES times over them.
//
// Why this rule: a loop that has reached the detector's null dithers about it at the acquisition
// gain (2 LSB a reference cycle) in a limit cycle whose half period is about twice the loop's delay
// (two synchroniser flops, the accumulator, and the ring's phase following its frequency through the
// injection): on the model a sign change every 7 cycles with full injection and every 8 to 9 with
// half of it (docs/notes/logic-acq-exit.md), so 20 decisions hold 3 changes. A loop still slewing
// gives one sign all the time, and the start's pull-in or a slip of the ring to its other lock
// point (half an output period away, where the detector reads with the opposite sign and the loop
// walks away) gives one or two changes, not three. The first sign change alone (the rule before)
// came during a pull-in and left the code slewing at the tracking gain; 3 changes in 12 decisions
// never came on the noiseless model. ilcm_seq (the product) and ilcm_loop_core (the transistor
// bench's logic) both use this module, so the bench runs the product's rule.
// Reset: asynchronous, active low; everything low (no unknown output).
`timescale 1ns / 1ps

module ilcm_acq_bal
  import ilcm_pkg::*;
(
    input  logic clk_ref,
    input  logic rst_n,
    input  logic run,      // high: acquiring; low: clears the history
    input  logic bb_sync,  // synchronised decision, 1 = ring early
    output logic bal       // the last ACQ_HIST decisions changed sign at least ACQ_TOGGLES times
);
  localparam int NW = $clog2(ACQ_HIST + 1);
  logic [ACQ_HIST-1:0] hist;
  logic [NW-1:0] n_taken;
  int toggles;
  always_comb begin
    toggles = 0;
    for (int k = 1; k < ACQ_HIST; k++) toggles += int'(hist[k] != hist[k-1]);
  end
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      hist    <= '0;
      n_taken <= '0;
    end else if (!run) begin
      hist    <= '0;
      n_taken <= '0;
    end else begin
      hist <= {hist[ACQ_HIST-2:0], bb_sync};
      if (n_taken < NW'(ACQ_HIST)) n_taken <= n_taken + 1'b1;
    end
  end
  assign bal = run && (n_taken >= NW'(ACQ_HIST)) && (toggles >= ACQ_TOGGLES);
endmodule
