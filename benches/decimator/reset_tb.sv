// ----------------------------------------------------------------------------
// reset_tb.sv              Decimator outputs around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 97.66;
    localparam int  SETTLE = 3 * 256;

    logic        clk             = 1'b0;
    logic        rst_n           = 1'b1;
    logic        bs              = 1'b0;
    logic [24:0] code;
    logic        valid;

    logic        applied         = 1'b0;
    int          edges           = 0;
    int          words           = 0;
    int          unknown_outputs = 0;
    int          early_valid     = 0;
    int          seed            = 20240;

    decimator dut (.clk(clk), .rst_n(rst_n), .bs(bs), .code(code), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // Random bitstream, changed on the falling edge
    always @(negedge clk)
        bs <= $random(seed) & 1;

    // Rising edges since reset release
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            edges <= 0;
        else
            edges <= edges + 1;

    // ------------------------------------------------------------------------
    // Checks, half a period after every rising edge
    // ------------------------------------------------------------------------

    // Before the first reset the registers are unknown by design, so counting
    // starts once reset has been asserted. Word 2 leaves on the 768th edge
    // after release, and valid must stay low up to and including it.
    always @(negedge clk) begin
        if (applied) begin
            for (int index = 0; index < 25; index++)
                if ($isunknown(code[index]))
                    unknown_outputs++;
            if ($isunknown(valid))
                unknown_outputs++;
            if (valid === 1'b1 && (!rst_n || edges <= SETTLE))
                early_valid++;
            if (valid === 1'b1)
                words++;
        end
    end

    // ------------------------------------------------------------------------
    // Reset sequence
    // ------------------------------------------------------------------------

    task automatic pulse_reset(input real low_time);
        rst_n   = 1'b0;
        applied = 1'b1;
        #(low_time);
        rst_n = 1'b1;
    endtask

    initial begin
        // Unknown state, then reset at start, released between edges
        repeat (4) @(posedge clk);
        #(PERIOD * 0.3);
        pulse_reset(3.2 * PERIOD);
        repeat (3000) @(posedge clk);

        // Reset in the middle of a block, two and a half periods long
        #(PERIOD * 0.6);
        pulse_reset(2.5 * PERIOD);
        repeat (2500) @(posedge clk);

        // Reset 1 ns ahead of the rising edge that ends a block
        @(posedge valid);
        repeat (255) @(posedge clk);
        #(PERIOD - 1.0);
        pulse_reset(1.7 * PERIOD);
        repeat (1800) @(posedge clk);

        // Reset shorter than a clock period
        #(PERIOD * 0.2);
        pulse_reset(0.4 * PERIOD);

        // Reset during settling, before the first valid word
        repeat (400) @(posedge clk);
        #(PERIOD * 0.7);
        pulse_reset(1.1 * PERIOD);
        repeat (2000) @(posedge clk);

        if (words == 0)
            $fatal(1, "no valid word was seen");
        $display("%0d valid words, %0d unknown output bits, %0d valid during settling", words,
                 unknown_outputs, early_valid);
        $display("unknown_outputs = %0d", unknown_outputs + early_valid);
        $finish;
    end

endmodule
