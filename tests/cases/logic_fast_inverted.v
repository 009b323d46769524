// ----------------------------------------------------------------------------
// logic_fast_inverted.v  bias_control with its gear output inverted
// ----------------------------------------------------------------------------
// A known-bad stand-in for the gate netlist: the logic bench must count
// failures on it, and the reset test must still find every output known.
module bias_control (en, done, monitor_up, above_ceiling, at_floor,
                     pump_up, pump_down, fast, ready);
    input en, done, monitor_up, above_ceiling, at_floor;
    output pump_up, pump_down, fast, ready;
    reg fell, rose;
    wire run = en & done;
    wire direction = monitor_up & ~above_ceiling;
    always @(negedge direction or negedge run) fell <= run;
    always @(posedge direction or negedge run) rose <= run;
    assign pump_up = run & direction;
    assign pump_down = run & ~direction;
    assign fast = fell & rose;
    assign ready = run & ((fell & rose) | (at_floor & ~direction));
endmodule
