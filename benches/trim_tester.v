// Trim bench tester

`timescale 1ns / 1ps

// Answer each request of the sequencer after the settling wait
module trim_tester #(
    parameter real WAIT_NS  = 300.0,
    parameter real SETUP_NS = 20.0
) (
    input  wire       req,
    input  wire       cmp_in,
    input  wire [3:0] d,
    output reg        cmp,
    output reg        cmp_valid
);

    integer answers = 0;
    real    sampled;

    initial begin
        cmp       = 1'b0;
        cmp_valid = 1'b0;
    end

    // Sample the compare, then raise valid until the request falls
    always begin
        wait (req === 1'b1);
        #(WAIT_NS);
        cmp     = cmp_in;
        sampled = $realtime;
        #(SETUP_NS);
        cmp_valid = 1'b1;
        answers   = answers + 1;
        $display("tester: answer %0d sampled at %0.3f ns: code %b compare %b", answers, sampled, d, cmp);
        wait (req === 1'b0);
        cmp_valid = 1'b0;
    end

endmodule

// Wrap the sequencer, its clock and start, and the tester for d_cosim
module trim_cosim #(
    parameter real CLOCK_NS = 20.0,
    parameter real START_NS = 200.0,
    parameter real WAIT_NS  = 300.0
) (
    input  wire       rst_n,
    input  wire       cmp_in,
    output wire [3:0] d,
    output wire       req,
    output wire       cmp_valid,
    output wire       cmp,
    output wire       done
);

    reg clk   = 1'b0;
    reg start = 1'b0;

    always #(CLOCK_NS / 2) clk = ~clk;

    // Start one search
    initial begin
        #(START_NS);
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
    end

    always @(posedge done)
        $display("tester: done at %0.3f ns: code %b", $realtime, d);

    trimseq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .cmp      (cmp),
        .cmp_valid(cmp_valid),
        .req      (req),
        .d        (d),
        .done     (done)
    );

    trim_tester #(
        .WAIT_NS(WAIT_NS),
        .SETUP_NS(CLOCK_NS)
    ) tester (
        .req      (req),
        .cmp_in   (cmp_in),
        .d        (d),
        .cmp      (cmp),
        .cmp_valid(cmp_valid)
    );

endmodule
