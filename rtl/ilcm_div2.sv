// ilcm_div2: the last divide-by-2 of the x16 chain, in logic.
//
// The ring is divided by 8 by three transistor divide-by-2 stages (at most 600 MHz); one toggle
// flop here makes div16, the 16th subharmonic that the band search and the self-test monitor
// count against the reference. A toggle flop gives a 50 % duty cycle whatever the duty of div8.
//
// Reset: rst_n is asynchronous and active low. div8 only runs while the ring runs, so the reset's
// release is synchronised to div8 itself (two flops, RST_SYNC = 1): div16 stays low and known
// until two div8 edges after the release, and never makes a runt pulse at the release.
`timescale 1ns / 1ps

module ilcm_div2 #(
    parameter bit RST_SYNC = 1'b1  // 1: synchronise the release of rst_n to div8 here
) (
    input  logic div8,   // ring / 8 from the transistor dividers, <= 600 MHz
    input  logic rst_n,  // asynchronous reset, active low
    output logic div16   // ring / 16
);
  logic rst_ns;
  generate
    if (RST_SYNC) begin : g_rst_sync
      logic [1:0] rst_q;
      always_ff @(posedge div8 or negedge rst_n) begin
        if (!rst_n) rst_q <= 2'b00;
        else rst_q <= {rst_q[0], 1'b1};
      end
      assign rst_ns = rst_q[1];
    end else begin : g_rst_direct
      assign rst_ns = rst_n;
    end
  endgenerate

  always_ff @(posedge div8 or negedge rst_ns) begin
    if (!rst_ns) div16 <= 1'b0;
    else div16 <= ~div16;
  end

endmodule
