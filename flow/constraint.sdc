# ============================================================================
# constraint.sdc  --  CFG_SCK timing of ilot_cfg
# ============================================================================
current_design ilot_cfg

set period 20.0
create_clock -name cfg_sck -period $period [get_ports CFG_SCK]

# The host changes SDI and LE on the falling edge of CFG_SCK, up to 2 ns late.
set_input_delay -max [expr {$period / 2 + 2.0}] -clock cfg_sck [get_ports {CFG_SDI CFG_LE}]
set_input_delay -min [expr {$period / 2}]       -clock cfg_sck [get_ports {CFG_SDI CFG_LE}]

# BAL and BAND are static pins of the core, one gate load each
set_output_delay [expr {$period * 0.2}] -clock cfg_sck [all_outputs]
set_load 0.02 [all_outputs]

# RST_N asserts asynchronously and is released through two CFG_SCK stages,
# so only the paths after the second stage are timed.
set_input_delay [expr {$period / 2}] -clock cfg_sck [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
