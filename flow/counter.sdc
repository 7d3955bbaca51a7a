current_design almo_counter

# clocks
# DIVOUT is the tank over 16, at most about 190 MHz (3.0 GHz at ff, -40 C, 1.62 V,
# band 0 with VCTRL at the supply), so 4.0 ns leaves margin
create_clock -name DIVOUT -period 4.0 [get_ports DIVOUT]
create_clock -name REFCLK -period 40.0 [get_ports REFCLK]

# the gray count crosses to REFCLK through two flops, and nothing else passes between
# the domains but the asynchronous resets
set_clock_groups -asynchronous -group DIVOUT -group REFCLK

# tester ports
# the tester drives and samples on REFCLK with its own skew, so a fifth of the period is
# given to it on each side and the rest to the block
set tester_share 8.0
set_input_delay $tester_share -clock REFCLK [get_ports {WINDOW[*] START TEST_EN RST_N}]
set_output_delay $tester_share -clock REFCLK [get_ports {COUNT[*] DONE}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
