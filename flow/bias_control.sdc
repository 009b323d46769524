# ----------------------------------------------------------------------------
# bias_control.sdc  direction clocks and loop interfaces
# ----------------------------------------------------------------------------
current_design bias_control

# ORFS takes the synthesis clock period from clk_period.
set clk_period  1000
set io_fraction 0.2
set output_load 0.005

# Direction clocks
# Both comparator outputs form direction, and either one can reverse it, so
# above_ceiling is a clock of its own and not an input timed against
# monitor_up. A comparator decides in no less than 3.5 us, so direction
# cannot cycle faster than about 7 us, and 1 us leaves a wide margin.
create_clock -name monitor -period $clk_period [get_ports monitor_up]
create_clock -name ceiling -period $clk_period [get_ports above_ceiling]

# Enable, start-up done and floor
# These are asynchronous to direction. The input delay times the recovery and
# removal of the flags' clear against the direction edges.
set_input_delay [expr {$clk_period * $io_fraction}] -clock monitor \
    [get_ports {en done at_floor}]

# Level shifters and charge pump
set_output_delay [expr {$clk_period * $io_fraction}] -clock monitor \
    [get_ports {pump_up pump_down fast ready}]
set_load $output_load [get_ports {pump_up pump_down fast ready}]

# Self-ending flag pulses
# Each flag's Q gates its own clock (_16_ for fell, _15_ for rose), which is
# a timing loop through the flip-flop. The enable arcs are cut here so that
# the loop never breaks on the clock arc. No clock-gating check is wanted on
# these gates, because the pulse ends only after Q has switched and D is tied
# high, so the shortened pulse cannot lose the captured state.
set_disable_timing [get_pins {_16_/A _15_/A}]
