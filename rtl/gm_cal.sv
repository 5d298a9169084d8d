// -----------------------------------------------------------------------------
// gm_cal.sv  -  replica gm.R calibration sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gm_cal #(
    parameter int START_WAIT = 12,  // cycles after rep_en rises or swap changes
    parameter int SETTLE     = 6    // cycles between a code step and the next decision
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dec,
    output logic [3:0] code,
    output logic       half,
    output logic       cmp_clk,
    output logic       rep_en,
    output logic       swap,
    output logic       done,
    output logic       sat
);

    typedef enum logic [1:0] {IDLE, SETTLING, DECIDE, HOLD} state_t;

    state_t     state;
    logic [1:0] start_sync;
    logic       start_seen;
    logic [3:0] trial;
    logic [1:0] bit_index;
    logic [3:0] wait_count;
    logic [3:0] code_a;
    logic       sat_a;
    logic [4:0] held;
    logic       above;
    logic [3:0] result;
    logic       result_sat;

    // start synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
            start_seen <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_seen <= start_sync[1];
        end
    end

    // dec = 1 means gm.R above target; the swapped search sees the comparator inverted
    assign above = dec ^ swap;

    always_comb begin
        result = trial;
        if (above)
            result[bit_index] = 1'b0;
        result_sat = (above && result == 4'd0) || (!above && result == 4'd15);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            trial      <= 4'b1000;
            bit_index  <= 2'd3;
            wait_count <= '0;
            code_a     <= '0;
            sat_a      <= 1'b0;
            held       <= 5'b10000;
            cmp_clk    <= 1'b0;
            rep_en     <= 1'b0;
            swap       <= 1'b0;
            done       <= 1'b0;
            sat        <= 1'b0;
        end else begin
            case (state)
                IDLE, HOLD: begin
                    if (start_sync[1] && !start_seen) begin
                        state      <= SETTLING;
                        trial      <= 4'b1000;
                        bit_index  <= 2'd3;
                        wait_count <= 4'(START_WAIT - 1);
                        rep_en     <= 1'b1;
                        swap       <= 1'b0;
                        done       <= 1'b0;
                        sat        <= 1'b0;
                    end
                end

                SETTLING: begin
                    if (wait_count == 0) begin
                        cmp_clk <= 1'b1;
                        state   <= DECIDE;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                // dec is taken at the edge that ends the comparator's evaluate phase,
                // while the SR latch still holds the decision
                DECIDE: begin
                    cmp_clk <= 1'b0;
                    if (bit_index != 0) begin
                        trial                 <= result;
                        trial[bit_index - 1]  <= 1'b1;
                        bit_index             <= bit_index - 1'b1;
                        wait_count            <= 4'(SETTLE - 1);
                        state                 <= SETTLING;
                    end else if (!swap) begin
                        code_a     <= result;
                        sat_a      <= result_sat;
                        swap       <= 1'b1;
                        trial      <= 4'b1000;
                        bit_index  <= 2'd3;
                        wait_count <= 4'(START_WAIT - 1);
                        state      <= SETTLING;
                    end else begin
                        held   <= {1'b0, code_a} + {1'b0, result} + 5'd1;
                        sat    <= sat_a | result_sat;
                        rep_en <= 1'b0;
                        swap   <= 1'b0;
                        done   <= 1'b1;
                        state  <= HOLD;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // search trial while calibrating, held word after
    assign code = (state == SETTLING || state == DECIDE) ? trial : held[4:1];
    assign half = (state == SETTLING || state == DECIDE) ? 1'b0  : held[0];

endmodule
