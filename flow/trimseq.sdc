current_design trimseq

# CLKDIV is the tank clock divided by 16, 110 to 155 MHz over corners
create_clock -name clkdiv -period 6.0 [get_ports CLKDIV]
set_clock_uncertainty 0.1 [get_clocks clkdiv]
set_clock_transition 0.15 [get_clocks clkdiv]

# false paths: FTRIM and SSC are sampled through two synchroniser flops, and EN and NOCLK reach only the
# asynchronous clear of the reset synchroniser
set_input_delay 0.0 -clock clkdiv [get_ports {FTRIM[*] SSC[*] EN NOCLK}]
set_false_path -from [get_ports {FTRIM[*] SSC[*] EN NOCLK}]
set_input_transition 0.2 [get_ports {CLKDIV FTRIM[*] SSC[*] EN NOCLK}]

# T drives the fine bank's switch gates (at most 12 fF a pin), and half the period is left to the switch drivers
set_output_delay 3.0 -clock clkdiv [get_ports {T[*] READY}]
set_load 0.012 [get_ports {T[*] READY}]
