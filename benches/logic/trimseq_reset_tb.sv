// Trim sequencer reset test

`timescale 1ns / 1ps

module trimseq_reset_tb;

    localparam real PERIOD = 20.0;
    localparam integer STEP_LIMIT = 1000;

    logic       clk = 1'b0;
    logic       run_clock = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic       cmp_valid = 1'bx;
    logic       req;
    logic [3:0] d;
    logic       done;

    logic   reset_seen = 1'b0;
    integer failures = 0;
    integer seed = 11;

    trimseq dut (.*);

    always #(PERIOD / 2) if (run_clock) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    // Check outputs for unknowns on every change and every clock edge. Icarus's $isunknown
    // calls a known concatenation unknown, so the reduction XOR tests for x and z instead.
    always @(d, req, done)
        if (reset_seen && (^{d, req, done} === 1'bx))
            fail($sformatf("unknown output: d %b, req %b, done %b", d, req, done));

    always @(posedge clk)
        if (reset_seen && (^{d, req, done} === 1'bx))
            fail($sformatf("unknown output at a clock edge: d %b, req %b, done %b", d, req, done));

    // Check the reset state while rst_n is low
    always @(posedge clk)
        if (rst_n === 1'b0 && {d, req, done} !== 6'b0000_00)
            fail($sformatf("d %b, req %b, done %b under reset", d, req, done));

    task automatic expect_reset_state(input string when);
        if ({d, req, done} !== 6'b0000_00)
            fail($sformatf("%s: d %b, req %b, done %b, not 0000, 0, 0", when, d, req, done));
    endtask

    task automatic wait_req(input logic level, output logic met);
        integer cycles;
        cycles = 0;
        while (req !== level && cycles < STEP_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        met = req === level;
        if (!met) fail($sformatf("req not %b within %0d cycles", level, STEP_LIMIT));
    endtask

    // Answer one request, with compare defined only around compare-valid
    task automatic answer(input logic value, output logic met);
        wait_req(1'b1, met);
        if (!met) return;
        #(10.0 * PERIOD + 3.1);
        cmp = value;
        #(PERIOD + 1.7);
        cmp_valid = 1'b1;
        wait_req(1'b0, met);
        if (!met) return;
        #(2.3);
        cmp_valid = 1'b0;
        cmp = 1'bx;
    endtask

    task automatic pulse_start();
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
    endtask

    // Run a whole search with the given answers, MSB first
    task automatic whole_search(input logic [3:0] answers);
        logic met;
        pulse_start();
        for (int n = 3; n >= 0; n--) begin
            answer(answers[n], met);
            if (!met) return;
        end
        repeat (4) @(posedge clk);
        if (done !== 1'b1 || d !== answers)
            fail($sformatf("search with answers %b ends at d %b, done %b", answers, d, done));
        else
            $display("reset: search with answers %b ends at %b", answers, d);
    endtask

    initial begin
        logic met;
        $timeformat(-6, 3, " us", 12);

        // Power up with the clock stopped and every input unknown
        #5 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1 expect_reset_state("reset with no clock");
        $display("reset: outputs cleared with the clock stopped");

        // Run the clock under reset with start still unknown
        #20 run_clock = 1'b1;
        repeat (5) @(posedge clk);
        expect_reset_state("five clock cycles under reset");

        // Release with the tester idle and compare unknown
        start = 1'b0;
        cmp_valid = 1'b0;
        #3.7 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        expect_reset_state("five cycles after release");

        whole_search(4'b1010);
        whole_search(4'b0101);
        whole_search(4'b0000);
        whole_search(4'b1111);

        // Reset in the middle of an answer, with compare-valid up
        pulse_start();
        answer(1'b1, met);
        wait_req(1'b1, met);
        #(4.0 * PERIOD) cmp = 1'b0;
        #(PERIOD) cmp_valid = 1'b1;
        #(1.3) rst_n = 1'b0;
        #1 expect_reset_state("reset during an answer");
        #(3.0 * PERIOD) cmp_valid = 1'b0;
        cmp = 1'bx;
        #(2.0 * PERIOD + 4.4) rst_n = 1'b1;
        repeat (5) @(posedge clk);
        expect_reset_state("after a reset during an answer");
        $display("reset: cleared during an answer");
        whole_search(4'b0110);

        // Reset once done, and a start held under reset
        #3.3 rst_n = 1'b0;
        start = 1'b1;
        #1 expect_reset_state("reset once done");
        repeat (3) @(posedge clk);
        #1 start = 1'b0;
        repeat (2) @(posedge clk);
        #5.1 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        expect_reset_state("after a reset once done");
        $display("reset: cleared once done");
        whole_search(4'b1001);

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "trimseq reset test failed");
        $finish;
    end

endmodule
