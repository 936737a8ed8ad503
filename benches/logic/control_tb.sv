// Control logic testbench

`timescale 1ns / 10ps

module control_tb;

    localparam real CLK_PERIOD = 125.0;
    localparam real UNIT_FREQUENCY = 25.0e3;
    localparam int  HOLD_EDGES = 10;
    localparam int  CAPTURE_EDGE = 3;
    localparam int  CODE_MAX = 4095;
    localparam int  COUNTED_PERIODS = 8;
    localparam int  DONE_TIMEOUT = 6000;

    // Self-test oscillation at BP and its comparator
    // The amplitude grows with a time constant of half a period, so it has
    // settled long before the counted periods.
    localparam real BP_AMPLITUDE = 0.186;
    localparam real GROWTH_PERIODS = 0.5;
    localparam real HYSTERESIS = 0.020;
    localparam real CMP_DELAY = 40.0;
    localparam real OSC_STEP = 10.0;

    // Phase sweep of en against the clock
    // Steps of 50 ps, well under the 0.5 ns recovery and removal window of a
    // sky130_fd_sc_hd flip-flop at tt.
    localparam real PHASE_STEP = 0.05;
    localparam int  PHASE_POINTS = 2499;
    localparam int  PHASE_FULL_RUN = 25;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        test = 1'b0;
    logic [2:0]  n = 3'd7;
    logic [2:0]  q = 3'd7;
    logic        cmp;
    logic        pwr_en;
    logic        hold;
    logic [2:0]  n_bits;
    logic [2:0]  q_bits;
    logic        test_mode;
    logic        cmp_en;
    logic [11:0] code;
    logic        done;

    control dut (.*);

    int  checks = 0;
    int  failures = 0;
    int  seed = 5;
    real deviation [0:7];

    // Count every check and report the first failures
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    // Run the clock
    always #(CLK_PERIOD / 2) clk = ~clk;

    real last_clk_edge = -1.0;
    real last_en_change = -1.0;
    int  edges_since_en = 0;
    int  release_edge = 0;

    always @(posedge clk) begin
        last_clk_edge = $realtime;
        if (en)
            edges_since_en++;
    end

    always @(en) begin
        last_en_change = $realtime;
        edges_since_en = 0;
    end

    // Check the hold release against the tenth clock edge
    always @(negedge hold) begin
        release_edge = edges_since_en;
        check($realtime == last_clk_edge && edges_since_en == HOLD_EDGES,
              $sformatf("hold released at edge %0d after en, not on edge %0d", edges_since_en, HOLD_EDGES));
    end

    always @(posedge hold)
        check(!en || !rst_n, "hold asserted while awake");

    // Check that the clear leaves reset only on a clock edge
    always @(posedge dut.wake_rst_n)
        check($realtime == last_clk_edge, "internal clear released between clock edges");

    // Model the oscillator and comparator
    logic osc_allowed = 1'b1;
    logic cmp_state = 1'b0;
    logic cmp_out = 1'b0;
    real  bp = 0.0;
    real  period = 0.0;
    real  rise_times [0:63];
    int   rises = 0;

    wire osc_run = test_mode && !hold && pwr_en && osc_allowed;

    function automatic real oscillator_period(input logic [2:0] code_n);
        return 1.0e9 / ((code_n + 1) * UNIT_FREQUENCY) * (1.0 + deviation[code_n]);
    endfunction

    always begin
        real start;
        real age;
        real bp_last;
        real crossing;

        wait (osc_run);
        start = $realtime;
        bp = 0.0;
        rises = 0;
        while (osc_run) begin
            #(OSC_STEP);
            period = oscillator_period(n);
            age = $realtime - start;
            bp_last = bp;
            bp = BP_AMPLITUDE * (1.0 - $exp(-age / (GROWTH_PERIODS * period)))
                 * $sin(2.0 * 3.14159265358979 * age / period);
            if (!cmp_state && bp >= HYSTERESIS) begin
                crossing = $realtime - OSC_STEP * (bp - HYSTERESIS) / (bp - bp_last);
                cmp_state = 1'b1;
                if (rises < 64)
                    rise_times[rises] = crossing + CMP_DELAY;
                rises++;
                cmp_out <= #(crossing + CMP_DELAY - $realtime) 1'b1;
            end else if (cmp_state && bp <= -HYSTERESIS) begin
                crossing = $realtime - OSC_STEP * (bp + HYSTERESIS) / (bp - bp_last);
                cmp_state = 1'b0;
                cmp_out <= #(crossing + CMP_DELAY - $realtime) 1'b0;
            end
        end
        bp = 0.0;
        cmp_state = 1'b0;
        cmp_out <= #(CMP_DELAY) 1'b0;
    end

    // Keep the comparator output low while it is off
    assign cmp = cmp_out & cmp_en;

    // Check the outputs of a sleeping block
    task automatic check_sleep(input string where);
        check(pwr_en == 1'b0, {where, ": pwr_en set in sleep"});
        check(hold == 1'b1, {where, ": hold released in sleep"});
        check(test_mode == 1'b0, {where, ": test_mode set in sleep"});
        check(cmp_en == 1'b0, {where, ": cmp_en set in sleep"});
        check(code == 12'd0, {where, ": code not cleared in sleep"});
        check(done == 1'b0, {where, ": done set in sleep"});
        check(n_bits == n, {where, ": n_bits does not follow n"});
        check(q_bits == q, {where, ": q_bits does not follow q"});
    endtask

    // Put the block to sleep for a few cycles
    task automatic sleep;
        en = 1'b0;
        #0.01;
        check_sleep("en low");
        repeat (3) @(posedge clk);
        #1.0;
        check_sleep("asleep");
    endtask

    // Raise en at a given delay after a clock edge
    task automatic wake(input real offset);
        @(posedge clk);
        #(offset);
        en = 1'b1;
        #0.01;
        check(pwr_en == 1'b1, "pwr_en not set at once by en");
        check(hold == 1'b1, "hold released at wake");
        check(test_mode == test, "test request does not pass through at wake");
        check(cmp_en == test, "cmp_en does not follow the test request at wake");
    endtask

    // Wait for the hold release and check the outputs on the way
    task automatic await_release(input bit expect_test);
        while (edges_since_en < HOLD_EDGES + 2) begin
            @(posedge clk);
            #1.0;
            check(hold == (edges_since_en < HOLD_EDGES),
                  $sformatf("hold is %b %0d edges after en", hold, edges_since_en));
            if (edges_since_en >= CAPTURE_EDGE)
                check(test_mode == expect_test,
                      $sformatf("test_mode is %b %0d edges after en", test_mode, edges_since_en));
            check(cmp_en == test_mode, "cmp_en differs from test_mode");
            check(q_bits == (test_mode ? 3'd0 : q), "q_bits wrong for the mode");
        end
    endtask

    // Wait for done and check the code against the model's period
    task automatic await_code(input string where);
        real expected;
        int  waited;

        waited = 0;
        while (!done && waited < DONE_TIMEOUT) begin
            @(posedge clk);
            waited++;
        end
        check(done == 1'b1, {where, ": done never rose"});
        if (!done)
            return;
        #1.0;
        expected = COUNTED_PERIODS * oscillator_period(n) / CLK_PERIOD;
        check(code >= expected - 1.0 && code <= expected + 1.0,
              $sformatf("%s: code %0d against %0.2f from the model", where, code, expected));
        check(rises > 12 && rise_times[12] - rise_times[4] > COUNTED_PERIODS * period - 1.0
              && rise_times[12] - rise_times[4] < COUNTED_PERIODS * period + 1.0,
              {where, ": comparator edges off the model's period"});

        // Check that the code stays after done
        repeat (40) begin
            logic [11:0] held;
            held = code;
            @(posedge clk);
            #1.0;
            check(done == 1'b1 && code == held, {where, ": code moved after done"});
        end
    endtask

    initial begin
        logic [11:0] held_code;
        real offset;
        int  waited;

        // Draw the oscillator's error at each n
        for (int index = 0; index < 8; index++)
            deviation[index] = 0.02 * ($itor($random(seed) % 1000) / 1000.0);

        // Reset and first wake in normal mode
        $display("control_tb: reset and normal wake");
        n = 3'd7;
        q = 3'd5;
        test = 1'b0;
        repeat (3) @(posedge clk);
        #1.0;
        check_sleep("reset");
        rst_n = 1'b1;
        sleep();
        wake(30.0);
        await_release(1'b0);
        repeat (600) begin
            @(posedge clk);
            #1.0;
            check(!hold && !test_mode && !cmp_en && code == 12'd0 && !done,
                  "normal mode left its state");
        end

        // Reset while running
        $display("control_tb: reset while awake");
        rst_n = 1'b0;
        #0.01;
        check(hold && !test_mode && !cmp_en && code == 12'd0 && !done && !pwr_en,
              "reset did not clear the block and power it down");
        @(posedge clk);
        #20.0;
        rst_n = 1'b1;
        sleep();

        // Self-test at every n
        $display("control_tb: self-test at n = 1 to 8");
        for (int code_n = 0; code_n < 8; code_n++) begin
            n = code_n[2:0];
            test = 1'b1;
            wake(17.0 + 11.0 * code_n);
            await_release(1'b1);
            await_code($sformatf("n = %0d", code_n + 1));
            $display("control_tb: n = %0d code %0d, model %0.2f", code_n + 1, code,
                     COUNTED_PERIODS * oscillator_period(n) / CLK_PERIOD);
            test = 1'b0;
            sleep();
        end

        // en rising at every phase of the clock
        $display("control_tb: en rising at %0d phases of the clock", PHASE_POINTS);
        n = 3'd7;
        for (int point = 1; point <= PHASE_POINTS; point++) begin
            test = 1'b1;
            wake(point * PHASE_STEP);
            await_release(1'b1);
            if (point % PHASE_FULL_RUN == 0)
                await_code($sformatf("en at %0.2f ns after an edge", point * PHASE_STEP));
            test = 1'b0;
            sleep();
        end

        // en falling at every cycle of a self-test
        $display("control_tb: en falling at every cycle of a self-test");
        n = 3'd7;
        for (int cycles = 0; cycles < 560; cycles++) begin
            test = 1'b1;
            wake(5.0);
            repeat (cycles) @(posedge clk);
            #(0.05 + (cycles * 37) % 125);
            test = 1'b0;
            sleep();

            // Check that nothing is left set at the next wake
            wake(60.0);
            await_release(1'b0);
            repeat (5) begin
                @(posedge clk);
                #1.0;
                check(!test_mode && code == 12'd0 && !done,
                      $sformatf("state left set by en falling after %0d cycles", cycles));
            end
            sleep();
        end

        // en falling in normal mode
        $display("control_tb: en falling at every cycle of a normal wake");
        for (int cycles = 0; cycles < 20; cycles++) begin
            wake(90.0);
            repeat (cycles) @(posedge clk);
            #(0.05 + (cycles * 53) % 125);
            sleep();
        end

        // TEST held, dropped and raised
        $display("control_tb: test request held, dropped and raised");
        n = 3'd7;
        test = 1'b1;
        wake(40.0);
        await_release(1'b1);
        await_code("test held");
        sleep();

        test = 1'b1;
        wake(40.0);
        repeat (5) @(posedge clk);
        #3.0;
        test = 1'b0;
        #0.01;
        check(test_mode == 1'b1, "test_mode follows test after capture");
        await_code("test dropped after capture");
        sleep();

        test = 1'b0;
        wake(40.0);
        repeat (5) @(posedge clk);
        #3.0;
        test = 1'b1;
        #0.01;
        check(test_mode == 1'b0, "test raised after capture reached test_mode");
        repeat (700) begin
            @(posedge clk);
            #1.0;
            check(!test_mode && !cmp_en && !done && code == 12'd0 && q_bits == q,
                  "test raised after capture started a self-test");
        end
        test = 1'b0;
        sleep();

        test = 1'b0;
        wake(40.0);
        #20.0;
        test = 1'b1;
        #0.01;
        check(test_mode == 1'b1 && q_bits == 3'd0, "test raised before capture did not pass through");
        await_release(1'b1);
        await_code("test raised before capture");
        sleep();

        test = 1'b1;
        wake(40.0);
        @(posedge clk);
        #20.0;
        test = 1'b0;
        #0.01;
        check(test_mode == 1'b0 && q_bits == q, "test dropped before capture did not pass through");
        await_release(1'b0);
        repeat (700) begin
            @(posedge clk);
            #1.0;
            check(!test_mode && !done, "test dropped before capture started a self-test");
        end
        sleep();

        // Codes changed while running
        $display("control_tb: codes changed while running");
        test = 1'b0;
        wake(40.0);
        await_release(1'b0);
        repeat (300) begin
            @(posedge clk);
            #($itor($unsigned($random(seed)) % 1200) / 10.0 + 1.0);
            n = $random(seed);
            q = $random(seed);
            #0.01;
            check(n_bits == n && q_bits == q, "codes do not pass through in normal mode");
        end
        sleep();

        test = 1'b1;
        wake(40.0);
        await_release(1'b1);
        repeat (300) begin
            @(posedge clk);
            #($itor($unsigned($random(seed)) % 1200) / 10.0 + 1.0);
            n = $random(seed);
            q = $random(seed);
            #0.01;
            check(n_bits == n && q_bits == 3'd0, "codes wrong in self-test");
        end
        test = 1'b0;
        sleep();

        // Oscillator that never starts
        $display("control_tb: oscillator that never starts");
        n = 3'd7;
        osc_allowed = 1'b0;
        test = 1'b1;
        wake(40.0);
        await_release(1'b1);
        while (!done && edges_since_en < HOLD_EDGES + CODE_MAX + 100) begin
            @(posedge clk);
            #1.0;
        end
        waited = edges_since_en;
        check(done == 1'b1 && code == CODE_MAX,
              $sformatf("no oscillation ends with done %b and code %0d", done, code));
        check(waited == HOLD_EDGES + CODE_MAX,
              $sformatf("overflow reached %0d edges after en, not %0d", waited, HOLD_EDGES + CODE_MAX));
        held_code = code;
        repeat (20) @(posedge clk);
        #1.0;
        check(code == held_code && done, "overflow code moved");
        osc_allowed = 1'b1;
        test = 1'b0;
        sleep();

        $display("control_tb: summary checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
