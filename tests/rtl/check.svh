// Pass and fail counts of a testbench, which declares passed and failed
function automatic void check(input bit condition, input string what);
  if (condition) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL %s", what);
  end
endfunction
