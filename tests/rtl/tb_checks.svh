// Shared by the self-checking benches of tests/rtl, included inside each bench's module: the pass
// and fail counts, check(), finish_checks(), which prints 'N passed, M failed' and ends with $fatal
// when any check failed, and time_out(), for a bench that hangs (one failure more).
int n_pass = 0;
int n_fail = 0;

task automatic check(input bit ok, input string what);
  if (ok) n_pass++;
  else begin
    n_fail++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  end
endtask

task automatic finish_checks(input string bench);
  $display("%0d passed, %0d failed", n_pass, n_fail);
  if (n_fail != 0) $fatal(1, "%s: %0d checks failed", bench, n_fail);
  $finish;
endtask

task automatic time_out(input string bench);
  $display("%0d passed, %0d failed", n_pass, n_fail + 1);
  $fatal(1, "%s: time-out", bench);
endtask
