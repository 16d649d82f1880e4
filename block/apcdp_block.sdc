# apcdp_block is self-timed: no clock reaches it. A virtual clock stands for the
# producer and consumer so that every path from a port, and to one, is timed.
current_design apcdp_block
set period 5.0
create_clock -name vclk -period $period
set_input_delay  [expr 0.2 * $period] -clock vclk [all_inputs]
set_output_delay [expr 0.2 * $period] -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# The handshake loop (c_i -> gs_cd -> pcb_{i-1} -> precharge of stage i-1 -> c_i) is cut
# at the two completion detectors that close it (CD2 drives pcb1, CD3 drives pcb2): STA
# times evaluation, and completion through CD1 and the output NORs; the precharge cycle is
# checked by the pipeline bench (robustness condition, PS0 relation), not by STA.
# OpenSTA still lists the loops (its loop finder ignores disabled arcs), but with this cut
# it breaks none of the evaluation arcs and leaves no endpoint unconstrained.
set_disable_timing [get_cells {CD2 CD3}]
