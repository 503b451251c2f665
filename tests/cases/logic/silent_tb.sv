// ------------------------------------------------------------------
// silent_tb.sv  testbench that ends without a summary
// ------------------------------------------------------------------

module silent_tb;
    initial #10 $finish;
endmodule
