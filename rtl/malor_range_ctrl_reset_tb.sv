// Reset test of the range controller: no unknown output from the first assertion of rst_n on.
`timescale 1ns / 1ps

module malor_range_ctrl_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int DEBOUNCE = 16;
    localparam int HOLDOFF = 256;

    logic clk = 1'b0;
    bit clock_on = 1'b1;
    logic rst_n, auto, rng_pin, up, down;
    wire range;

    malor_range_ctrl dut (.*);

    always #(PERIOD / 2) if (clock_on) clk = !clk;

    // CHECKS AND COUNTS
    int checks = 0, failures = 0, unknowns = 0;
    bit watching = 1'b0;

    // Every 10 ns from the first assertion on; each register on its own, since $isunknown of a concatenation
    // is not reliable in this simulator
    initial begin
        #0.3;
        forever begin
            if (watching) begin
                if ($isunknown(range)) begin
                    unknowns++;
                    if (unknowns <= 10)
                        $display("unknown range at %.1f ns", $realtime);
                end
            end
            #10;
        end
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %.1f ns: %s (range %b)", $realtime, what, range);
        end
    endtask

    task automatic check_registers(input string what);
        check(!$isunknown(dut.reset_meta_n) && !$isunknown(dut.reset_n), {what, ": reset synchroniser known"});
        check(!$isunknown(dut.meta) && !$isunknown(dut.synced), {what, ": input synchronisers known"});
        check(!$isunknown(dut.low_range), {what, ": range state known"});
        check(!$isunknown(dut.holdoff) && !$isunknown(dut.debounce), {what, ": counters known"});
    endtask

    // Last release of the internal reset, and whether a clock edge made it
    realtime release_time = -1.0, last_clock_edge = -1.0;
    bit release_on_edge = 1'b0;

    always @(posedge clk) last_clock_edge = $realtime;

    always @(posedge dut.reset_n) begin
        release_time = $realtime;
        release_on_edge = release_time == last_clock_edge;
    end

    realtime start;
    int edges;

    initial begin
        // ASSERTION FROM POWER-UP
        // Inputs unknown, clock running: rst_n falls between edges and the output must be known at once
        rst_n = 1'b1;
        #(3 * PERIOD + 17.0);
        rst_n = 1'b0;
        watching = 1'b1;
        #0.5;
        check(range === 1'b0, "high range as soon as rst_n falls");
        #(5 * PERIOD);
        check(range === 1'b0, "high range with unknown inputs in reset");
        check_registers("in reset with unknown inputs");

        // Every input pulling towards the low range must not move it in reset
        auto = 1'b1;
        rng_pin = 1'b1;
        up = 1'b1;
        down = 1'b1;
        #(5 * PERIOD);
        check(range === 1'b0, "high range in reset, automatic mode, every flag high");
        auto = 1'b0;
        #(2 * PERIOD);
        check(range === 1'b0, "high range in reset, manual mode, pin high");
        auto = 1'b1;

        // SYNCHRONOUS RELEASE
        // rst_n rises between edges and the internal reset on the second clock edge after it
        #23.0;
        start = $realtime;
        rst_n = 1'b1;
        #(3 * PERIOD);
        check(release_time >= start + PERIOD && release_time <= start + 2 * PERIOD,
              $sformatf("internal reset released %.1f ns after rst_n", release_time - start));
        check(release_on_edge, "internal reset released on a clock edge");
        check(range === 1'b0, "high range after release with the pin high");
        check_registers("after release");

        // The release starts a hold-off: up is held high, and the switch waits for the hold-off and the debounce
        edges = 0;
        while (range === 1'b0 && edges < HOLDOFF + DEBOUNCE + 10) begin
            @(posedge clk);
            edges++;
        end
        #1;
        check(range === 1'b1, "low range once the hold-off after reset has passed");
        check(edges >= HOLDOFF + DEBOUNCE && edges <= HOLDOFF + DEBOUNCE + 4,
              $sformatf("switch %0d edges after the release", edges));

        // ASSERTION WITH THE CLOCK STOPPED
        // From the low range: the reset acts without a clock edge
        #(20 * PERIOD + 31.0);
        clock_on = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b0;
        #0.5;
        check(range === 1'b0, "high range at once with the clock stopped");
        check_registers("in reset with the clock stopped");
        #(5 * PERIOD);
        rst_n = 1'b1;
        #(5 * PERIOD);
        check(range === 1'b0, "reset held until the clock runs again");
        clock_on = 1'b1;
        #(3 * PERIOD);
        check_registers("after release with the clock restarted");

        // MANUAL MODE OUT OF RESET
        auto = 1'b0;
        rng_pin = 1'b1;
        #(5 * PERIOD);
        check(range === 1'b1, "manual low range after reset");
        rst_n = 1'b0;
        #0.5;
        check(range === 1'b0, "reset overrides the manual pin");
        #(3 * PERIOD + 7.0);
        rst_n = 1'b1;
        #(3 * PERIOD);
        check(range === 1'b1, "manual pin again after release");

        // GLITCH ON rst_n
        // A pulse shorter than a period still resets, and the output stays known through it
        auto = 1'b1;
        #(3 * PERIOD);
        check(range === 1'b1, "automatic mode keeps the pin's low range");
        #(11.0);
        rst_n = 1'b0;
        #3.0;
        rst_n = 1'b1;
        #(3 * PERIOD);
        check(range === 1'b0, "high range after a short reset pulse");
        check_registers("after a short reset pulse");
        #(10 * PERIOD);

        watching = 1'b0;
        $display("reset_checks = %0d", checks);
        $display("reset_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $display("end of reset test");
        $finish;
    end

endmodule
