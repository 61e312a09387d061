// ilcm_closed_loop: the logic (rtl/ilcm_ctrl.sv) closed around the macro's model
// (ilcm_analog_model), with the bench's reference source, reset and register-port tasks and a probe
// of the output phase. Used by model/tb_model.sv (cold start, phase step) and benches/logic.sv
// (the self-checking logic bench); it is a bench part, not the product.
//
// Reference: starts 5 ns after the parameters are loaded, period 1 / fref_hz (the parameter file);
// set_fref() changes the period from the next edge, step_phase() delays every later edge by a step.
// Phase probe: at every rising reference edge, the delay to the next rising clk_i edge (d_ps, ps),
// and a count of reference edges (n_ref).
// Assertion ($fatal): den (the macro's divider enable) is high whenever the sequencer's window
// counter counts div8 for a search or a calibration, and whenever the lock flag is high (the
// monitor judges then), checked at every falling reference edge.
`timescale 1ns / 1fs

module ilcm_closed_loop;
  import ilcm_pkg::*;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic [AW-1:0] reg_addr = '0;
  logic [DW-1:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [DW-1:0] reg_rdata;
  logic en, den, inj_en, lock, lol, cal_fail, st_fail;
  logic [NB-1:0] band;
  logic [ND-1:0] dac;
  logic [NT-1:0] trim;
  logic clk_i, div8, bb;
  logic [3:0] dcd_hi, dcd_lo;

  ilcm_ctrl u_ctrl (
      .clk_ref  (ref_clk),
      .rst_n    (rst_n),
      .div8     (div8),
      .bb       (bb),
      .dcd_hi   (dcd_hi),
      .dcd_lo   (dcd_lo),
      .en       (en),
      .den      (den),
      .inj_en   (inj_en),
      .band     (band),
      .dac      (dac),
      .trim     (trim),
      .lock     (lock),
      .lol      (lol),
      .cal_fail (cal_fail),
      .st_fail  (st_fail),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we   (reg_we),
      .reg_rdata(reg_rdata)
  );

  ilcm_analog_model #(.NB(NB), .ND(ND), .NT(NT)) u_ana (
      .ref_clk(ref_clk),
      .en     (en),
      .den    (den),
      .inj_en (inj_en),
      .band   (band),
      .dac    (dac),
      .trim   (trim),
      .clk_i  (clk_i),
      .div8   (div8),
      .bb     (bb),
      .dcd_hi (dcd_hi),
      .dcd_lo (dcd_lo)
  );

  // ---- div8 counted only while the dividers run
  always @(negedge ref_clk) begin
    if (u_ctrl.u_seq.measuring === 1'b1 && u_ctrl.u_seq.w_busy === 1'b1 && den !== 1'b1)
      $fatal(1, "ilcm_closed_loop: div8 counted (sequencer state %0d) while den is %b", u_ctrl.state, den);
    if (lock === 1'b1 && den !== 1'b1)
      $fatal(1, "ilcm_closed_loop: lock flag high (monitor judging) while den is %b", den);
  end

  // ---- reference source
  real tref_ns = 4.0;
  real shift_ns = 0.0;
  longint n_ref = 0;
  real t_ref_ns = 0.0;   // time of the last rising edge
  initial begin
    real sh;
    wait (u_ana.loaded);
    tref_ns = 1.0e9 / u_ana.fref_hz;
    #5;
    forever begin
      ref_clk = 1'b1;
      n_ref++;
      t_ref_ns = $realtime;
      #(tref_ns / 2.0);
      ref_clk = 1'b0;
      sh = shift_ns;  // a step asked for before this point delays the next rising edge
      shift_ns = 0.0;
      #(tref_ns / 2.0 + sh);
    end
  end

  task automatic set_fref(input real f_hz);
    tref_ns = 1.0e9 / f_hz;
  endtask

  task automatic step_phase(input real step_ps);  // positive: the reference later
    shift_ns = step_ps * 1.0e-3;
  endtask

  // ---- phase probe: reference edge to the next rising clk_i edge
  real d_ps = 0.0;
  longint n_d = 0;  // reference edge whose delay d_ps is
  bit armed = 1'b0;
  real t_arm = 0.0;
  longint k_arm = 0;
  always @(posedge ref_clk) begin
    armed = 1'b1;
    t_arm = $realtime;
    k_arm = n_ref;
  end
  always @(posedge clk_i) begin
    if (armed) begin
      real tn;
      tn = $realtime;  // copied first: Verilator 5.046 truncates `$realtime * k` to whole ns
      d_ps = (tn - t_arm) * 1.0e3;
      n_d = k_arm;
      armed = 1'b0;
    end
  end

  // ---- +trace: one line at each change of the sequencer's state and at each search window
  initial begin
    if ($test$plusargs("trace")) begin
      forever begin
        @(u_ctrl.state or u_ctrl.u_seq.w_done or u_ctrl.u_lock.win_done);
        #0.01;
        $display("trace t=%.1f ns state=%0d band=%0d dac=%0d trim=%0d w_done=%b w_res=%0d lk_done=%b bal=%b slew=%b f=%.4g lock=%b",
                 $realtime, u_ctrl.state, band, dac, trim, u_ctrl.u_seq.w_done, u_ctrl.u_seq.w_res,
                 u_ctrl.u_lock.win_done, u_ctrl.u_lock.balanced, u_ctrl.u_lock.slewing, u_ana.f_now, lock);
      end
    end
  end

  // ---- reset and the register port (on the reference, driven half a cycle from its edges)
  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  // reset held with the ring off, released at t_release (ns) between two reference edges; returns
  // three edges later, once the logic's reset synchroniser has let go (registers writable)
  real t_release = 0.0;
  task automatic reset_pulse();
    #1;
    rst_n = 1'b0;
    wait (u_ana.loaded);
    cycles(4);
    @(negedge ref_clk);
    rst_n = 1'b1;
    t_release = $realtime;
    cycles(3);
  endtask

  task automatic reg_write(input logic [AW-1:0] a, input logic [DW-1:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    reg_wdata = d;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [AW-1:0] a, output logic [DW-1:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    @(negedge ref_clk);  // one edge: reg_rdata is a flop
    d = reg_rdata;
  endtask

  // the ring's free-running frequency at the present codes (from the model's tables)
  function automatic real f_free(input int b, input int c);
    return u_ana.u_ring.f_code(b, c);
  endfunction

  // the band and code whose free-running frequency is nearest f (inside the band's code range,
  // the band whose mid code is nearest)
  task automatic best_codes(input real f, output int b_best, output int c_best);
    real err, e;
    err = 1.0e30;
    b_best = 0;
    c_best = 0;
    for (int b = 0; b < (1 << NB); b++) begin
      if (f >= f_free(b, 0) && f <= f_free(b, (1 << ND) - 1)) begin
        for (int c = 0; c < (1 << ND); c++) begin
          e = f_free(b, c) - f;
          if (e < 0) e = -e;
          if (e < err - 1.0 || (e < err + 1.0 && (c - 512) * (c - 512) < (c_best - 512) * (c_best - 512))) begin
            err = e;
            b_best = b;
            c_best = c;
          end
        end
      end
    end
  endtask
endmodule
