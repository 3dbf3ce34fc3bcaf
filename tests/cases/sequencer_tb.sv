// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 561.8;
    localparam int CYCLES = 110;
    localparam logic [4:0] OTHER_START = 5'd19;

    logic clk = 1'b0;
    logic por_n;
    logic [4:0] out_main, out_other;
    logic [4:0] first_run [2][CYCLES];
    int failures = 0;
    int unknowns = 0;
    int checks = 0;
    bit watching = 1'b0;

    sequencer dut (
        .clk(clk), .por_n(por_n),
        .chopa(out_main[4]), .chopb(out_main[3]),
        .phi1(out_main[2]), .phi2(out_main[1]), .mod_en(out_main[0])
    );

    sequencer #(.START(OTHER_START)) other (
        .clk(clk), .por_n(por_n),
        .chopa(out_other[4]), .chopb(out_other[3]),
        .phi1(out_other[2]), .phi2(out_other[1]), .mod_en(out_other[0])
    );

    always #(PERIOD / 2) clk = ~clk;

    // Report one failure
    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // Build the expected outputs of cycle k
    function automatic logic [4:0] expected(input int k, input logic [4:0] start, input bit second_half);
        logic [4:0] phase_now, phase_before;
        bit a_now, b_now, a_before, b_before;
        phase_now    = start + 5'(k);
        phase_before = start + 5'(k - 1);
        a_now    = k >= 12 && !phase_now[4];
        b_now    = k >= 12 &&  phase_now[4];
        a_before = k >= 13 && !phase_before[4];
        b_before = k >= 13 &&  phase_before[4];
        if (k < 0) return 5'b0;
        if (second_half) return {a_now, b_now, k < 4, k < 12, k >= 12};
        return {a_now & a_before, b_now & b_before, k < 4, k < 12, k >= 12};
    endfunction

    // Compare both instances with the model
    task automatic check(input int k, input bit second_half, input int run);
        logic [4:0] want_main, want_other;
        checks++;
        if ($isunknown(out_main) || $isunknown(out_other)) begin
            unknowns++;
            fail($sformatf("unknown output in cycle %0d", k));
            return;
        end
        want_main  = expected(k, dut.START, second_half);
        want_other = expected(k, OTHER_START, second_half);
        if (out_main !== want_main)
            fail($sformatf("run %0d cycle %0d half %0d: outputs %b, expected %b",
                           run, k, second_half, out_main, want_main));
        if (out_other !== want_other)
            fail($sformatf("run %0d cycle %0d half %0d: START=%0d outputs %b, expected %b",
                           run, k, second_half, OTHER_START, out_other, want_other));
        if (second_half && k >= 0 && k < CYCLES) begin
            if (run == 0) first_run[0][k] = out_main;
            else if (first_run[0][k] !== out_main)
                fail($sformatf("run %0d cycle %0d differs from the first run", run, k));
        end
    endtask

    // Watch non-overlap on every output change
    always @(out_main or out_other or por_n) begin
        #0.001;
        if (watching) begin
            if ($isunknown(out_main) || $isunknown(out_other)) begin
                unknowns++;
                fail("unknown output between samples");
            end
            if ((out_main[4] && out_main[3]) || (out_other[4] && out_other[3]))
                fail("chopa and chopb overlap");
            if ((out_main[4] || out_main[3]) && (out_main[2] || out_main[1]))
                fail("chop switch closed during phi1 or phi2");
            if (!por_n && (out_main != 5'b0 || out_other != 5'b0))
                fail("output high while por_n is low");
        end
    end

    // Release at an offset and follow the cycles
    task automatic release_and_check(input real offset, input int run);
        @(posedge clk);
        #(offset);
        por_n = 1'b1;
        $display("run %0d: por_n released %0.1f ns after a rising edge", run, offset);
        @(posedge clk);
        #(PERIOD / 4) check(-2, 1'b0, run);
        @(posedge clk);
        #(PERIOD / 4) check(-1, 1'b0, run);
        for (int k = 0; k < CYCLES; k++) begin
            @(posedge clk);
            #(PERIOD / 4) check(k, 1'b0, run);
            #(PERIOD / 2) check(k, 1'b1, run);
        end
    endtask

    // Assert reset mid-cycle and check outputs drop at once
    task automatic assert_reset(input real offset, input int run, input int k);
        @(posedge clk);
        #(offset);
        $display("run %0d: outputs %b before por_n falls in cycle %0d", run, out_main, k);
        if (out_main !== expected(k, dut.START, offset > PERIOD / 2))
            fail($sformatf("run %0d: outputs %b before reset, expected %b", run, out_main,
                           expected(k, dut.START, offset > PERIOD / 2)));
        por_n = 1'b0;
        #1;
        if (out_main !== 5'b0 || out_other !== 5'b0)
            fail($sformatf("run %0d: outputs %b not low 1 ns after por_n fell", run, out_main));
        $display("run %0d: por_n asserted, outputs %b", run, out_main);
        repeat (5) begin
            @(posedge clk);
            #(PERIOD / 4) check(-3, 1'b0, run);
        end
    endtask

    initial begin
        $display("sequencer_tb: START = %0d and %0d", dut.START, OTHER_START);

        // Check reset from power-up
        #1 por_n = 1'b0;
        #(PERIOD * 1.3 - 1);
        if ($isunknown(out_main) || $isunknown(out_other)) begin
            unknowns++;
            fail($sformatf("outputs %b %b unknown at power-up reset", out_main, out_other));
        end
        if (out_main !== 5'b0 || out_other !== 5'b0) fail("outputs not low at power-up reset");
        por_n = 1'b1;
        #(PERIOD * 7.1);
        watching = 1'b1;
        assert_reset(100.0, 0, 5);

        // Release three times at different phases
        release_and_check(0.3 * PERIOD, 0);
        assert_reset(0.6 * PERIOD, 1, CYCLES);
        release_and_check(0.7 * PERIOD, 1);
        assert_reset(0.1 * PERIOD, 2, CYCLES);
        release_and_check(0.95 * PERIOD, 2);

        // Drop reset during a chopb phase
        assert_reset(0.8 * PERIOD, 3, CYCLES);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "sequencer_tb: %0d failures", failures);
        $finish;
    end

endmodule
