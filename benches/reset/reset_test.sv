`timescale 1ns / 1ps

module reset_test;

    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES = 64 + 2 * 3 * 128 + 4;
    localparam int WIDTH = 42;

    logic              clk = 1'b0;
    logic              enable = 1'b0;
    logic              cmp = 1'b0;
    logic [7:0]        lfsr = 8'h5a;

    wire               bs;
    wire [1:0]         mode;
    wire               rst;
    wire               run;
    wire               swap;
    wire               en;
    wire [15:0]        temperature_code;
    wire [15:0]        supply_code;
    wire               state;
    wire               valid;
    wire               paired;

    tsmon_control control (
        .clk(clk),
        .enable(enable),
        .cmp(cmp),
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

    wire [WIDTH-1:0] outputs = {bs, mode, rst, run, swap, en, temperature_code, supply_code, state, valid, paired};
    logic [WIDTH-1:0] unknown = '0;
    string            names [WIDTH];
    int               checks = 0;
    int               index = WIDTH - 1;

    // bit names, msb first as in outputs
    initial begin
        names[index--] = "bs";
        names[index--] = "mode[1]";
        names[index--] = "mode[0]";
        names[index--] = "rst";
        names[index--] = "run";
        names[index--] = "swap";
        names[index--] = "en";
        for (int bit_index = 15; bit_index >= 0; bit_index--)
            names[index--] = $sformatf("temperature_code[%0d]", bit_index);
        for (int bit_index = 15; bit_index >= 0; bit_index--)
            names[index--] = $sformatf("supply_code[%0d]", bit_index);
        names[index--] = "state";
        names[index--] = "valid";
        names[index--] = "paired";
        if (index != -1)
            $fatal(1, "the bit names miss the width of the outputs");
    end

    task automatic check_outputs();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        checks++;
    endtask

    always begin
        clk = 1'b1;
        #500 clk = 1'b0;
        #500;
    end

    // comparator decisions at the rising edge
    always @(posedge clk) begin
        lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        cmp <= lfsr[0];
    end

    // Outputs are checked a quarter cycle after each edge, and once before
    // the first falling edge, so that the asynchronous reset is seen alone.
    initial begin
        #100 check_outputs();
        repeat (RESET_CYCLES) begin
            @(negedge clk) #250 check_outputs();
            @(posedge clk) #250 check_outputs();
        end

        @(posedge clk) #200 enable = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clk) #250 check_outputs();
            @(posedge clk) #250 check_outputs();
        end

        for (int i = WIDTH - 1; i >= 0; i--)
            if (unknown[i])
                $display("unknown output: %s", names[i]);
        $display("checks: %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
