// ilcm_dcd_model: the four duty-cycle detectors (an RC average of each output against 45 % and 55 %
// of vdd, decided by a comparator clocked by the reference). Each rising reference edge:
//   hi[i] = duty_i > dcd_hi_pct,  lo[i] = duty_i < dcd_lo_pct   while the ring runs;
//   hi = 0, lo = 1 while it is stopped (the outputs rest low: the average sits at 0).
// Outputs change T_CMP after the edge. Where it is optimistic: the RC average is settled at once
// (no start-up lag, no ripple), and the thresholds have no offset beyond the parameter file's.
// Assertion: duties and thresholds in 0 .. 100 % with lo < hi (checked when loaded).
`timescale 1ns / 1fs

module ilcm_dcd_model (
    input  logic       ref_clk,
    input  logic       running,
    output logic [3:0] hi,
    output logic [3:0] lo
);
  localparam real T_CMP = 0.200;  // ns
  real duty_pct[4];
  real hi_pct = 55.0;
  real lo_pct = 45.0;
  bit params_ok = 1'b0;

  initial begin
    hi = 4'b0000;
    lo = 4'b1111;
  end

  always @(posedge ref_clk) begin
    logic [3:0] h, l;
    if (!params_ok) $fatal(1, "ilcm_dcd_model: clocked before the parameters were loaded");
    for (int i = 0; i < 4; i++) begin
      h[i] = (running === 1'b1) && duty_pct[i] > hi_pct;
      l[i] = (running !== 1'b1) || duty_pct[i] < lo_pct;
    end
    hi <= #(T_CMP) h;
    lo <= #(T_CMP) l;
  end
endmodule
