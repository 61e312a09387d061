// Shared by the sequencer's benches (tb_ilcm_seq_acq, tb_ilcm_seq_cal), included inside each bench's
// module, which declares clk_ref, TREF, state, bb_sync, lk_done, lk_bal and lk_slew: steps of
// reference cycles with the inputs changed a quarter cycle after a rising edge.

// n rising edges, then a quarter cycle
task automatic edges(input int n);
  repeat (n) @(posedge clk_ref);
  #(TREF / 4);
endtask

// decisions of a pattern, one a cycle, first character first
task automatic feed(input string pat);
  for (int i = 0; i < pat.len(); i++) begin
    bb_sync = (pat[i] == "1");
    edges(1);
  end
endtask

// one cycle of a lock-detector verdict
task automatic verdict(input bit bal, input bit slew);
  lk_done = 1'b1;
  lk_bal = bal;
  lk_slew = slew;
  edges(1);
  lk_done = 1'b0;
endtask

// wait (at most n cycles) for a state; true when reached
task automatic wait_state(input int s, input int n, output bit ok);
  ok = 0;
  for (int i = 0; i < n && !ok; i++) begin
    if (state == 4'(s)) ok = 1;
    else edges(1);
  end
endtask
