`timescale 1ns / 1ps

// d_cosim wants one input and one output vector, listed msb first in the deck.
// The codes leave through $display, because its ivlng shim misplaces outputs
// past 32 bits.
module control_cosim (
    input  wire [2:0]  din,
    output wire [9:0]  dout
);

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
        .clk(din[0]),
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
    always @(negedge din[0]) begin
        if (control.cycle == 7'd127 && !control.waiting) begin
            case (control.mode)
                2'b00: $display("\nconversion_t = %0d", control.sum_next);
                2'b01: $display("\nconversion_g = %0d", control.sum_next);
                default: $display("\nconversion_s = %0d", control.sum_next);
            endcase
            $display("\nconversion_state = %0d", control.swap);
        end
    end

    always @(posedge valid) begin
        $display("\ntemperature_code = %0d", temperature_code);
        $display("\nsupply_code = %0d", supply_code);
        $display("\nset_state = %0d", state);
    end

endmodule
