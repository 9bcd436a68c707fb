# pleta_sar_logic timing
current_design pleta_sar_logic

set clk_period 833.333
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# 5 % on-chip variation at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [get_ports {SMPB SMPT DP* DN* TESTEN CLKC TRIM*}]
set_load 0.010 [get_ports {DOUT* DONE CMP}]

# Comparator decision
# Q changes only after CLKC rises at the falling CLK edge, within the
# specification's 100 ns decision time, and is read at the next rising edge.
set_input_delay -clock CLK -clock_fall -max 100 [get_ports Q]
set_input_delay -clock CLK -clock_fall -min 0 [get_ports Q]

# Asynchronous inputs
# TEST and CAL go through two-flop synchronisers. RST_N is released by the
# host well away from a CLK edge, so its recovery is not timed here.
set_false_path -from [get_ports {TEST CAL RST_N}]

# Outputs
# Each control must settle within a quarter cycle of the edge that launches it
# (SMPT also falls at the falling edge), which leaves the rest of the half
# cycle to the DAC and the top plates.
set control_outputs [get_ports {SMPB SMPT DP* DN* TESTEN DOUT* DONE CMP TRIM*}]
set_output_delay -clock CLK -max [expr {$clk_period / 4}] $control_outputs
set_output_delay -clock CLK -min 0 $control_outputs

# CLKC gating check
# OpenSTA infers a clock-gating check only where the gated clock reaches a
# register of this netlist, and CLKC leaves for the comparator. The check is
# therefore written as a data check on the gate: compare_enable must settle
# before CLK falls (setup) and may change only after CLK has risen (hold).
# A data check counts cycles from its related pin, so the multicycle settings
# put the setup at the next falling edge and the hold at the launching edge.
set gate_enable [get_pins -of_objects [get_nets compare_enable] -filter "direction==input"]
if {[llength $gate_enable] != 1} {
  error "compare_enable must drive exactly one gate, found [llength $gate_enable]"
}
set gate_clock {}
foreach pin [get_pins -of_objects [get_cells -of_objects $gate_enable] -filter "direction==input"] {
  if {$pin != $gate_enable} {
    lappend gate_clock $pin
  }
}
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0
set_data_check -fall_from $gate_clock -to $gate_enable -hold 0
set_multicycle_path -setup 1 -to $gate_enable
set_multicycle_path -hold -1 -to $gate_enable
