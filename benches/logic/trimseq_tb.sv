// Trim sequencer bench

`timescale 1ns / 1ps

module trim_macro (
    input logic [3:0] d
);

    // Model I(VCCO) against code in mA at 27 C and 1.1 V
    localparam real NOMINAL_LSB = 0.4 / 15.0 * 18.0;
    localparam real TAU_NS = 25.0;

    real scale;
    real dnl [0:15];
    real start_current;
    real start_time;
    real final_current;

    function automatic real law(input integer code);
        law = scale * (0.8 + 0.4 / 15.0 * (code + dnl[code]));
    endfunction

    // Give the die a scale that puts code's current at target
    task automatic place(input integer code, input real target);
        scale = target / (0.8 + 0.4 / 15.0 * (code + dnl[code]));
        start_current = law(d);
        final_current = start_current;
        start_time = $realtime;
    endtask

    // Draw a DNL within 0.1 LSB at each code
    task automatic draw_dnl(inout integer seed);
        for (int code = 0; code < 16; code++)
            dnl[code] = 0.1 * ($itor($random(seed) % 1001) / 1000.0);
    endtask

    // Settle to each new code with one time constant
    always @(d) begin
        start_current = now();
        start_time = $realtime;
        final_current = law(d);
    end

    function automatic real now();
        now = final_current + (start_current - final_current) * $exp(-($realtime - start_time) / TAU_NS);
    endfunction

    initial begin
        scale = 18.0;
        for (int code = 0; code < 16; code++) dnl[code] = 0.0;
        start_current = law(0);
        final_current = start_current;
        start_time = 0.0;
    end

endmodule


module trimseq_tb;

    localparam real THRESHOLD = 18.0 + 0.2 / 15.0 * 18.0;
    localparam real LSB = 0.4 / 15.0 * 18.0;
    localparam real PERIOD = 20.0;
    localparam integer STEP_LIMIT = 5000;
    localparam integer NORMAL = 0, LATE = 1, EARLY = 2, STALE = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       cmp_valid = 1'b0;
    logic       req;
    logic [3:0] d;
    logic       done;

    real    offsets [0:3] = '{-0.4, 0.4, -0.05, 0.05};
    integer failures = 0;
    integer seed = 7;
    integer hits [0:15];
    string  mode_name [0:3] = '{"normal", "late", "early", "stale"};

    trimseq dut (.*);
    trim_macro macro (.d(d));

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    function automatic logic answer_for(input logic [3:0] code);
        answer_for = macro.law(code) <= THRESHOLD;
    endfunction

    // Find the best code by trying every one
    function automatic logic [3:0] best_code();
        best_code = 4'd0;
        for (int code = 0; code < 16; code++)
            if (macro.law(code) <= THRESHOLD) best_code = code[3:0];
    endfunction

    // Draw a wait in ns, off the clock's grid
    function automatic real spread(input real low, input real high);
        spread = low + (high - low) * ($itor($unsigned($random(seed)) % 10000) / 10000.0);
    endfunction

    // Watch the handshake at each clock edge
    logic       was_req = 1'b0;
    logic       answered = 1'b0;
    logic [3:0] trial;
    logic [3:0] kept;
    integer     step;

    always @(posedge clk) begin
        if (!rst_n) begin
            was_req <= 1'b0;
        end else begin
            if (req && !was_req) begin
                trial = d;
                if (step > 3)
                    fail($sformatf("request %0d in one search", step + 1));
                else if (d !== (kept | (4'b1000 >> step)))
                    fail($sformatf("step %0d tries %b, not %b", step + 1, d, kept | (4'b1000 >> step)));
                if (done !== 1'b0) fail("done is high during the search");
            end
            if (req && was_req && d !== trial)
                fail($sformatf("d moved from %b to %b during the request", trial, d));
            if (!req && was_req) begin
                if (!answered) fail($sformatf("request for %b withdrawn before the answer", trial));
                if (answer_for(trial)) kept = trial;
                step++;
            end
            was_req <= req;
        end
        if (req && !was_req) answered = 1'b0;
    end

    // Wait for req or done to reach a level, counting clock cycles
    task automatic wait_for(input logic on_done, input logic level, input string what, output logic met);
        integer cycles;
        cycles = 0;
        while ((on_done ? done : req) !== level && cycles < STEP_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        met = (on_done ? done : req) === level;
        if (!met) fail($sformatf("%s not seen within %0d cycles", what, STEP_LIMIT));
    endtask

    // Pulse compare-valid with the wrong answer for the code on d, only while no request
    // is up, since a valid raised after the request is an answer. Count the pulses that
    // a request rose under.
    integer early_pulses = 0;
    integer straddles = 0;

    task automatic early_pulse();
        #(spread(0.0, 3.0 * PERIOD));
        if (req) return;
        cmp = ~answer_for(d);
        #(spread(0.5, 2.0));
        if (req) return;
        cmp_valid = 1'b1;
        early_pulses++;
        #(spread(2.0, 3.0 * PERIOD));
        if (req) straddles++;
        cmp_valid = 1'b0;
    endtask

    // Start a search with one clock cycle of start
    task automatic pulse_start();
        @(posedge clk);
        #1 start = 1'b1;
        kept = 4'b0000;
        step = 0;
        @(posedge clk);
        #1 start = 1'b0;
    endtask

    // Run one search against the tester in the given mode
    task automatic search(input integer mode, input string die);
        logic met;
        logic [3:0] expected;
        expected = best_code();
        pulse_start();
        if (mode == EARLY) early_pulse();

        for (int n = 0; n < 4; n++) begin
            wait_for(1'b0, 1'b1, "request", met);
            if (!met) return;

            // Answer once the current has settled and been measured, with compare steady
            // a clock period ahead of compare-valid so that both synchronisers agree
            #(mode == LATE ? spread(5000.0, 40000.0) : spread(1000.0, 1200.0));
            cmp = macro.now() <= THRESHOLD;
            #(spread(PERIOD + 1.0, 2.0 * PERIOD));
            if (req) answered = 1'b1;
            cmp_valid = 1'b1;
            wait_for(1'b0, 1'b0, "request withdrawn", met);
            if (!met) return;

            // Withdraw the answer, late with the other compare for a stale tester
            if (mode == STALE) begin
                #(spread(1.0, 3.0));
                cmp = ~answer_for(d);
                #(spread(200.0, 5000.0));
            end else begin
                #(spread(1.0, mode == LATE ? 3000.0 : 40.0));
            end
            cmp_valid = 1'b0;
            if (mode == EARLY && n < 3) early_pulse();
        end

        wait_for(1'b1, 1'b1, "done", met);
        if (!met) return;
        repeat (3) @(posedge clk);
        if (d !== expected)
            fail($sformatf("die %s, %s tester: code %b, best %b (I %.4f mA at %b, %.4f mA at %b)",
                           die, mode_name[mode], d, expected, macro.law(d), d, macro.law(expected), expected));
        else
            hits[d]++;
        if (req !== 1'b0) fail("request high after done");
        $display("logic: die %s, %s tester: code %b, best %b", die, mode_name[mode], d, expected);

        // Leave a stale answer high over the next start
        if (mode == STALE) begin
            cmp = ~cmp;
            cmp_valid = 1'b1;
            fork
                begin
                    #(spread(100.0, 2000.0));
                    cmp_valid = 1'b0;
                end
            join_none
        end
    endtask

    // Search one die with each tester
    task automatic try_die(input string die);
        for (int mode = NORMAL; mode <= STALE; mode++) search(mode, die);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 12);
        for (int code = 0; code < 16; code++) hits[code] = 0;
        #(3.3 * PERIOD) rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // Put the current 0.4 and 0.05 LSB either side of the threshold at each code
        for (int code = 0; code < 16; code++) begin
            for (int k = 0; k < 4; k++) begin
                macro.draw_dnl(seed);
                macro.place(code, THRESHOLD + offsets[k] * LSB);
                try_die($sformatf("I(%0d) = threshold %+.2f LSB", code, offsets[k]));
            end
        end

        // Try dies out of the DAC's reach at both ends
        macro.draw_dnl(seed);
        macro.place(0, 1.05 * THRESHOLD);
        try_die("too high for code 0000");
        macro.draw_dnl(seed);
        macro.place(15, 0.9 * THRESHOLD);
        try_die("too low for code 1111");

        // Restart from a reset in the middle of a search
        pulse_start();
        @(posedge req);
        #(spread(50.0, 500.0)) rst_n = 1'b0;
        #1;
        if ({d, req, done} !== 6'b0000_00) fail($sformatf("reset leaves d %b, req %b, done %b", d, req, done));
        #(spread(50.0, 100.0)) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        macro.draw_dnl(seed);
        macro.place(9, THRESHOLD - 0.2 * LSB);
        try_die("after a reset mid search");

        // Require every code as a result
        for (int code = 0; code < 16; code++)
            if (hits[code] == 0) fail($sformatf("no die ended at code %b", code[3:0]));

        // Require early pulses that straddled a request
        $display("logic: %0d early pulses, %0d with a request rising under them", early_pulses, straddles);
        if (straddles == 0) fail("no early pulse straddled a request");

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "trimseq bench failed");
        $finish;
    end

endmodule
