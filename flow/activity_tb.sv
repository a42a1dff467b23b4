// ----------------------------------------------------------------------------
// activity_tb.sv           Routed decimator activity for the power report
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module activity_tb;

    localparam real PERIOD = 97.66;
    localparam int  SETTLE = 600;
    localparam int  CYCLES = 4096;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        bs    = 1'b0;
    logic [24:0] code;
    logic        valid;

    decimator dut (.clk(clk), .rst_n(rst_n), .bs(bs), .code(code), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // Second-order modulator with a -6 dBFS sine over 1024 cycles
    real input_level, state1 = 0.0, state2 = 0.0, feedback;
    int  cycle = 0;

    task automatic step();
        @(negedge clk);
        bs = (state2 >= 0.0);
        feedback = bs ? 1.0 : -1.0;
        input_level = 0.5 * $sin(2.0 * 3.14159265358979 * cycle / 1024.0);
        state1 = state1 + input_level - feedback;
        state2 = state2 + state1 - 2.0 * feedback;
        cycle++;
    endtask

    // Only the cell pins of the top level are recorded, which is what
    // OpenSTA annotates.
    initial begin
        repeat (8) @(negedge clk);
        rst_n = 1'b1;
        repeat (SETTLE) step();
        $dumpfile("activity.vcd");
        $dumpvars(2, activity_tb.dut);
        repeat (CYCLES) step();
        $display("activity_cycles = %0d", CYCLES);
        $finish;
    end

endmodule
