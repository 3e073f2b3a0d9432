# Pufcyc sequencer constraints
# Port window: doc/interfaces.md, "Sequencer controls and their timing window"
current_design pufcyc_seq

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: a small buffer in front, clkgen's gates and wire behind (10 fF)
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# QH, QL: stable 100 ns or more before the rising edge that registers them
set_input_delay -max [expr {$clk_period - 100.0}] -clock clk [get_ports {qh ql}]
# they move only after the comparators fire at CLK falling
set_input_delay -min 0.0 -clock clk -clock_fall -add_delay [get_ports {qh ql}]

# EN: synchronous to CLK, the registers' asynchronous reset (low); it rises 20-200 ns before a
# CLK rising edge (architecture, conversion timing): recovery and removal of the rising-edge
# registers against that window
set_input_delay -max [expr {$clk_period - 20.0}] -clock clk [get_ports en]
set_input_delay -min [expr {$clk_period - 200.0}] -clock clk [get_ports en]
# The falling-edge registers may leave reset at the falling edge before e0 itself: they take the
# wait's values (SMP = RST = 1, the rest 0) at that edge or the next, so clkgen reads them at e0
# or e1, both in the wait (the benches' EN, 100 ns before e0, gives e1), and a flop caught
# metastable settles long before the rising edge; so no recovery or removal check there
set_false_path -from [get_ports en] -fall_to [get_clocks clk]

# FAST: static mode pin, held while the sequencer runs; clocked, but no path from it is timed
set_input_delay 0.0 -clock clk [get_ports fast]
set_false_path -from [get_ports fast]

# SMP, AMPA, AMPB, RST, CMPEN: change after CLK falling, stable by the next rising edge
set ctl [get_ports {smp amp_a amp_b rst cmp_en}]
set_output_delay -max 0.0 -clock clk $ctl
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay $ctl

# CODE, VALID: change after CLK rising, stable within the clock
set res [get_ports {code[*] valid}]
set_output_delay -max 0.0 -clock clk $res
set_output_delay -min 0.0 -clock clk $res
