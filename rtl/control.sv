// Filter control logic

`timescale 1ns / 1ns

module control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        test,
    input  logic [2:0]  n,
    input  logic [2:0]  q,
    input  logic        cmp,
    output logic        pwr_en,
    output logic        hold,
    output logic [2:0]  n_bits,
    output logic [2:0]  q_bits,
    output logic        test_mode,
    output logic        cmp_en,
    output logic [11:0] code,
    output logic        done
);

    // Hold lasts HOLD_CYCLES clock edges from the rise of en, of which the
    // clear synchroniser takes the first CLEAR_STAGES.
    localparam int HOLD_CYCLES = 10;
    localparam int CLEAR_STAGES = 2;
    localparam int WAKE_STAGES = HOLD_CYCLES - CLEAR_STAGES;
    localparam logic [3:0] START_EDGE = 4'd4;
    localparam logic [3:0] STOP_EDGE = 4'd12;

    // The top code is the overflow flag: a count that reaches it stops there
    // and raises done, so a valid reading lies between 0 and 4094.
    localparam logic [11:0] CODE_MAX = 12'hFFF;

    logic                          clear_request_n;
    logic [CLEAR_STAGES-1:0]       clear_sync;
    logic                          wake_rst_n;
    logic [WAKE_STAGES-1:0]        wake_shift;
    logic                          awake;
    logic                          test_captured;
    logic                          test_latched;
    logic                          cmp_meta;
    logic                          cmp_sync;
    logic                          cmp_last;
    logic                          cmp_rise;
    logic [3:0]                    edge_count;
    logic                          count_start;
    logic                          count_stop;
    logic [11:0]                   code_next;

    // Clear all state and gate the supply in sleep and in reset
    assign clear_request_n = rst_n & en;

    // Release the clear on a clock edge
    // The clear is asserted at once but leaves the synchroniser only on a clock
    // edge, so every other register sees its release with a full clock period of
    // recovery, however close to an edge en rises.
    always_ff @(posedge clk or negedge clear_request_n) begin
        if (!clear_request_n)
            clear_sync <= '0;
        else
            clear_sync <= {clear_sync[CLEAR_STAGES-2:0], 1'b1};
    end

    assign wake_rst_n = clear_sync[CLEAR_STAGES-1];

    // Time the hold release
    // The run of ones continues through the shift register, so hold releases on
    // the tenth clock edge after en rises.
    always_ff @(posedge clk or negedge wake_rst_n) begin
        if (!wake_rst_n)
            wake_shift <= '0;
        else
            wake_shift <= {wake_shift[WAKE_STAGES-2:0], 1'b1};
    end

    assign awake  = wake_shift[WAKE_STAGES-1];
    assign pwr_en = clear_request_n;
    assign hold   = ~(awake & clear_request_n);

    // Capture the test request at wake
    // The request passes straight through from the rise of en until the first
    // clock edge after the clear's release, so the analog side sees the test
    // codes as soon as it is powered.
    always_ff @(posedge clk or negedge wake_rst_n) begin
        if (!wake_rst_n) begin
            test_captured <= 1'b0;
            test_latched  <= 1'b0;
        end else if (!test_captured) begin
            test_captured <= 1'b1;
            test_latched  <= test;
        end
    end

    // Drive the analog codes
    always_comb begin
        test_mode = clear_request_n & (test_captured ? test_latched : test);
        n_bits    = n;
        q_bits    = test_mode ? 3'd0 : q;
        cmp_en    = test_mode & pwr_en;
    end

    // Synchronise the comparator
    always_ff @(posedge clk or negedge wake_rst_n) begin
        if (!wake_rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            cmp_last <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
            cmp_last <= cmp_sync;
        end
    end

    assign cmp_rise = cmp_sync & ~cmp_last;

    // Count clock cycles over the measured periods
    // Rises 1 to 5 after hold release span the 4 skipped periods, and the
    // count runs from rise 5 to rise 13.
    // The counter also runs from hold release up to the first counted edge,
    // so an oscillator that never starts ends at the overflow code with done.
    assign count_start = cmp_rise && (edge_count == START_EDGE);
    assign count_stop  = cmp_rise && (edge_count == STOP_EDGE);
    assign code_next   = (code == CODE_MAX) ? CODE_MAX : code + 12'd1;

    always_ff @(posedge clk or negedge wake_rst_n) begin
        if (!wake_rst_n) begin
            edge_count <= '0;
            code       <= '0;
            done       <= 1'b0;
        end else if (awake && test_captured && test_latched && !done) begin
            if (cmp_rise)
                edge_count <= edge_count + 4'd1;

            if (count_start) begin
                code <= '0;
            end else begin
                code <= code_next;
                if (count_stop || code_next == CODE_MAX)
                    done <= 1'b1;
            end
        end
    end

endmodule
