`timescale 1ns / 1ps

module cosim_drive;

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       cmp = 1'b0;
    wire  [9:0] dout;
    logic       pattern [0:4095];
    string      pattern_file;
    int         cycles;
    int         edges = 0;

    control_cosim bench (
        .din({cmp, enable, clk}),
        .dout(dout)
    );

    initial begin
        if (!$value$plusargs("pattern=%s", pattern_file) || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "give +pattern=FILE and +cycles=N");
        $readmemb(pattern_file, pattern);
        #(1000 * cycles);
        $finish;
    end

    // clock of the whole-circuit deck: rising at every us, enable 200 ns after one
    always begin
        clk = 1'b1;
        #500 clk = 1'b0;
        #500;
    end

    initial #2200 enable = 1'b1;

    // the comparator decides at the rising edge, the logic reads it at the falling one
    always @(posedge clk) cmp <= pattern[edges];

    always @(negedge clk)
        if (enable)
            edges <= edges + 1;

endmodule
