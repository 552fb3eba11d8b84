// Testbench that does not compile.
module compile_error;
  initial $display("compile_error: result checks 1 unknown 0 wrong 0")
endmodule
