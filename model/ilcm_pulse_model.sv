// ilcm_pulse_model: real-number model of pulse_gen (a delay and a gate): one injection pulse per
// rising reference edge while inj_en is high, and the detector's clock clk_bb from the same edge.
//   pulse:  rises T_PULSE after the reference edge (its centre), high for W_PULSE;
//   clk_bb: rises T_BB before the pulse, every cycle (the detector runs with injection off too);
//           the instant that the detector's decision refers to is t_sample after the clk_bb edge:
//           t_sample = T_BB + trim_ps_per_lsb (trim - 16) ps, so code up = sampling later, and
//           code 16 samples at the pulse's centre (the detector's own null offset is in the
//           detector model).
// The detector model reads t_sample (s) and extrapolates the ring's phase to that instant from the
// phase at its clock edge, before the pulse has acted (the pulse pulls the error that the detector
// reads; Loop relations, Injection).
// Assertions: trim known; the sampling instant stays before the pulse's end and after the clk_bb
// edge (|trim_ps_per_lsb (trim - 16)| < T_BB).
`timescale 1ns / 1fs

module ilcm_pulse_model #(
    parameter int NT = 5
) (
    input  logic          ref_clk,
    input  logic          inj_en,
    input  logic [NT-1:0] trim,
    output logic          pulse,
    output logic          clk_bb,
    output real           t_sample   // s after the clk_bb edge
);
  localparam real T_PULSE = 0.080;  // ns, reference edge to the pulse's centre
  localparam real W_PULSE = 0.030;  // ns
  localparam real T_BB = 0.060;     // ns, clk_bb edge before the pulse's centre
  localparam int TMID = 1 << (NT - 1);

  real trim_ps_per_lsb = 1.0;  // loaded by the top model
  bit params_ok = 1'b0;

  initial begin
    pulse = 1'b0;
    clk_bb = 1'b0;
    t_sample = T_BB * 1.0e-9;
  end

  always @(posedge ref_clk) begin
    real off;
    if (!params_ok) $fatal(1, "ilcm_pulse_model: reference running before the parameters were loaded");
    if ($isunknown(trim)) $fatal(1, "ilcm_pulse_model: trim unknown at a reference edge");
    off = trim_ps_per_lsb * real'(int'(trim) - TMID) * 1.0e-3;  // ns
    if (!(off > -T_BB && off < T_BB)) $fatal(1, "ilcm_pulse_model: trim offset %g ns outside the model's window", off);
    t_sample = (T_BB + off) * 1.0e-9;
    #(T_PULSE - T_BB);
    clk_bb = 1'b1;
    #(T_BB);
    if (inj_en === 1'b1) pulse = 1'b1;
    else if (inj_en !== 1'b0) $fatal(1, "ilcm_pulse_model: inj_en unknown at a reference edge");
    #(W_PULSE);
    pulse = 1'b0;
    clk_bb = 1'b0;
  end
endmodule
