`timescale 1ns / 1ps

// d_cosim wants one input and one output vector, listed msb first in the deck.
// The codes leave through $display, because its ivlng shim misplaces outputs
// past 32 bits.
module control_cosim (
    input  wire [2:0]  din,
    output wire [9:0]  dout
);

    wire               clk = din[0];
    wire               bs;
    wire [1:0]         mode;
    wire               rst;
    wire               run;
    wire               swap;
    wire               en;
    wire signed [15:0] temperature_code;
    wire signed [15:0] supply_code;
    wire               state;
    wire               valid;
    wire               paired;

    tsmon_control control (
        .clk(clk),
        .enable(din[1]),
        .cmp(din[2]),
        .bs(bs),
        .mode(mode),
        .rst(rst),
        .run(run),
        .swap(swap),
        .en(en),
        .temperature_code(temperature_code),
        .supply_code(supply_code),
        .state(state),
        .valid(valid),
        .paired(paired)
    );

    assign dout = {paired, valid, state, en, swap, run, rst, mode, bs};

    // results for the post-processing of the testbench
    // The ports are sampled at the rising clk edge, half a cycle after the
    // registers moved, so that the monitor never races them.
    logic        last_run = 1'b0;
    logic        last_rst = 1'b1;
    logic        last_valid = 1'b0;
    logic        last_swap = 1'b0;
    logic [1:0]  last_mode = 2'b00;
    logic [7:0]  ones = '0;
    logic [13:0] sum = '0;

    always @(posedge clk) begin
        if (run !== 1'b1) begin
            ones = '0;
            sum = '0;
        end else if (last_run === 1'b1) begin
            ones = ones + 8'(bs);
            sum = sum + 14'(ones);

            // rst rises with the last cycle of a conversion
            if (rst === 1'b1 && last_rst === 1'b0) begin
                case (last_mode)
                    2'b00: $display("\nconversion_t = %0d", sum);
                    2'b01: $display("\nconversion_g = %0d", sum);
                    default: $display("\nconversion_s = %0d", sum);
                endcase
                $display("\nconversion_state = %0d", last_swap);
                ones = '0;
                sum = '0;
            end
        end

        if (valid === 1'b1 && last_valid !== 1'b1) begin
            $display("\ntemperature_code = %0d", temperature_code);
            $display("\nsupply_code = %0d", supply_code);
            $display("\nset_state = %0d", state);
        end

        last_run = run;
        last_rst = rst;
        last_valid = valid;
        last_swap = swap;
        last_mode = mode;
    end

endmodule
