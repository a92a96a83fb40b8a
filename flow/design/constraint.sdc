# ik_tagcmp, one domino clock: evaluate while clk is high (first half of the
# period), precharge while it is low.  The tag rails arrive from an upstream
# domino stage shortly after clk rises; miss must be valid before clk falls.
current_design ik_tagcmp
set clk_period 2.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_input_transition 0.1 [all_inputs]
set_input_delay 0.1 -clock clk [get_ports {t[*] tn[*]}]
set_output_delay 0.1 -clock clk -clock_fall [get_ports {miss*}]
set_load 0.01 [all_outputs]
