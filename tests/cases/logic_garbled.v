// ----------------------------------------------------------------------------
// logic_garbled.v  a gate netlist cut off mid-statement
// ----------------------------------------------------------------------------
module bias_control (en, done, monitor_up, above_ceiling, at_floor,
                     pump_up, pump_down, fast, ready);
    input en, done, monitor_up, above_ceiling, at_floor;
    output pump_up, pump_down, fast, ready;
    sg13g2_nand2_1 u1 (
        .A(en),
