`timescale 1ns / 1ps

module tsmon_control #(
    parameter int WAIT_CYCLES = 64,
    parameter int CYCLES = 128
) (
    input  logic               clk,
    input  logic               enable,
    input  logic               cmp,
    output logic               bs,
    output logic [1:0]         mode,
    output logic               rst,
    output logic               run,
    output logic               swap,
    output logic               en,
    output logic signed [15:0] temperature_code,
    output logic signed [15:0] supply_code,
    output logic               state,
    output logic               valid,
    output logic               paired
);

    localparam logic [1:0] TEMPERATURE = 2'b00;
    localparam logic [1:0] GROUNDED = 2'b01;
    localparam logic [1:0] SUPPLY = 2'b11;

    logic [6:0]  wait_count;
    logic        waiting;
    logic [6:0]  cycle;
    logic [7:0]  ones;
    logic [13:0] sum;
    logic [13:0] temperature_sum;
    logic [13:0] grounded_sum;
    logic        seen_a;
    logic        seen_b;

    logic        bit_now;
    logic [7:0]  ones_next;
    logic [13:0] sum_next;

    // the decision of cycle 0 was taken on integrators that were still in reset
    assign bit_now = (cycle == 0) ? 1'b0 : cmp;
    assign ones_next = ones + 8'(bit_now);
    assign sum_next = sum + 14'(ones_next);

    // every register moves on the falling edge, so bs settles before the phi2 lines rise
    always_ff @(negedge clk or negedge enable) begin
        if (!enable) begin
            en <= 1'b0;
            run <= 1'b0;
            rst <= 1'b1;
            bs <= 1'b0;
            mode <= TEMPERATURE;
            swap <= 1'b0;
            waiting <= 1'b1;
            wait_count <= '0;
            cycle <= '0;
            ones <= '0;
            sum <= '0;
            temperature_sum <= '0;
            grounded_sum <= '0;
            temperature_code <= '0;
            supply_code <= '0;
            state <= 1'b0;
            valid <= 1'b0;
            seen_a <= 1'b0;
            seen_b <= 1'b0;
            paired <= 1'b0;
        end else if (waiting) begin
            en <= 1'b1;
            valid <= 1'b0;
            if (wait_count == 7'(WAIT_CYCLES - 1)) begin
                waiting <= 1'b0;
                run <= 1'b1;
            end
            wait_count <= wait_count + 7'd1;
        end else begin
            valid <= 1'b0;
            bs <= bit_now;

            if (cycle == 7'(CYCLES - 1)) begin
                cycle <= '0;
                rst <= 1'b1;
                ones <= '0;
                sum <= '0;

                case (mode)
                    TEMPERATURE: begin
                        temperature_sum <= sum_next;
                        mode <= GROUNDED;
                    end
                    GROUNDED: begin
                        grounded_sum <= sum_next;
                        mode <= SUPPLY;
                    end
                    default: begin
                        temperature_code <= $signed({2'b00, temperature_sum}) - $signed({2'b00, grounded_sum});
                        supply_code <= $signed({2'b00, sum_next}) - $signed({2'b00, grounded_sum});
                        state <= swap;
                        valid <= 1'b1;
                        seen_a <= seen_a | ~swap;
                        seen_b <= seen_b | swap;
                        paired <= (seen_a | ~swap) & (seen_b | swap);
                        swap <= ~swap;
                        mode <= TEMPERATURE;
                    end
                endcase
            end else begin
                cycle <= cycle + 7'd1;
                rst <= 1'b0;
                ones <= ones_next;
                sum <= sum_next;
            end
        end
    end

endmodule
