// pass and fail counts of a testbench; its last line reports them
int passed = 0, failed = 0;

task automatic check(input bit condition, input string what);
  if (condition) passed++;
  else begin
    failed++;
    $display("FAIL %s", what);
  end
endtask
