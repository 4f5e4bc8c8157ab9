source /opt/signoff/sdc.tcl

# clocks
create_clock -name REF -period 20.0 [get_ports ref_clk]
create_clock -name TAP -period 4.6 [get_ports tap]
create_clock -name FB -period 4.6 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# TAP and FB reach REF only as Gray codes through two flip-flops (FB on the
# falling edge of REF). The bits must land within one source period of each
# other, or a sample could mix two codes, so the crossing keeps a bound of
# 4.0 ns of data delay and loses only its hold check
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks TAP] -to [get_clocks REF]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks FB] -to [get_clocks REF]
set_false_path -hold -from [get_clocks {TAP FB}] -to [get_clocks REF]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# register port, against a host register on REF
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set register_outputs [get_ports {reg_rdata[*]}]
set outside [at_mean_arrival REF]
set_input_delay {*}$outside -max 6.0 $register_inputs
set_input_delay {*}$outside -min 0.5 $register_inputs
set_output_delay {*}$outside -max 6.0 $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# analog controls and status, held to half a REF period
set controls [get_ports {en pden hold preset[*] fup fdn cmpck band[*] div[*] trim[*]
  lock loss_of_lock band_fail trim_fail vint_warn mon_flag}]
set_output_delay {*}$outside -max 10.0 $controls
set_output_delay {*}$outside -min 0.0 $controls

# rst_n, wlo and whi are asynchronous and enter through two flip-flops of each
# domain, so they keep half a REF period as a bound and have no hold check
set asynchronous [get_ports {rst_n wlo whi}]
set_input_delay -clock REF 0.0 $asynchronous
set_max_delay 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous

# 5% on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
