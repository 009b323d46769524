// ----------------------------------------------------------------------------
// logic_no_clear.v  bias_control with flags that are never cleared
// ----------------------------------------------------------------------------
// A known-bad stand-in for the gate netlist: the flags start unknown and
// nothing clears them, so the reset test must count unknown outputs.
module bias_control (en, done, monitor_up, above_ceiling, at_floor,
                     pump_up, pump_down, fast, ready);
    input en, done, monitor_up, above_ceiling, at_floor;
    output pump_up, pump_down, fast, ready;
    reg fell, rose;
    wire run = en & done;
    wire direction = monitor_up & ~above_ceiling;
    always @(negedge direction) fell <= 1'b1;
    always @(posedge direction) rose <= 1'b1;
    assign pump_up = run & direction;
    assign pump_down = run & ~direction;
    assign fast = ~(fell & rose);
    assign ready = run & ((fell & rose) | (at_floor & ~direction));
endmodule
