// Control logic reset test

`timescale 1ns / 10ps

module reset_tb;

    localparam real CLK_PERIOD = 125.0;
    localparam int  OUTPUT_BITS = 23;

    // Input levels during reset: 0, 1, X or a running clock
    localparam int CLOCK_CASES = 4;
    localparam int ENABLE_CASES = 2;
    localparam int TEST_CASES = 3;
    localparam int COMPARE_CASES = 3;
    localparam int CODE_CASES = 3;
    localparam int CASES = CLOCK_CASES * ENABLE_CASES * TEST_CASES * COMPARE_CASES * CODE_CASES;


    logic                   running_clock = 1'b0;
    logic                   rst_n;
    logic                   released = 1'b0;
    logic [OUTPUT_BITS-1:0] outputs [CASES];
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     reports = 0;
    string                  output_names [OUTPUT_BITS];

    always #(CLK_PERIOD / 2) running_clock = ~running_clock;

    // Decode a level: 0, 1 or X
    function automatic logic level(input int value);
        return value == 0 ? 1'b0 : value == 1 ? 1'b1 : 1'bx;
    endfunction

    // One block for every combination of input levels
    // Every block starts from the unknown state of power-up, and once reset is
    // released its inputs take defined levels and its clock runs.
    for (genvar index = 0; index < CASES; index++) begin : blocks
        localparam int CLOCK_CASE = index % CLOCK_CASES;
        localparam int ENABLE_CASE = (index / CLOCK_CASES) % ENABLE_CASES;
        localparam int TEST_CASE = (index / (CLOCK_CASES * ENABLE_CASES)) % TEST_CASES;
        localparam int COMPARE_CASE = (index / (CLOCK_CASES * ENABLE_CASES * TEST_CASES)) % COMPARE_CASES;
        localparam int CODE_CASE = index / (CLOCK_CASES * ENABLE_CASES * TEST_CASES * COMPARE_CASES);

        logic        clk;
        logic        en;
        logic        test;
        logic        cmp;
        logic [2:0]  n;
        logic [2:0]  q;
        logic        pwr_en;
        logic        hold;
        logic [2:0]  n_bits;
        logic [2:0]  q_bits;
        logic        test_mode;
        logic        cmp_en;
        logic [11:0] code;
        logic        done;

        assign clk  = released || CLOCK_CASE == 3 ? running_clock : level(CLOCK_CASE);
        assign en   = level(ENABLE_CASE);
        assign test = released ? TEST_CASE[0] : level(TEST_CASE);
        assign cmp  = released ? running_clock : level(COMPARE_CASE);
        assign n    = CODE_CASE == 0 ? 3'd0 : CODE_CASE == 1 ? 3'd5 : 3'd7;
        assign q    = CODE_CASE == 0 ? 3'd7 : CODE_CASE == 1 ? 3'd2 : 3'd0;

        control dut (.*);

        assign outputs[index] = {pwr_en, hold, n_bits, q_bits, test_mode, cmp_en, code, done};
    end

    // Check every output bit of every block
    // Each bit is copied and compared with 0 and 1, because Icarus returns 1
    // from $isunknown on a bit of an unpacked array element whatever its value.
    task automatic check_outputs(input string phase);
        logic value;

        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
                value = outputs[index][OUTPUT_BITS-1-bit_index];
                if (value !== 1'b0 && value !== 1'b1) begin
                    unknown[OUTPUT_BITS-1-bit_index] = 1'b1;
                    reports++;
                    if (reports <= 40)
                        $display("UNKNOWN %s: block %0d, %s = %b", phase, index,
                                 output_names[bit_index], value);
                end
            end
    endtask

    initial begin
        output_names = '{"pwr_en", "hold", "n_bits[2]", "n_bits[1]", "n_bits[0]", "q_bits[2]",
                         "q_bits[1]", "q_bits[0]", "test_mode", "cmp_en", "code[11]", "code[10]",
                         "code[9]", "code[8]", "code[7]", "code[6]", "code[5]", "code[4]",
                         "code[3]", "code[2]", "code[1]", "code[0]", "done"};
        rst_n = 1'bx;

        // Assert reset from power-up
        #10.0;
        rst_n = 1'b0;
        #(4 * CLK_PERIOD);
        $display("reset_tb: checking %0d blocks in reset", CASES);
        check_outputs("in reset");

        // Release reset with defined inputs
        released = 1'b1;
        #(CLK_PERIOD / 4);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 40; cycle++) begin
            #(CLK_PERIOD);
            check_outputs($sformatf("%0d cycles after reset", cycle + 1));
        end

        $display("reset_tb: summary blocks = %0d unknown_outputs = %0d", CASES, $countones(unknown));
        $finish;
    end

endmodule
