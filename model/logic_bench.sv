`timescale 1ns / 1ps

module logic_bench;

    localparam int WAIT_CYCLES = 64;
    localparam int CYCLES = 128;
    localparam int SEQUENCE = 3 * CYCLES;
    localparam int REPORTED = 20;

    logic clk = 1'b0;
    logic enable;
    logic cmp;
    logic bs;
    logic [1:0] mode;
    logic rst;
    logic run;
    logic swap;
    logic en;
    logic signed [15:0] temperature_code;
    logic signed [15:0] supply_code;
    logic state;
    logic valid;
    logic paired;

    tsmon_control control (.*);

    tsmon_analog analog (.*);

    always #500 clk = ~clk;

    // expected outputs
    logic expected_bs;
    logic [1:0] expected_mode;
    logic expected_rst;
    logic expected_run;
    logic expected_swap;
    logic expected_en;
    logic signed [15:0] expected_temperature_code;
    logic signed [15:0] expected_supply_code;
    logic expected_state;
    logic expected_valid;
    logic expected_paired;

    int edges;
    bit bits [CYCLES];
    int results [3];
    int failures = 0;
    int conversions_checked = 0;
    int cycles_checked = 0;

    // temperature, grounded and supply
    function automatic logic [1:0] mode_of(int kind);
        return kind == 0 ? 2'b00 : kind == 1 ? 2'b01 : 2'b11;
    endfunction

    function automatic int sinc2();
        int total = 0;
        for (int k = 0; k < CYCLES; k++)
            total += (CYCLES - k) * bits[k];
        return total;
    endfunction

    task automatic expect_reset();
        edges = 0;
        expected_bs = 1'b0;
        expected_mode = mode_of(0);
        expected_rst = 1'b1;
        expected_run = 1'b0;
        expected_swap = 1'b0;
        expected_en = 1'b0;
        expected_temperature_code = '0;
        expected_supply_code = '0;
        expected_state = 1'b0;
        expected_valid = 1'b0;
        expected_paired = 1'b0;
    endtask

    // reference, from the falling edges since enable rose and the model's decisions
    always @(negedge clk or negedge enable) begin
        int step, conversion, cycle, kind, sequence_index;

        if (!enable) begin
            expect_reset();
        end else begin
            edges++;
            expected_en = 1'b1;
            expected_valid = 1'b0;
            expected_run = edges >= WAIT_CYCLES;

            if (edges > WAIT_CYCLES) begin
                step = edges - WAIT_CYCLES - 1;
                conversion = step / CYCLES;
                cycle = step % CYCLES;
                kind = conversion % 3;
                sequence_index = conversion / 3;

                // the comparator output is the decision of the rising edge of this cycle
                bits[cycle] = cycle == 0 ? 1'b0 : cmp;
                expected_bs = bits[cycle];
                expected_rst = cycle == CYCLES - 1;
                expected_mode = mode_of(kind);
                expected_swap = sequence_index % 2;

                if (cycle == CYCLES - 1) begin
                    results[kind] = sinc2();
                    expected_mode = mode_of((kind + 1) % 3);
                    if (kind == 2) begin
                        expected_temperature_code = results[0] - results[1];
                        expected_supply_code = results[2] - results[1];
                        expected_state = sequence_index % 2;
                        expected_paired = sequence_index >= 1;
                        expected_valid = 1'b1;
                        expected_swap = (sequence_index + 1) % 2;
                    end
                end
            end
        end
    end

    task automatic compare(string name, logic signed [15:0] seen, logic signed [15:0] wanted);
        if (seen !== wanted) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %0d ns: %s is %0d, expected %0d", $time, name, seen, wanted);
        end
    endtask

    task automatic check();
        cycles_checked++;
        compare("bs", 16'(bs), 16'(expected_bs));
        compare("mode", 16'(mode), 16'(expected_mode));
        compare("rst", 16'(rst), 16'(expected_rst));
        compare("run", 16'(run), 16'(expected_run));
        compare("swap", 16'(swap), 16'(expected_swap));
        compare("en", 16'(en), 16'(expected_en));
        compare("temperature_code", temperature_code, expected_temperature_code);
        compare("supply_code", supply_code, expected_supply_code);
        compare("state", 16'(state), 16'(expected_state));
        compare("valid", 16'(valid), 16'(expected_valid));
        compare("paired", 16'(paired), 16'(expected_paired));
        if (expected_valid)
            conversions_checked += 3;
    endtask

    // outputs move on the falling edge, so they are compared on the rising one
    always @(posedge clk)
        if (enable !== 1'bx)
            check();

    // the reset is asynchronous
    always @(negedge enable)
        #1 check();

    // three whole sequences, enable dropped in the grounded conversion of the fourth (state B),
    // then two whole sequences after the new wait
    initial begin
        #10 enable = 1'b0;
        #1240 enable = 1'b1;
        repeat (WAIT_CYCLES + 3 * SEQUENCE + CYCLES + 50) @(posedge clk);
        #200 enable = 1'b0;
        repeat (3) @(posedge clk);
        #700 enable = 1'b1;
        repeat (WAIT_CYCLES + 2 * SEQUENCE + 4) @(posedge clk);
        #1;

        $display("failures = %0d", failures);
        $display("conversions_checked = %0d", conversions_checked);
        $display("cycles_checked = %0d", cycles_checked);
        $finish(0);
    end

endmodule
