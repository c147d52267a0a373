// Self-checking testbench of the range controller around a behavioural detector and offset loop.
`timescale 1ns / 1ps

module malor_range_ctrl_tb;

    localparam real PERIOD = 100.0;      // 10 MHz clock
    localparam real SETTLE = 19000.0;    // offset loop's recovery after a range change
    localparam real I_UP = 45.0;         // uA
    localparam real I_DOWN = 20.0;       // uA
    localparam real STEP = 10.0;         // detector model's time step
    localparam int DEBOUNCE = 16;
    localparam int HOLDOFF = 256;

    // Latest switch after the acting flag rises: two synchroniser stages, one period of phase and the model's step
    localparam real DEBOUNCE_LATEST = (DEBOUNCE + 3) * PERIOD + 2 * STEP;

    logic clk = 1'b0;
    logic rst_n, auto, rng_pin;
    logic up, down;
    wire range;

    malor_range_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // DETECTOR AND OFFSET LOOP MODEL
    // The flags compare the mean photocurrent with the two thresholds. For SETTLE after every range change the
    // offset loop is still moving, and the flags are wrong: either both held high, the worst case for a switch
    // back, or toggling at random.
    real photo_ua = 10.0;
    realtime settle_end = 0.0;
    logic up_glitch = 1'b0, down_glitch = 1'b0;
    bit settle_random = 1'b0;
    integer seed = 1;

    always @(range) settle_end = $realtime + SETTLE;

    initial begin
        up = 1'b0;
        down = 1'b0;
        #1.7;
        forever begin
            if ($realtime < settle_end) begin
                if (!settle_random) begin
                    up = 1'b1;
                    down = 1'b1;
                end else begin
                    if ($random(seed) % 40 == 0)
                        up = !up;
                    if ($random(seed) % 40 == 0)
                        down = !down;
                end
            end else begin
                up = (photo_ua > I_UP) ^ up_glitch;
                down = (photo_ua < I_DOWN) ^ down_glitch;
            end
            #(STEP);
        end
    end

    // CHECKS AND COUNTS
    int checks = 0, failures = 0, unknowns = 0, changes = 0;
    bit counting = 1'b0;
    realtime last_change = 0.0;

    always @(range) begin
        if (counting) begin
            changes++;
            last_change = $realtime;
        end
    end

    always @(posedge clk) begin
        if (counting && $isunknown(range)) begin
            unknowns++;
            $display("unknown range at %.1f ns", $realtime);
        end
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if ($isunknown(range))
            unknowns++;
        if (!condition) begin
            failures++;
            $display("FAIL at %.1f ns: %s (range %b, %0d changes)", $realtime, what, range, changes);
        end
    endtask

    // Waits until range reads level or the time runs out, then checks when it changed against start
    task automatic expect_switch(input logic level, input realtime start, input real earliest, input real latest,
                                 input string what);
        int earlier_changes;
        earlier_changes = changes;
        while (range !== level && $realtime < start + latest + PERIOD)
            #(STEP);
        check(range === level && changes == earlier_changes + 1, {what, ": one change"});
        check(last_change - start >= earliest && last_change - start <= latest, {what, ": time of the change"});
    endtask

    // Waits and checks that range holds level with no change at all
    task automatic expect_hold(input logic level, input real duration, input string what);
        int earlier_changes;
        earlier_changes = changes;
        #(duration);
        check(range === level && changes == earlier_changes, what);
    endtask

    task automatic pulse(input bit on_up, input real width);
        if (on_up)
            up_glitch = 1'b1;
        else
            down_glitch = 1'b1;
        #(width);
        up_glitch = 1'b0;
        down_glitch = 1'b0;
    endtask

    realtime start;

    // Glitches, in periods
    localparam int GLITCHES = 5;

    function automatic real glitch_periods(input int index);
        case (index)
            0: return 1.0;
            1: return 3.0;
            2: return 8.0;
            3: return 15.0;
            default: return 15.9;
        endcase
    endfunction
    real level_at_change[$];

    always @(range) if (counting) level_at_change.push_back(photo_ua);

    initial begin
        auto = 1'b1;
        rng_pin = 1'b0;
        rst_n = 1'b1;
        #3 rst_n = 1'b0;
        #(10 * PERIOD) rst_n = 1'b1;
        #(2 * PERIOD) counting = 1'b1;

        // DARK START
        check(range === 1'b0, "reset leaves the high range");
        expect_hold(1'b0, 40000.0, "high range at 10 uA through the hold-off after reset");

        // SWITCH AFTER THE DEBOUNCE
        #33;
        photo_ua = 60.0;
        start = $realtime;
        expect_switch(1'b1, start, DEBOUNCE * PERIOD, DEBOUNCE_LATEST, "60 uA in the high range");
        expect_hold(1'b1, 60000.0, "low range through the loop's settling at 60 uA");

        // NO SWITCH ON A SHORTER GLITCH
        for (int index = 0; index < GLITCHES; index++) begin
            pulse(1'b0, glitch_periods(index) * PERIOD);
            expect_hold(1'b1, 3000.0 + 17.0 * index, $sformatf("low range after a %.1f-period glitch on down",
                                                                glitch_periods(index)));
        end
        pulse(1'b1, 40 * PERIOD);
        expect_hold(1'b1, 3000.0, "low range ignores up");

        // SWITCH BACK
        photo_ua = 10.0;
        start = $realtime;
        expect_switch(1'b0, start, DEBOUNCE * PERIOD, DEBOUNCE_LATEST, "10 uA in the low range");
        expect_hold(1'b0, 60000.0, "high range through the loop's settling at 10 uA");

        for (int index = 0; index < GLITCHES; index++) begin
            pulse(1'b1, glitch_periods(index) * PERIOD);
            expect_hold(1'b0, 3000.0 + 23.0 * index, $sformatf("high range after a %.1f-period glitch on up",
                                                                glitch_periods(index)));
        end
        pulse(1'b0, 40 * PERIOD);
        expect_hold(1'b0, 3000.0, "high range ignores down");

        // A 17-period pulse holds the flag over 16 whole periods at any phase
        start = $realtime;
        pulse(1'b1, 17 * PERIOD);
        expect_switch(1'b1, start, DEBOUNCE * PERIOD, DEBOUNCE_LATEST, "17-period pulse on up");

        // HOLD-OFF
        // The photocurrent is back below I_down at once, so down calls for the high range through the whole
        // hold-off: first from the settling model, then from the detector.
        photo_ua = 10.0;
        start = last_change;
        expect_switch(1'b0, start, (HOLDOFF + DEBOUNCE) * PERIOD, (HOLDOFF + DEBOUNCE + 2) * PERIOD,
                      "switch back after the hold-off");

        settle_random = 1'b1;
        photo_ua = 60.0;
        start = last_change;
        expect_switch(1'b1, start, (HOLDOFF + DEBOUNCE) * PERIOD, (HOLDOFF + DEBOUNCE + 2) * PERIOD,
                      "switch after the hold-off with random flags while settling");
        expect_hold(1'b1, 60000.0, "low range at 60 uA after random flags while settling");
        settle_random = 1'b0;

        // HYSTERESIS
        photo_ua = 30.0;
        expect_hold(1'b1, 40000.0, "low range at 30 uA");
        photo_ua = 10.0;
        start = $realtime;
        expect_switch(1'b0, start, DEBOUNCE * PERIOD, DEBOUNCE_LATEST, "10 uA in the low range");
        #40000;
        photo_ua = 30.0;
        expect_hold(1'b0, 40000.0, "high range at 30 uA");

        // SLOW RAMP
        // 0.1 uA/us up through I_up, down through I_down and up again: one change at each crossing, within the
        // debounce and synchroniser's delay of the threshold
        begin
            int earlier_changes;
            earlier_changes = changes;
            level_at_change.delete();
            while (photo_ua < 60.0) begin
                photo_ua += 0.001;
                #10;
            end
            while (photo_ua > 5.0) begin
                photo_ua -= 0.001;
                #10;
            end
            while (photo_ua < 60.0) begin
                photo_ua += 0.001;
                #10;
            end
            check(changes == earlier_changes + 3, $sformatf("three changes on the ramp, %0d seen", changes - earlier_changes));
            check(level_at_change.size() == 3, "photocurrent recorded at each change");
            if (level_at_change.size() == 3) begin
                check(level_at_change[0] > I_UP && level_at_change[0] < I_UP + 0.25, "first change at I_up");
                check(level_at_change[1] < I_DOWN && level_at_change[1] > I_DOWN - 0.25, "second change at I_down");
                check(level_at_change[2] > I_UP && level_at_change[2] < I_UP + 0.25, "third change at I_up");
            end
        end
        expect_hold(1'b1, 30000.0, "low range after the ramp");

        // MANUAL MODE
        // range follows rng_pin within the time step, and light does nothing
        auto = 1'b0;
        #0.1;
        check(range === rng_pin, "manual range follows the pin at once");
        for (int index = 0; index < 24; index++) begin
            #(137.3 + 71.1 * (index % 5));
            rng_pin = !rng_pin;
            photo_ua = (index % 3 == 0) ? 100.0 : 2.0;
            #0.1;
            check(range === rng_pin, $sformatf("manual range follows the pin, toggle %0d", index));
        end
        rng_pin = 1'b0;
        photo_ua = 100.0;
        expect_hold(1'b0, 40000.0, "manual high range in strong light");
        rng_pin = 1'b1;
        photo_ua = 2.0;
        #0.1;
        check(range === 1'b1, "manual low range");
        expect_hold(1'b1, 40000.0, "manual low range in the dark");

        // MODE CHANGE WHILE LIT
        // The automatic state takes the pin's range and starts a hold-off, so the range never jumps
        photo_ua = 100.0;
        #(40000 + 21.3);
        auto = 1'b1;
        #0.1;
        check(range === 1'b1, "auto rises with the pin and light agreeing");
        expect_hold(1'b1, 60000.0, "low range kept after auto rises at 100 uA");

        auto = 1'b0;
        #0.1;
        check(range === 1'b1, "auto falls with the pin high");
        rng_pin = 1'b0;
        #0.1;
        check(range === 1'b0, "manual high range again");
        #(60000 + 47.9);
        auto = 1'b1;
        start = $realtime;
        #0.1;
        check(range === 1'b0, "auto rises with the pin at the high range in strong light");
        expect_switch(1'b1, start, (HOLDOFF + DEBOUNCE) * PERIOD, (HOLDOFF + DEBOUNCE + 3) * PERIOD,
                      "low range after the hold-off that follows auto");

        // Back to manual in the low range: the pin takes over at once
        #60000;
        auto = 1'b0;
        #0.1;
        check(range === 1'b0, "auto falls with the pin low");

        counting = 1'b0;
        $display("logic_checks = %0d", checks);
        $display("logic_failures = %0d", failures);
        $display("logic_unknowns = %0d", unknowns);
        $display("end of range controller testbench");
        $finish;
    end

endmodule
