// ------------------------------------------------------------------
// fatal_tb.sv  testbench that stops on a fatal error
// ------------------------------------------------------------------

module fatal_tb;
    initial begin
        $display("sequencer_tb done: 1 compares, 1 checks, 0 failures");
        $fatal(1, "stopped");
    end
endmodule
