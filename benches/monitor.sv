// monitor bench: the self-test monitor's frequency measurement against the model's true ring
// frequency. The logic (rtl/ilcm_ctrl.sv) runs with its sequencer stopped and the ring held by the
// register overrides (en on, den following it, injection off, band and DAC set) at a sweep of
// free-running frequencies from -3 % to +3 % of 16 fref (both signs of the error), each for three
// monitor windows; the last finished window's MON_COUNT is read through the register port. One line
// a point:
//   point F_TRUE_HZ COUNT FREF_HZ
// (F_TRUE_HZ: the model's ring frequency at those codes); benches/monitor.py turns them into the
// monitor's error. Plusargs: +params=FILE.
`timescale 1ns / 1fs

module monitor_bench;
  import ilcm_pkg::*;

  ilcm_closed_loop u ();

  initial begin
    logic [DW-1:0] r;
    int b, c, npts;
    real off, ft;
    npts = 0;
    u.reset_pulse();
    u.reg_write(A_CTRL, 16'h0000);
    for (int s = -6; s <= 6; s++) begin
      off = real'(s) * 0.5e-2;
      u.best_codes(16.0 * u.u_ana.fref_hz * (1.0 + off), b, c);
      u.reg_write(A_BAND_SET, DW'(b));
      u.reg_write(A_DAC_SET, DW'(c));
      u.reg_write(A_OVR, DW'((1 << O_BAND) | (1 << O_DAC) | (1 << O_INJ) | (1 << O_EN) | (1 << O_EN_V)));
      u.cycles(3 * MON_WIN + 8);
      u.reg_read(A_MON_COUNT, r);
      ft = u.f_free(b, c);
      $display("point %.6e %0d %.6e", ft, r, u.u_ana.fref_hz);
      npts++;
    end
    $display("points %0d", npts);
    $finish;
  end
endmodule
