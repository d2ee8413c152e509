// Trim sequencer

`timescale 1ns / 1ps

module trimseq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       cmp_valid,
    output logic       req,
    output logic [3:0] d,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE,
        WAIT_LOW,
        ASK,
        FINISH
    } state_t;

    state_t     state;
    logic [3:0] trial_bit;
    logic [1:0] valid_sync;
    logic [1:0] cmp_sync;
    logic [1:0] age;
    logic       armed;
    logic       answer;
    logic [3:0] kept;

    // Synchronise the tester's answer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_sync <= 2'b00;
            cmp_sync   <= 2'b00;
        end else begin
            valid_sync <= {valid_sync[0], cmp_valid};
            cmp_sync   <= {cmp_sync[0], cmp};
        end
    end

    // Arm once compare-valid has been seen low after the request rose, counting the
    // synchroniser's two cycles, so that only a valid raised after the request is an answer.
    // A stale or early valid has to fall and rise again.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            age   <= 2'd0;
            armed <= 1'b0;
        end else if (state != ASK) begin
            age   <= 2'd0;
            armed <= 1'b0;
        end else if (age != 2'd2) begin
            age <= age + 2'd1;
        end else if (!valid_sync[1]) begin
            armed <= 1'b1;
        end
    end

    assign answer = armed && valid_sync[1];
    assign kept   = cmp_sync[1] ? d : (d & ~trial_bit);

    // Search MSB first from 0000
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            trial_bit <= 4'b0000;
            d         <= 4'b0000;
            req       <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISH: begin
                    if (start) begin
                        state     <= WAIT_LOW;
                        trial_bit <= 4'b1000;
                        d         <= 4'b1000;
                        done      <= 1'b0;
                    end
                end

                // Ask only once the last answer has been withdrawn
                WAIT_LOW: begin
                    if (!valid_sync[1]) begin
                        state <= ASK;
                        req   <= 1'b1;
                    end
                end

                ASK: begin
                    if (answer) begin
                        req <= 1'b0;
                        if (trial_bit == 4'b0001) begin
                            state <= FINISH;
                            d     <= kept;
                            done  <= 1'b1;
                        end else begin
                            state     <= WAIT_LOW;
                            trial_bit <= trial_bit >> 1;
                            d         <= kept | (trial_bit >> 1);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
