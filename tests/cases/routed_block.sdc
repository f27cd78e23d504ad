create_clock -name CLK -period 10.0 -waveform {0 5.0} [get_ports CLK]

# The shadow's clock is CLK through each furl_clkdel_1. Its setup is taken one period later on CLK_DEL's rising
# edge only, and only for paths that CLK launches, so that D's hold to CLK_DEL falls at t_high + hold and the
# holds of paths that CLK_DEL launches keep their own edges.
create_generated_clock -name CLK_DEL -source [get_ports CLK] -invert -divide_by 1 \
    [get_pins {clock_delay_0/CLK_DEL clock_delay_1/CLK_DEL}]
set_multicycle_path -setup 2 -end -from [get_clocks CLK] -rise_to [get_clocks CLK_DEL]

set_input_delay 2.0 -clock CLK [get_ports a]
set_output_delay 2.0 -clock CLK [get_ports {sum stall}]

# the error toggle's own domain, reached only through furl_sync2_1
create_clock -name CLK2 -period 13.0 -waveform {0 6.5} [get_ports CLK2]
set_clock_groups -asynchronous -group {CLK CLK_DEL} -group CLK2
set_output_delay 2.0 -clock CLK2 [get_ports error_toggle_sync]
