// ------------------------------------------------------------------
// sequencer_reset_tb.sv  unknown outputs after reset from power-up
// ------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam int PERIOD = 100;
    localparam int GUARD  = 2000;
    localparam int SETTLE = 300;

    // every input, the clock included, starts unknown
    logic       clk;
    logic       rst_n;
    logic       test_en;
    logic       trig;
    logic [5:0] hold_dly;
    logic       inj, hold;

    sequencer #(.GUARD(GUARD), .SETTLE(SETTLE)) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .trig     (trig),
        .hold_dly (hold_dly),
        .inj      (inj),
        .hold     (hold)
    );

    initial begin
        #(230);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // ------------------------------------------------------------------
    // Unknown-output check
    // ------------------------------------------------------------------

    bit watching    = 0;
    int checks      = 0;
    int unknowns    = 0;
    int inj_pulses  = 0;
    int hold_pulses = 0;

    task automatic check_outputs(string where);
        // Reduction XOR in place of $isunknown, which Icarus 13 gets wrong
        // on a concatenation
        checks = checks + 1;
        if ((^{inj, hold}) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("UNKNOWN at %0t on %0s: inj %b hold %b", $time, where, inj, hold);
        end
    endtask

    always @(posedge clk or negedge clk) if (watching) check_outputs("clock edge");
    always @(inj or hold)                if (watching) check_outputs("output change");

    always @(posedge inj)  if (watching && inj === 1'b1)  inj_pulses  = inj_pulses + 1;
    always @(posedge hold) if (watching && hold === 1'b1) hold_pulses = hold_pulses + 1;

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    task automatic after_edges(int count, int phase);
        repeat (count) @(posedge clk);
        #(phase);
    endtask

    task automatic strobe_trig(int phase);
        after_edges(1, phase);
        trig = 1;
        after_edges(1, phase);
        trig = 0;
    endtask

    task automatic strobe_test(int phase);
        after_edges(1, phase);
        test_en = 1;
        after_edges(1, phase);
        test_en = 0;
    endtask

    task automatic sequences();
        // normal, several hold delays and phases
        hold_dly = 6'd5;
        strobe_trig(12);
        after_edges(20, 0);
        hold_dly = 6'd0;
        strobe_trig(88);
        after_edges(20, 0);
        hold_dly = 6'd63;
        strobe_trig(50);
        after_edges(80, 0);

        // long trig, past the saturation of the count
        hold_dly = 6'd7;
        after_edges(1, 31);
        trig = 1;
        after_edges(150, 31);
        trig = 0;
        after_edges(SETTLE + 20, 0);

        // test, then a test kept in its guard
        strobe_test(64);
        after_edges(100, 0);
        strobe_test(17);
        after_edges(2 * GUARD + 100, 0);

        // test during a normal sequence, then both together
        hold_dly = 6'd20;
        strobe_trig(45);
        after_edges(5, 0);
        strobe_test(45);
        after_edges(400 + GUARD, 0);
        hold_dly = 6'd3;
        after_edges(1, 73);
        trig    = 1;
        test_en = 1;
        after_edges(1, 73);
        trig    = 0;
        test_en = 0;
        after_edges(GUARD + 100, 0);
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset asserted with the clock running and the inputs unknown
        #(530);
        rst_n = 0;
        #(1);
        watching = 1;
        after_edges(3, 40);
        test_en  = 0;
        trig     = 0;
        hold_dly = 6'd5;
        after_edges(3, 70);
        rst_n = 1;
        after_edges(10, 0);
        sequences();

        // reset inside a held test sequence, inputs unknown while in reset
        hold_dly = 6'd10;
        after_edges(1, 22);
        test_en = 1;
        after_edges(30, 22);
        rst_n    = 0;
        test_en  = 1'bx;
        trig     = 1'bx;
        hold_dly = 6'bx;
        after_edges(4, 55);
        test_en  = 0;
        trig     = 0;
        hold_dly = 6'd9;
        after_edges(2, 90);
        rst_n = 1;
        after_edges(10, 0);
        sequences();

        $display("sequencer_reset_tb done: %0d checks, %0d inj pulses, %0d hold pulses, %0d unknown outputs",
                 checks, inj_pulses, hold_pulses, unknowns);
        $finish;
    end

endmodule
