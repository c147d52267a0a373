// Range controller of the front end: picks the range from the detector's flags, or passes the rng pin through.
`timescale 1ns / 1ps

module malor_range_ctrl #(
    parameter int DEBOUNCE_CYCLES = 16,
    parameter int HOLDOFF_CYCLES = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic auto,     // high: automatic range
    input  logic rng_pin,  // manual range, high for the low range
    input  logic up,       // mean photocurrent above I_up
    input  logic down,     // mean photocurrent below I_down
    output logic range     // high: low range
);

    localparam int HOLDOFF_WIDTH = $clog2(HOLDOFF_CYCLES + 1);
    localparam int DEBOUNCE_WIDTH = $clog2(DEBOUNCE_CYCLES + 1);

    // RESET SYNCHRONISER
    // Asserts at once and releases on the second rising clock edge after rst_n rises.
    logic reset_meta_n, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n <= reset_meta_n;
        end
    end

    // INPUT SYNCHRONISERS
    logic [3:0] meta, synced;  // {auto, rng_pin, up, down}

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            meta <= '0;
            synced <= '0;
        end else begin
            meta <= {auto, rng_pin, up, down};
            synced <= meta;
        end
    end

    logic auto_synced, pin_synced, up_synced, down_synced;
    assign {auto_synced, pin_synced, up_synced, down_synced} = synced;

    // AUTOMATIC RANGE
    // In manual mode the automatic state follows the pin and the hold-off stays at its start, so when auto rises
    // the range does not move and the flags are ignored for a full hold-off while the offset loop settles.
    logic low_range;
    logic [HOLDOFF_WIDTH-1:0] holdoff;
    logic [DEBOUNCE_WIDTH-1:0] debounce;
    logic holding, acting_flag, switch_range;

    assign holding = holdoff != HOLDOFF_WIDTH'(HOLDOFF_CYCLES);
    assign acting_flag = low_range ? down_synced : up_synced;

    // The flag must be seen on DEBOUNCE_CYCLES + 1 edges in a row, so a pulse shorter than DEBOUNCE_CYCLES
    // periods never switches, whatever its phase against the clock.
    assign switch_range = !holding && acting_flag && debounce == DEBOUNCE_WIDTH'(DEBOUNCE_CYCLES);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            low_range <= 1'b0;
            holdoff <= '0;
            debounce <= '0;
        end else if (!auto_synced) begin
            low_range <= pin_synced;
            holdoff <= '0;
            debounce <= '0;
        end else if (switch_range) begin
            low_range <= !low_range;
            holdoff <= '0;
            debounce <= '0;
        end else begin
            if (holding)
                holdoff <= holdoff + 1'b1;
            if (holding || !acting_flag)
                debounce <= '0;
            else
                debounce <= debounce + 1'b1;
        end
    end

    // OUTPUT
    // Reset holds the high range in both modes.
    assign range = reset_n && (auto ? low_range : rng_pin);

endmodule
