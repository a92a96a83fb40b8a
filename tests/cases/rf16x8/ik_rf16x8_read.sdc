# ik_rf16x8_read: one domino clock, evaluate while clk is high, precharge while
# it is low.  The word lines come from an upstream domino decoder shortly after
# clk rises; the data settle in precharge (launched at the falling edge); q is
# taken before clk falls.  The period is what the block needs at the slowest
# corner with margin (flow/README.md): 5 ns, of which the evaluate half holds the
# clock tree's insertion delay, the word line's arrival from a leaf of the tree, the
# HS AO22 -> OR8 -> BUF path and the 0.1 ns output delay (at 4 ns, with the word
# lines from a leaf, ss_100C_1v60 left 0.03 ns).
current_design ik_rf16x8_read
set clk_period 5.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_input_transition 0.1 [all_inputs]
# The word lines and the data come from cells clocked by the same tree (an upstream
# domino decoder; the register file's storage): their delays are from the clock at
# a leaf of that tree (-reference_pin), not at the port, which the leaves follow by
# the tree's insertion delay.  A word line, next to an AO22's domino node, must not
# rise before that cell's CLK (the Liberty's hold_rising).
set_input_delay 0.1 -clock clk -reference_pin [get_pins rd0_0/CLK] [get_ports {wl[*]}]
set_input_delay 0.2 -clock clk -clock_fall -reference_pin [get_pins rd0_0/CLK] [get_ports {d[*]}]
set_output_delay 0.1 -clock clk -clock_fall [get_ports {q[*]}]
set_load 0.01 [all_outputs]
