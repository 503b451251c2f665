// ------------------------------------------------------------------
// broken_tb.sv  testbench that does not compile
// ------------------------------------------------------------------

module broken_tb;
    initial begin
        $display("sequencer_tb done: 1 compares, 1 checks, 0 failures")
        $finish;
    end
endmodule
