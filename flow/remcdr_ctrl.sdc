# ---------------------------------------------------------------------------
# remcdr_ctrl.sdc : clocks and port budgets of the lane control logic
# ---------------------------------------------------------------------------
current_design remcdr_ctrl

# ===========================================================================
# Clocks
# ===========================================================================
# div_clk is VCO/128, and 5 ns covers the top band at fast_cold (195 MHz)
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name rx_clk  -period 4.0 [get_ports rx_clk]
create_clock -name div_clk -period 5.0 [get_ports div_clk]

# Every crossing has a synchroniser or a toggle handshake in the RTL
set_clock_groups -asynchronous \
    -group [get_clocks ref_clk] \
    -group [get_clocks rx_clk] \
    -group [get_clocks div_clk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ===========================================================================
# On-chip variation
# ===========================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ===========================================================================
# Drive and load
# ===========================================================================
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ===========================================================================
# rx domain
# ===========================================================================
# rx_data leaves the deserialiser after rx_clk falls. The deser bench
# (schematic) put its earliest change 34.12 ps after the fall at fast_cold and
# its latest 164.21 ps at slow_hot, in the clean-clone sign-off run of
# commit 5920725.
set rx_data_earliest 0.03412
set rx_data_latest   0.16421

set_input_delay -clock rx_clk -clock_fall -min $rx_data_earliest [get_ports {rx_data[*]}]
set_input_delay -clock rx_clk -clock_fall -max $rx_data_latest   [get_ports {rx_data[*]}]

# word is sampled on the next rise of word_clk, one rx_clk period after it moves
set word_outputs [get_ports {word[*] word_valid word_clk}]
set_output_delay -clock rx_clk -min 0.0 $word_outputs
set_output_delay -clock rx_clk -max 1.0 $word_outputs

# ===========================================================================
# ref domain
# ===========================================================================
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -min 0.2 $register_inputs
set_input_delay -clock ref_clk -max 2.0 $register_inputs

set ref_outputs [get_ports {band[*] boost[*] pd_en acq_up acq_dn locked lol fail reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0.0 $ref_outputs
set_output_delay -clock ref_clk -max 2.0 $ref_outputs

# ===========================================================================
# Asynchronous inputs
# ===========================================================================
# sd enters through a two-flop synchroniser, and rst_n asserts asynchronously
# and is released through one reset synchroniser for each clock
set_false_path -from [get_ports {sd rst_n}]
