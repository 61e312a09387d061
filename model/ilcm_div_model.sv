// ilcm_div_model: the three transistor divide-by-2 stages after the ring, as toggles on the rising
// edge of their input, held low (reset) while den (the macro's divider enable) is low: div8 then
// does not toggle, whatever the ring does. div8 = ring / 8. Assertion: den known whenever the input
// rises.
`timescale 1ns / 1fs

module ilcm_div_model (
    input  logic clk_in,
    input  logic den,
    output logic div8
);
  logic d2 = 1'b0, d4 = 1'b0, d8 = 1'b0;
  assign div8 = d8;
  always @(posedge clk_in or negedge den) begin
    if (den !== 1'b1) begin
      if (den !== 1'b0) $fatal(1, "ilcm_div_model: den unknown");
      d2 <= 1'b0;
    end else d2 <= ~d2;
  end
  always @(posedge d2 or negedge den) begin
    if (den !== 1'b1) d4 <= 1'b0;
    else d4 <= ~d4;
  end
  always @(posedge d4 or negedge den) begin
    if (den !== 1'b1) d8 <= 1'b0;
    else d8 <= ~d8;
  end
endmodule
