// Shared by the sequencer's benches (tb_ilcm_seq_acq, tb_ilcm_seq_cal), included inside each bench's
// module, which declares clk_ref, TREF, state, bb_sync, lk_done, lk_bal, lk_slew, gain, lk_run and
// the state codes S_ACQ and S_TRK: steps of reference cycles with the inputs changed a quarter cycle
// after a rising edge.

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

// ilcm_handover's fine stage, called a quarter cycle after the turn's edge: ACQ with the lock
// detector idle, at twice the fine gain g_fine for ACQ_FINE_GEAR edges, then at g_fine, for
// ACQ_FINE_SETTLE + 2^ACQ_FINE_AVG edges in all, whatever the decisions (they alternate here), then
// the hand-over: TRK at the tracking gain g_trk, lk_run high, on the next edge
task automatic fine_to_trk(input string why, input int g_fine, input int g_trk);
  bit bad;
  int n;
  n = ACQ_FINE_SETTLE + (1 << ACQ_FINE_AVG);
  bad = 1'b0;
  for (int i = 0; i < n; i++) begin
    bad |= (state != 4'(S_ACQ)) || lk_run || (gain != 12'((i < ACQ_FINE_GEAR) ? 2 * g_fine : g_fine));
    if (i == n - 1) break;
    bb_sync = i[0];
    edges(1);
  end
  check(!bad, $sformatf("%s: the fine stage, %0d edges in ACQ at %0d, then %0d from edge %0d, lock detector idle (state %0d, gain %0d)",
                        why, n, 2 * g_fine, g_fine, ACQ_FINE_GEAR, state, gain));
  edges(1);
  check(state == 4'(S_TRK) && lk_run && gain == 12'(g_trk),
        $sformatf("%s: the hand-over, %0d edges after the turn: TRK at the tracking gain, lk_run high (state %0d, gain %0d)",
                  why, n, state, gain));
endtask
