`timescale 1ns / 1ps

module tsmon_run;

    localparam int WAIT_CYCLES = 64;
    localparam int CYCLES = 128;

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

    int sequences = 2;
    int results = 0;
    int cycles = 0;
    int limit;

    tsmon_control control (.*);

    tsmon_analog analog (.*);

    // 1 MHz, phi1 while high
    always #500 clk = ~clk;

    initial begin
        string word, rest;

        if ($value$plusargs("sequences=%s", word))
            if ($sscanf(word, "%d%s", sequences, rest) != 1 || sequences < 1)
                $fatal(1, "error: +sequences=%s is no whole number of at least 1", word);
        limit = WAIT_CYCLES + 3 * CYCLES * sequences + 2 * CYCLES;

        // enable goes from x to 0, so the logic starts from its reset, and rises between clock edges
        #10 enable = 1'b0;
        #1240 enable = 1'b1;
    end

    // results from the logic's outputs, read in the middle of the valid cycle
    always @(posedge clk) begin
        cycles++;
        if (valid === 1'b1) begin
            $display("temperature_code = %0d", temperature_code);
            $display("supply_code = %0d", supply_code);
            $display("set_state = %0d", state);
            results++;
            if (results == sequences) begin
                $display("sequences_done = %0d", results);
                $finish(0);
            end
        end
        if (cycles > limit)
            $fatal(1, "error: %0d of %0d results after %0d cycles", results, sequences, cycles);
    end

endmodule
