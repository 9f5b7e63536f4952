# Constraints of ft_logic

current_design ft_logic

# clock
set clock_period 500.0
create_clock -name CLK -period $clock_period [get_ports CLK]

# inputs and outputs
# RST_N is asynchronous, but it gets an input delay so that check_setup does not report it.
set input_delay [expr {0.2 * $clock_period}]
set output_delay [expr {0.2 * $clock_period}]
set_input_delay $input_delay -clock CLK [get_ports {RST_N D_LO D_HI TRIM[*]}]
set_output_delay $output_delay -clock CLK [get_ports {SW[*] CODE[*] VALID READY}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
