// ----------------------------------------------------------------------------
// decimator.sv             Sinc3 decimator by 256 of the bitstream
// ----------------------------------------------------------------------------

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [24:0] code,
    output logic        valid
);

    // Every sum is modulo 2^25. The output never exceeds 2^24, so the
    // wrap-around of the integrators cancels in the combs.
    localparam int WIDTH   = 25;
    localparam int SETTLE  = 3;

    logic [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [WIDTH-1:0] sum1, sum2, sum3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;
    logic [7:0]       phase;
    logic [1:0]       words;

    // Integrators
    // The sums are chained within the cycle, so the word taken on the last
    // clock of a block holds that clock's bit.
    always_comb begin
        sum1 = integrator1 + {{(WIDTH-1){1'b0}}, bs};
        sum2 = integrator2 + sum1;
        sum3 = integrator3 + sum2;
    end

    // Combs
    always_comb begin
        comb1 = sum3 - delay1;
        comb2 = comb1 - delay2;
        comb3 = comb2 - delay3;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            phase       <= '0;
        end else begin
            integrator1 <= sum1;
            integrator2 <= sum2;
            integrator3 <= sum3;
            phase       <= phase + 8'd1;
        end
    end

    // Output rate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            code   <= '0;
            valid  <= 1'b0;
            words  <= '0;
        end else if (phase == 8'd255) begin
            delay1 <= sum3;
            delay2 <= comb1;
            delay3 <= comb2;
            code   <= comb3;
            valid  <= (words == 2'(SETTLE));
            if (words != 2'(SETTLE))
                words <= words + 2'd1;
        end else begin
            valid <= 1'b0;
        end
    end

endmodule
