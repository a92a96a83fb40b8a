# ik_tagcmp: one clock; the tag rails arrive from an upstream domino stage
# after clk rises (evaluate), the miss outputs are sampled before clk falls.
current_design ik_tagcmp
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_input_transition 0.1 [all_inputs]
set_input_delay 0.2 -clock clk [get_ports {t[*] tn[*]}]
set_output_delay 0.2 -clock clk [get_ports {miss* tie_hi}]
set_load 0.01 [all_outputs]
