// ----------------------------------------------------------------------------
// decimator_tb.sv          Decimator codes against the sinc3 reference
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD    = 97.66;
    localparam int  MAX_BITS  = 1 << 17;
    localparam int  MAX_CODES = 1 << 10;
    localparam int  LINE_BITS = 64;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        bs    = 1'b0;
    logic [24:0] code;
    logic        valid;

    logic        stream   [0:MAX_BITS-1];
    logic [24:0] expected [0:MAX_CODES-1];
    int          bit_count;
    int          code_count;
    int          received;
    int          failures = 0;
    int          case_failures;

    decimator dut (.clk(clk), .rst_n(rst_n), .bs(bs), .code(code), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Case files
    // ------------------------------------------------------------------------

    task automatic read_case(input string path);
        int    fd;
        int    count;
        int    value;
        string line;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "%s cannot be opened", path);

        // Header comments
        line = "#";
        while (line.len() > 0 && line[0] == "#")
            if ($fgets(line, fd) == 0)
                $fatal(1, "%s ends before its bit count", path);

        if ($sscanf(line, "bits %d", bit_count) != 1 || bit_count <= 0 || bit_count > MAX_BITS
                || bit_count % LINE_BITS != 0)
            $fatal(1, "%s: bad bit count line '%s'", path, line);

        // Bits, first bit first
        for (int row = 0; row < bit_count / LINE_BITS; row++) begin
            if ($fgets(line, fd) == 0 || line.len() < LINE_BITS)
                $fatal(1, "%s: bit line %0d is missing or short", path, row);
            for (int column = 0; column < LINE_BITS; column++) begin
                case (line[column])
                    "0": stream[row * LINE_BITS + column] = 1'b0;
                    "1": stream[row * LINE_BITS + column] = 1'b1;
                    default: $fatal(1, "%s: bit line %0d holds '%s'", path, row, line);
                endcase
            end
        end

        // Expected codes
        if ($fgets(line, fd) == 0 || $sscanf(line, "codes %d", code_count) != 1
                || code_count < 0 || code_count > MAX_CODES)
            $fatal(1, "%s: bad code count line '%s'", path, line);
        for (int index = 0; index < code_count; index++) begin
            if ($fgets(line, fd) == 0 || $sscanf(line, "%d", value) != 1 || value < 0
                    || value >= (1 << 25))
                $fatal(1, "%s: code %0d is missing or out of range", path, index);
            expected[index] = value[24:0];
        end
        if ($fgets(line, fd) != 0)
            $fatal(1, "%s holds more than its %0d codes", path, code_count);
        $fclose(fd);
    endtask

    // ------------------------------------------------------------------------
    // One case
    // ------------------------------------------------------------------------

    // Inputs change and outputs are read on the falling edge, half a period
    // away from the edge on which the decimator samples bs.
    task automatic check_output();
        if (valid !== 1'b0) begin
            if (valid !== 1'b1 || received >= code_count || code !== expected[received]) begin
                if (case_failures < 5)
                    $display("  valid word %0d: code %0d valid %b, expected %0d", received, code, valid,
                             received < code_count ? expected[received] : -1);
                case_failures++;
            end
            received++;
        end
    endtask

    task automatic run_case(input string path);
        read_case(path);
        received      = 0;
        case_failures = 0;

        // Reset, released on a falling edge with the first bit in place
        @(negedge clk);
        rst_n = 1'b0;
        bs    = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        bs    = stream[0];

        for (int index = 1; index <= bit_count; index++) begin
            @(negedge clk);
            check_output();
            if (index < bit_count)
                bs = stream[index];
        end

        if (received < code_count)
            case_failures += code_count - received;
        $display("%s: %0d bits, %0d of %0d words, %0d failures", path, bit_count, received, code_count,
                 case_failures);
        failures += case_failures;
    endtask

    // ------------------------------------------------------------------------
    // Every case of the list
    // ------------------------------------------------------------------------

    initial begin
        string list;
        string path;
        int    fd;
        int    cases;

        cases = 0;
        if (!$value$plusargs("cases=%s", list))
            $fatal(1, "no +cases=FILE list of case files");
        fd = $fopen(list, "r");
        if (fd == 0)
            $fatal(1, "%s cannot be opened", list);
        while ($fgets(path, fd) != 0) begin
            while (path.len() > 0 && (path[path.len() - 1] == "\n" || path[path.len() - 1] == " "))
                path = path.substr(0, path.len() - 2);
            if (path.len() == 0)
                continue;
            run_case(path);
            cases++;
        end
        $fclose(fd);
        if (cases == 0)
            $fatal(1, "%s lists no case", list);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
