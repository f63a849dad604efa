# Constraints of the kr408 block. CK enables the clock-gated last stage; the handshake ports are
# timed against it, with the kit's inverter as the driver and four of our inputs as the load.
create_clock -name CK -period 10.0 [get_ports CK]
set_clock_transition 0.1 [get_clocks CK]
set_input_delay 1.0 -clock CK [get_ports {req_in ack_in}]
set_output_delay 1.0 -clock CK [get_ports {req_out ack_out}]
set_input_transition 0.1 [get_ports {req_in ack_in CK}]
set_load 0.01 [get_ports {req_out ack_out}]
