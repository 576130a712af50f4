# sar_logic: timing constraints for the stock flow and for the per-corner report of flow/run.sh.
# Times in ns, loads in pF (the kit's Liberty units).
current_design sar_logic

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]    ;# jitter of the host's 4 MHz clock, with room

# 5 % on every delay, early and late: the specification's derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs: the latch's outputs and the host's pins, a small CMOS driver each
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n rng test cmp_p cmp_n}]

# cmp_n: the decision is valid at most 50 ns after cclk rises (the comparator's
# resolve budget) and is latched on the falling edge, 125 ns later. The latch
# resets as cclk falls, at the very edge that latches it: min 0 from clk's fall is
# that hold race, with the gate from clk to cclk (about 0.5 ns) left out as margin.
# cclk is no clock here: nothing inside is clocked by it, and it leaves as an output.
set_input_delay -max 51.0 -clock clk [get_ports {cmp_n cmp_p}]   ;# 50 ns from cclk, plus 1 ns for the gate from clk to cclk
set_input_delay -min 0.0 -clock clk -clock_fall -add_delay [get_ports {cmp_n cmp_p}]

# rst_n is released from the host at a falling edge of clk, and must reach the
# rising-edge registers a recovery time before the next rising edge (125 ns later).
# min 0: released exactly at the edge, the removal check on the falling-edge registers.
set_input_delay -max 20.0 -clock clk -clock_fall [get_ports rst_n]
set_input_delay -min 0.0 -clock clk -clock_fall [get_ports rst_n]

# rng and test: static in use, registered at r(0); given a fifth of the period from the rising edge
set_input_delay -max 50.0 -clock clk [get_ports {rng test}]
set_input_delay -min 0.0 -clock clk [get_ports {rng test}]

# outputs: the array's drivers act on the half cycle after each edge, so every
# control output and the result settle within 25 ns of the edge that launches it:
# 100 ns before the next edge of either sense. min 0: no hold demand on the analog side.
set ctl_outputs [get_ports {tps trk trklo cclk up[*] dn[*] mid[*] d[*] eoc ten trst}]
set_output_delay -max 100.0 -clock clk $ctl_outputs
set_output_delay -max 100.0 -clock clk -clock_fall -add_delay $ctl_outputs
set_output_delay -min 0.0 -clock clk $ctl_outputs
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay $ctl_outputs

# rst_n gates every output so that the hold state holds from the first instant of
# reset, asynchronously. At its release the registers still hold their reset values
# (active is 0 until r(0)), so no output moves: the port-to-output paths are false.
set_false_path -from [get_ports rst_n] -to [all_outputs]

set_load 0.05 [get_ports {tps trk trklo up[*] dn[*] mid[*] d[*] eoc ten trst}]  ;# 20-30 fF of route across the macro plus a driver's gates
set_load 0.03 [get_ports cclk]                     ;# 20 fF of route plus the preamp's and latch's clock inverters
