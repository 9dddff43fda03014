# pufir_logic timing constraints (ps, fF)
current_design pufir_logic

# clocks
create_clock -name ck2g -period 500 [get_ports ck2g]

# The word clock is the gearbox's register copy of count[1]. It is created on the gate that drives
# the ck_word net, not on the register's own output, because the clock tree builder crashes on a
# clock defined there.
set word_clock_pin [get_pins -of_objects [get_nets ck_word] -filter "direction == output"]
create_generated_clock -name ck_word -source [get_ports ck2g] -divide_by 4 $word_clock_pin

# The gearbox's words load on the ck2g edge where the word clock falls, halfway between two of its
# rising edges, so a path from them into the word clock has two ck2g cycles for setup and two for hold.
set_multicycle_path -setup -start 2 -from [get_clocks ck2g] -to [get_clocks ck_word]
set_multicycle_path -hold -start 3 -from [get_clocks ck2g] -to [get_clocks ck_word]

# Deserialiser nibbles, launched on the falling edge of ck2g. Delays after that edge are the des
# bench's nibble delays on the schematic: 55.2 to 60.4 ps at ss and 30.8 to 33.0 ps at ff.
set nibbles [get_ports {q0[*] r0[*] q1[*] r1[*]}]
set_input_delay -clock ck2g -clock_fall -max 60.4 $nibbles
set_input_delay -clock ck2g -clock_fall -min 30.8 $nibbles

# Register bus from the host's controller, which runs on the word clock that leaves by the ck_word
# port. The clock's own latency to that controller is left out, which makes the hold check pessimistic.
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_wen}]
set_input_delay -clock ck_word -max 800 $bus_inputs
set_input_delay -clock ck_word -min 0 $bus_inputs

# Words, read data and training state to the host on the word clock, with 500 ps for its setup.
set word_outputs [get_ports {rx_data[*] rx_error[*] reg_rdata[*] train_busy train_done train_fail}]
set_output_delay -clock ck_word -max 500 $word_outputs
set_output_delay -clock ck_word -min 0 $word_outputs

# The slice's codes drive DACs and trims that settle over many word cycles before the logic looks
# at the slicers again, so they have no single-cycle path.
set codes [get_ports {dt[*] w0s w1s w2s w3s w4s w0b[*] w1b[*] w2b[*] w3b[*] w4b[*] st[*] ths thb[*] \
    sd0t[*] se0t[*] sd1t[*] se1t[*]}]
set_false_path -to $codes

# rst_n asserts asynchronously and is released through a two-register synchroniser in each domain.
set_false_path -from [get_ports rst_n]

# drivers and loads: the deserialiser and clock receiver drive like a BUFx4, a port sees a short
# wire and a few gates
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# 5% derate on every cell and net, early and late, as the slack is judged
set_timing_derate -early 0.95
set_timing_derate -late 1.05
