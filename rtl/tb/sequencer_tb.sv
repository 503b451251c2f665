// ------------------------------------------------------------------
// sequencer_tb.sv  self-checking testbench of the sequencer
// ------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_check #(
    parameter int GUARD    = 2000,
    parameter int SETTLE   = 300,
    parameter bit DIRECTED = 1,
    parameter int ACTIONS  = 400,
    parameter int SEED     = 1,
    parameter int TESTS    = 30,
    parameter     NAME     = "production"
) ();

    localparam int PERIOD = 100;

    logic       clk      = 1'b0;
    logic       rst_n;
    logic       test_en  = 1'b0;
    logic       trig     = 1'b0;
    logic [5:0] hold_dly = 6'd0;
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

    // The edge count moves before the rising edge, so every process woken by
    // that edge reads the new count.
    int clock_no = 0;

    always #(PERIOD / 2) begin
        if (!clk) clock_no = clock_no + 1;
        clk = ~clk;
    end

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------

    // Samples of each start input, newest first. The synchronised level is
    // the sample taken two edges back, and an edge is that level high with
    // the sample before it low.
    bit [2:0] test_samples, trig_samples;
    int       reset_edges;
    int       edge_no;
    bit       running, test_run, kept;
    bit       model_inj, model_hold;
    int       start_edge, test_free, trig_free;
    int       normal_starts = 0, test_starts = 0, kept_starts = 0, trig_dropped = 0;

    function automatic void model_clear();
        test_samples = '0;
        trig_samples = '0;
        reset_edges  = 0;
        edge_no      = 0;
        running      = 0;
        test_run     = 0;
        kept         = 0;
        model_inj    = 0;
        model_hold   = 0;
        start_edge   = 0;
        test_free    = 0;
        trig_free    = 0;
    endfunction

    function automatic void model_start(bit test);
        running    = 1;
        test_run   = test;
        start_edge = edge_no;
        model_inj  = test;
        model_hold = (hold_dly == 0);
        if (test) begin
            test_starts = test_starts + 1;
            if (kept) kept_starts = kept_starts + 1;
            kept = 0;
        end else begin
            normal_starts = normal_starts + 1;
        end
    endfunction

    function automatic void model_edge();
        bit test_level, trig_level, test_edge, trig_edge;

        test_level = test_samples[1];
        trig_level = trig_samples[1];
        test_edge  = test_samples[1] && !test_samples[2];
        trig_edge  = trig_samples[1] && !trig_samples[2];
        edge_no    = edge_no + 1;

        if (running) begin
            if (model_hold && !(test_run ? test_level : trig_level)) begin
                running    = 0;
                model_inj  = 0;
                model_hold = 0;
                test_free  = edge_no + (test_run ? GUARD : SETTLE);
                trig_free  = test_run ? edge_no + GUARD : edge_no + 1;
            end else if (edge_no - start_edge >= hold_dly) begin
                model_hold = 1;
            end
            if (test_edge) kept = 1;
            if (trig_edge) trig_dropped = trig_dropped + 1;
        end else if ((kept || test_edge) && edge_no >= test_free) begin
            model_start(1);
            if (trig_edge) trig_dropped = trig_dropped + 1;
        end else begin
            if (test_edge) kept = 1;
            if (trig_edge && edge_no >= trig_free) model_start(0);
            else if (trig_edge) trig_dropped = trig_dropped + 1;
        end

        test_samples = {test_samples[1:0], test_en};
        trig_samples = {trig_samples[1:0], trig};
    endfunction

    initial model_clear();

    // The first two edges after rst_n rises belong to the reset synchroniser
    always @(posedge clk or negedge rst_n)
        if (!rst_n)               model_clear();
        else if (reset_edges < 2) reset_edges = reset_edges + 1;
        else                      model_edge();

    // ------------------------------------------------------------------
    // Compares and checks
    // ------------------------------------------------------------------

    string case_name = "power-up";
    int    compares  = 0;
    int    checks    = 0;
    int    failures  = 0;
    bit    done      = 0;

    always @(negedge clk) begin
        compares = compares + 1;
        if (inj !== model_inj || hold !== model_hold) begin
            failures = failures + 1;
            $display("FAIL %0s %0s at %0t: inj %b hold %b, model inj %b hold %b",
                     NAME, case_name, $time, inj, hold, model_inj, model_hold);
        end
    end

    task automatic expect_value(string what, int got, int want);
        checks = checks + 1;
        if (got != want) begin
            failures = failures + 1;
            $display("FAIL %0s %0s: %0s is %0d, expected %0d", NAME, case_name, what, got, want);
        end
    endtask

    // ------------------------------------------------------------------
    // Output events, by clock edge
    // ------------------------------------------------------------------

    int inj_rises = 0, hold_rises = 0;
    int inj_rise, inj_fall, hold_rise, hold_fall;

    always @(posedge inj)  begin inj_rises  = inj_rises + 1;  inj_rise  = clock_no; end
    always @(negedge inj)  inj_fall  = clock_no;
    always @(posedge hold) begin hold_rises = hold_rises + 1; hold_rise = clock_no; end
    always @(negedge hold) hold_fall = clock_no;

    // ------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------

    // Inputs change only at a phase of 1 to 99 ns after a rising edge, so
    // a change made after edge n is sampled on edge n + 1 and its start or
    // release is registered on edge n + 3.
    task automatic at_clock(int target, int phase);
        while (clock_no < target) @(posedge clk);
        #(phase);
    endtask

    task automatic next_clock(int phase);
        at_clock(clock_no + 1, phase);
    endtask

    task automatic idle(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic begin_case(string name, int delay);
        case_name = name;
        next_clock(37);
        test_en  = 0;
        trig     = 0;
        rst_n    = 0;
        hold_dly = 6'(delay);
        idle(3);
        #(61);
        rst_n = 1;
        idle(8);
        inj_rises  = 0;
        hold_rises = 0;
    endtask

    // ------------------------------------------------------------------
    // Directed cases
    // ------------------------------------------------------------------

    task automatic one_clock_trig();
        int phases[5] = '{2, 27, 50, 73, 98};
        int drive;

        begin_case("one_clock_trig", 5);
        foreach (phases[i]) begin
            next_clock(phases[i]);
            drive = clock_no;
            trig = 1;
            next_clock(phases[i]);
            trig = 0;
            idle(15);
            expect_value("hold rise", hold_rise, drive + 3 + 5);
            expect_value("hold fall", hold_fall, drive + 3 + 6);
        end
        expect_value("hold pulses", hold_rises, 5);
        expect_value("inj pulses", inj_rises, 0);
    endtask

    task automatic one_clock_test();
        int phases[3] = '{2, 50, 98};
        int drive;

        begin_case("one_clock_test", 3);
        foreach (phases[i]) begin
            next_clock(phases[i]);
            drive = clock_no;
            test_en = 1;
            next_clock(phases[i]);
            test_en = 0;
            idle(GUARD + 20);
            expect_value("inj rise", inj_rise, drive + 3);
            expect_value("hold rise", hold_rise, drive + 3 + 3);
            expect_value("inj fall", inj_fall, drive + 3 + 4);
            expect_value("hold fall", hold_fall, drive + 3 + 4);
        end
    endtask

    task automatic test_during_normal();
        int drive;

        // test_en low again before its sequence is served
        begin_case("test_during_normal", 8);
        next_clock(40);
        drive = clock_no;
        trig = 1;
        at_clock(drive + 4, 65);
        test_en = 1;
        at_clock(drive + 7, 12);
        test_en = 0;
        at_clock(drive + 30, 40);
        trig = 0;
        idle(30);
        expect_value("normal hold rise", hold_rise, drive + 11);
        expect_value("normal release", hold_fall, drive + 33);
        expect_value("inj pulses during the normal sequence", inj_rises, 0);
        idle(SETTLE + 20);
        expect_value("kept test start", inj_rise, drive + 33 + SETTLE);
        expect_value("kept test hold", hold_rise, drive + 33 + SETTLE + 8);
        expect_value("kept test release", inj_fall, drive + 33 + SETTLE + 9);

        // test_en still high when served, released by its own fall
        begin_case("test_during_normal_held", 8);
        next_clock(88);
        drive = clock_no;
        trig = 1;
        next_clock(88);
        trig = 0;
        at_clock(drive + 4, 5);
        test_en = 1;
        idle(20);
        expect_value("normal release", hold_fall, drive + 12);
        at_clock(drive + 400, 51);
        test_en = 0;
        idle(20);
        expect_value("kept test start", inj_rise, drive + 12 + SETTLE);
        expect_value("kept test release", inj_fall, drive + 403);
        expect_value("inj pulses", inj_rises, 1);
    endtask

    task automatic test_and_trig();
        int drive;

        begin_case("test_and_trig", 4);
        next_clock(61);
        drive = clock_no;
        test_en = 1;
        trig    = 1;
        next_clock(61);
        trig = 0;
        next_clock(61);
        test_en = 0;
        idle(GUARD + 50);
        expect_value("inj rise", inj_rise, drive + 3);
        expect_value("hold rise", hold_rise, drive + 7);
        expect_value("release", inj_fall, drive + 8);
        expect_value("hold pulses", hold_rises, 1);

        // trig still high after the release and the guard
        begin_case("test_and_trig_long", 4);
        next_clock(19);
        drive = clock_no;
        test_en = 1;
        trig    = 1;
        next_clock(19);
        test_en = 0;
        at_clock(drive + GUARD + 100, 19);
        trig = 0;
        idle(100);
        expect_value("inj rise", inj_rise, drive + 3);
        expect_value("hold pulses", hold_rises, 1);
    endtask

    task automatic test_and_trig_in_settle();
        int drive, release_edge;

        begin_case("test_and_trig_in_settle", 2);
        next_clock(45);
        drive = clock_no;
        trig = 1;
        next_clock(45);
        trig = 0;
        idle(10);
        release_edge = hold_fall;
        expect_value("first release", release_edge, drive + 6);
        at_clock(release_edge + 5, 83);
        drive = clock_no;
        trig    = 1;
        test_en = 1;
        next_clock(83);
        trig    = 0;
        test_en = 0;
        idle(10);
        expect_value("trig start in the settle time", hold_rise, drive + 3 + 2);
        expect_value("inj pulses before the kept test", inj_rises, 0);
        release_edge = hold_fall;
        idle(SETTLE + 10);
        expect_value("kept test start", inj_rise, release_edge + SETTLE);
    endtask

    task automatic test_in_guard();
        int drive, release_edge;

        begin_case("test_in_guard", 2);
        next_clock(9);
        drive = clock_no;
        test_en = 1;
        next_clock(9);
        test_en = 0;
        idle(10);
        release_edge = inj_fall;
        expect_value("first release", release_edge, drive + 6);

        // two requests and a trig inside the guard give one test
        at_clock(release_edge + 100, 70);
        test_en = 1;
        next_clock(70);
        test_en = 0;
        at_clock(release_edge + 700, 30);
        test_en = 1;
        at_clock(release_edge + 760, 30);
        test_en = 0;
        at_clock(release_edge + 900, 55);
        trig = 1;
        next_clock(55);
        trig = 0;
        idle(GUARD);
        expect_value("kept test start", inj_rise, release_edge + GUARD);
        expect_value("kept test release", inj_fall, release_edge + GUARD + 3);
        idle(GUARD + 50);
        expect_value("inj pulses", inj_rises, 2);
        expect_value("hold pulses", hold_rises, 2);
    endtask

    task automatic guard_boundary();
        int release_edge;

        // trig registered one edge before the guard ends is dropped
        begin_case("guard_boundary_trig_early", 1);
        next_clock(50);
        test_en = 1;
        next_clock(50);
        test_en = 0;
        idle(10);
        release_edge = inj_fall;
        at_clock(release_edge + GUARD - 4, 50);
        trig = 1;
        next_clock(50);
        trig = 0;
        idle(100);
        expect_value("hold pulses", hold_rises, 1);

        // trig registered on the edge the guard ends starts
        begin_case("guard_boundary_trig_on_time", 1);
        next_clock(50);
        test_en = 1;
        next_clock(50);
        test_en = 0;
        idle(10);
        release_edge = inj_fall;
        at_clock(release_edge + GUARD - 3, 50);
        trig = 1;
        next_clock(50);
        trig = 0;
        idle(100);
        expect_value("hold pulses", hold_rises, 2);
        expect_value("normal hold rise", hold_rise, release_edge + GUARD + 1);

        // test registered one edge early is kept for one clock
        begin_case("guard_boundary_test_early", 1);
        next_clock(50);
        test_en = 1;
        next_clock(50);
        test_en = 0;
        idle(10);
        release_edge = inj_fall;
        at_clock(release_edge + GUARD - 4, 50);
        test_en = 1;
        next_clock(50);
        test_en = 0;
        idle(100);
        expect_value("second test start", inj_rise, release_edge + GUARD);

        // kept test after a normal sequence, at the end of the settle time
        begin_case("settle_boundary", 1);
        next_clock(50);
        trig = 1;
        next_clock(50);
        trig    = 0;
        test_en = 1;
        next_clock(50);
        test_en = 0;
        idle(10);
        release_edge = hold_fall;
        idle(SETTLE + 10);
        expect_value("kept test start", inj_rise, release_edge + SETTLE);
    endtask

    task automatic hold_delay_ends();
        int drive;

        begin_case("hold_dly_0_normal", 0);
        next_clock(14);
        drive = clock_no;
        trig = 1;
        next_clock(14);
        trig = 0;
        idle(10);
        expect_value("hold rise", hold_rise, drive + 3);
        expect_value("hold fall", hold_fall, drive + 4);

        begin_case("hold_dly_0_test", 0);
        next_clock(86);
        drive = clock_no;
        test_en = 1;
        at_clock(drive + 10, 86);
        test_en = 0;
        idle(10);
        expect_value("inj rise", inj_rise, drive + 3);
        expect_value("hold rise", hold_rise, drive + 3);
        expect_value("release", hold_fall, drive + 13);

        begin_case("hold_dly_63_normal", 63);
        next_clock(33);
        drive = clock_no;
        trig = 1;
        next_clock(33);
        trig = 0;
        idle(80);
        expect_value("hold rise", hold_rise, drive + 3 + 63);
        expect_value("hold fall", hold_fall, drive + 3 + 64);

        begin_case("hold_dly_63_test", 63);
        next_clock(66);
        drive = clock_no;
        test_en = 1;
        next_clock(66);
        test_en = 0;
        idle(80);
        expect_value("inj rise", inj_rise, drive + 3);
        expect_value("hold rise", hold_rise, drive + 3 + 63);
        expect_value("release", inj_fall, drive + 3 + 64);
    endtask

    task automatic saturating_count();
        int drive;

        begin_case("saturating_count_normal", 10);
        next_clock(21);
        drive = clock_no;
        trig = 1;
        at_clock(drive + 1000, 21);
        trig = 0;
        idle(10);
        expect_value("hold rise", hold_rise, drive + 13);
        expect_value("release", hold_fall, drive + 1003);
        expect_value("hold pulses", hold_rises, 1);

        // the next sequence counts from zero again
        next_clock(79);
        drive = clock_no;
        trig = 1;
        next_clock(79);
        trig = 0;
        idle(20);
        expect_value("next hold rise", hold_rise, drive + 13);

        begin_case("saturating_count_test", 63);
        next_clock(57);
        drive = clock_no;
        test_en = 1;
        at_clock(drive + 300, 57);
        test_en = 0;
        idle(10);
        expect_value("hold rise", hold_rise, drive + 66);
        expect_value("release", inj_fall, drive + 303);
        expect_value("hold pulses", hold_rises, 1);
    endtask

    task automatic release_by_starter();
        int drive;

        // test_en high over a normal release does not keep it held
        begin_case("release_by_trig_only", 5);
        next_clock(48);
        drive = clock_no;
        trig = 1;
        next_clock(48);
        trig = 0;
        at_clock(drive + 4, 92);
        test_en = 1;
        idle(20);
        expect_value("normal release", hold_fall, drive + 9);
        at_clock(drive + 100, 92);
        test_en = 0;
        idle(SETTLE);
        expect_value("kept test start", inj_rise, drive + 9 + SETTLE);
        idle(20);
        expect_value("kept test release", inj_fall, drive + 9 + SETTLE + 6);

        // trig low, or high, over a test release has no effect
        begin_case("release_by_test_en_only", 5);
        next_clock(3);
        drive = clock_no;
        test_en = 1;
        at_clock(drive + 5, 44);
        trig = 1;
        at_clock(drive + 20, 44);
        trig = 0;
        at_clock(drive + 30, 44);
        trig = 1;
        at_clock(drive + 40, 3);
        test_en = 0;
        at_clock(drive + 60, 44);
        trig = 0;
        idle(GUARD + 50);
        expect_value("hold rise", hold_rise, drive + 8);
        expect_value("release", inj_fall, drive + 43);
        expect_value("hold pulses", hold_rises, 1);

        // trig edge during a normal sequence is dropped
        begin_case("trig_during_sequence", 20);
        next_clock(66);
        drive = clock_no;
        trig = 1;
        next_clock(66);
        trig = 0;
        at_clock(drive + 10, 66);
        trig = 1;
        next_clock(66);
        trig = 0;
        idle(60);
        expect_value("hold rise", hold_rise, drive + 23);
        expect_value("hold pulses", hold_rises, 1);
    endtask

    task automatic falls_before_hold();
        int drive;

        begin_case("falls_before_hold_normal", 12);
        next_clock(71);
        drive = clock_no;
        trig = 1;
        at_clock(drive + 11, 71);
        trig = 0;
        idle(30);
        expect_value("hold rise", hold_rise, drive + 15);
        expect_value("release", hold_fall, drive + 16);

        begin_case("falls_before_hold_test", 12);
        next_clock(29);
        drive = clock_no;
        test_en = 1;
        at_clock(drive + 11, 29);
        test_en = 0;
        idle(30);
        expect_value("inj rise", inj_rise, drive + 3);
        expect_value("hold rise", hold_rise, drive + 15);
        expect_value("release", inj_fall, drive + 16);
    endtask

    task automatic reset_in_sequence();
        int drive, release_edge;

        // reset while counting, then no guard and no kept test
        begin_case("reset_while_counting", 20);
        next_clock(18);
        test_en = 1;
        next_clock(18);
        test_en = 0;
        at_clock(clock_no + 10, 33);
        rst_n = 0;
        #1;
        expect_value("inj just after reset", int'(inj), 0);
        expect_value("hold just after reset", int'(hold), 0);
        idle(2);
        #(40);
        rst_n = 1;
        idle(6);
        next_clock(18);
        drive = clock_no;
        trig = 1;
        next_clock(18);
        trig = 0;
        idle(40);
        expect_value("trig start after reset", hold_rise, drive + 23);
        expect_value("inj pulses", inj_rises, 1);

        // reset in the guard drops a kept test
        begin_case("reset_in_guard", 1);
        next_clock(50);
        test_en = 1;
        next_clock(50);
        test_en = 0;
        idle(10);
        release_edge = inj_fall;
        at_clock(release_edge + 20, 50);
        test_en = 1;
        next_clock(50);
        test_en = 0;
        at_clock(release_edge + 500, 25);
        rst_n = 0;
        idle(2);
        #(50);
        rst_n = 1;
        idle(GUARD + 50);
        expect_value("inj pulses", inj_rises, 1);

        // reset while held, start input high through the release of rst_n
        begin_case("reset_while_held", 4);
        next_clock(77);
        trig = 1;
        idle(20);
        #(12);
        rst_n = 0;
        #1;
        expect_value("hold just after reset", int'(hold), 0);
        idle(3);
        #(64);
        rst_n = 1;
        drive = clock_no;
        idle(20);
        expect_value("start edge after rst_n rises", hold_rise - 4 - drive, 5);
        trig = 0;
        idle(10);
    endtask

    // ------------------------------------------------------------------
    // Random run
    // ------------------------------------------------------------------

    int seed = SEED;

    function automatic int pick(int low, int high);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return low + value % (high - low + 1);
    endfunction

    function automatic int gap_clocks();
        int draw;
        draw = pick(0, 99);
        if (draw < 45) return pick(0, 12);
        if (draw < 75) return pick(0, SETTLE + 20);
        if (draw < 92) return pick(0, GUARD + 50);
        return pick(GUARD - 8, GUARD + 8);
    endfunction

    // Widths in whole clocks plus a new phase, so no edge of an input
    // lands on a clock edge
    function automatic int width_ns(int phase);
        int draw, clocks, width;
        draw   = pick(0, 99);
        clocks = (draw < 50) ? pick(0, 2) : (draw < 85) ? pick(0, 80) : pick(0, 300);
        width  = clocks * PERIOD + pick(1, 99) - phase;
        return (width > 0) ? width : width + PERIOD;
    endfunction

    task automatic random_run(int actions);
        int kind, phase;

        case_name = "random";
        for (int action = 0; action < actions; action++) begin
            idle(gap_clocks());
            phase = pick(1, 99);
            next_clock(phase);
            kind = pick(0, 99);
            if (kind < 65 - TESTS) begin
                trig = 1;
                trig <= #(width_ns(phase)) 1'b0;
            end else if (kind < 65) begin
                test_en = 1;
                test_en <= #(width_ns(phase)) 1'b0;
            end else if (kind < 82) begin
                trig    = 1;
                test_en = 1;
                trig    <= #(width_ns(phase)) 1'b0;
                test_en <= #(width_ns(phase)) 1'b0;
            end else if (kind < 97) begin
                if (!running) hold_dly = 6'(pick(0, 63));
            end else begin
                rst_n = 0;
                idle(pick(0, 3));
                next_clock(pick(1, 99));
                rst_n = 1;
            end
        end
        idle(GUARD + 100);
    endtask

    // ------------------------------------------------------------------
    // Sequence of the run
    // ------------------------------------------------------------------

    int first_clock;

    initial begin
        rst_n = 0;
        idle(2);
        if (DIRECTED) begin
            one_clock_trig();
            one_clock_test();
            test_during_normal();
            test_and_trig();
            test_and_trig_in_settle();
            test_in_guard();
            guard_boundary();
            hold_delay_ends();
            saturating_count();
            release_by_starter();
            falls_before_hold();
            reset_in_sequence();
        end
        begin_case("random", 20);
        normal_starts = 0;
        test_starts   = 0;
        kept_starts   = 0;
        trig_dropped  = 0;
        first_clock   = clock_no;
        random_run(ACTIONS);
        $display("%0s random run: %0d clocks, %0d normal and %0d test sequences, %0d tests kept, %0d trig edges dropped",
                 NAME, clock_no - first_clock, normal_starts, test_starts, kept_starts, trig_dropped);
        done = 1;
    end

endmodule

// ------------------------------------------------------------------
// Top with the production copy and a short-guard copy
// ------------------------------------------------------------------

module sequencer_tb;

    sequencer_check #(.GUARD(2000), .SETTLE(300), .DIRECTED(1), .ACTIONS(3000),  .SEED(11), .TESTS(8),  .NAME("production")) production ();
    sequencer_check #(.GUARD(40),   .SETTLE(12),  .DIRECTED(0), .ACTIONS(40000), .SEED(29), .TESTS(15), .NAME("short_guard"))  short_guard ();

    initial begin
        $timeformat(-9, 0, " ns", 0);
        wait (production.done && short_guard.done);
        $display("sequencer_tb done: %0d compares, %0d checks, %0d failures",
                 production.compares + short_guard.compares,
                 production.checks + short_guard.checks,
                 production.failures + short_guard.failures);
        $finish;
    end

endmodule
