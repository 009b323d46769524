// ----------------------------------------------------------------------------
// bias_control.sv  direction, gear and ready for the well bias loop
// ----------------------------------------------------------------------------
// The loop has no clock. The reversal flags are clocked by the direction
// itself, one on each edge, and held clear until EN and start-up done.
// Each flag's clock is held still once the flag is set, so the flip-flops
// stop switching while the loop holds.

module bias_control (
    input  logic en,
    input  logic done,
    input  logic monitor_up,
    input  logic above_ceiling,
    input  logic at_floor,
    output logic pump_up,
    output logic pump_down,
    output logic fast,
    output logic ready
);

    logic run;
    logic direction;
    logic fell;
    logic rose;
    logic fell_clock;
    logic rose_clock;
    logic slow;

    assign run       = en & done;
    assign direction = monitor_up & ~above_ceiling;

    // reversal flags
    assign fell_clock = direction | fell;
    assign rose_clock = direction & ~rose;

    always_ff @(negedge fell_clock or negedge run) begin
        if (!run) fell <= 1'b0;
        else      fell <= 1'b1;
    end

    always_ff @(posedge rose_clock or negedge run) begin
        if (!run) rose <= 1'b0;
        else      rose <= 1'b1;
    end

    // Two reversals in either order select the slow gear.
    assign slow      = fell & rose;

    // The pump steers each current from these two directly; both low is idle.
    assign pump_up   = run & direction;
    assign pump_down = run & ~direction;
    assign fast      = ~slow;

    // The driver also rests at its floor at release, so the floor only counts
    // while the loop asks to go down.
    assign ready     = run & (slow | (at_floor & ~direction));

endmodule
