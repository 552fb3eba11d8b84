// Testbench that stops with an error after its summary.
module fatal;
  initial begin
    $display("fatal_tb: result checks 1 unknown 0 wrong 0");
    $display("fatal_tb: done");
    $fatal(1, "stopped");
  end
endmodule
