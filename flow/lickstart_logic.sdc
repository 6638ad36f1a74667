# ---------------------------------------------------------------------------
# lickstart_logic.sdc  timing constraints of the control logic
# ---------------------------------------------------------------------------
# Times in ps and capacitances in fF, the units of the ASAP7 Liberty.

current_design lickstart_logic

# clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
create_clock -name clk_div -period 4000 [get_ports clk_div]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# The divided clock is aligned with the reference only in lock, so the two
# domains meet only through the synchronisers below.
set_clock_groups -name domains -asynchronous -group clk_ref -group clk_div

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# port drive and load
set inputs [get_ports {rst_n early count[*] reg_addr[*] reg_wdata[*] reg_write}]
set codes  [get_ports {coarse[*] fine[*] prop[*] trim[*] sel[*] div4_start[*] div678_start[*] \
                       run_ring run_div clr gate_en}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2 [all_outputs]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
# register port and reset, from a master clocked on clk_ref
set_input_delay  -clock clk_ref -max 1600 [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay  -clock clk_ref -min 100  [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -clock clk_ref -max 1600 [get_ports {reg_rdata[*] locked alarm}]
set_output_delay -clock clk_ref -min 0    [get_ports {reg_rdata[*] locked alarm}]

# detector decision, launched by the reference edge, sampled on its fall
set_input_delay  -clock clk_ref -max 500 [get_ports early]
set_input_delay  -clock clk_ref -min 20  [get_ports early]

# codes to the analog banks, retimed or settled by the next reference edge
set_output_delay -clock clk_ref -max 1000 $codes
set_output_delay -clock clk_ref -min 0    $codes

# cntfe's Johnson word has no clock of ours. Its bits must reach their first
# stage within 250 ps of each other, a ck4 period of a 16 GHz ring, so that a
# sample is the old word or the new one.
set_max_delay 250 -ignore_clock_latency -from [get_ports {count[*]}] -to [get_pins {counter.count_sync.meta*/D}]

# holdover is driven from the clk_div domain and is asynchronous to every
# reader. The bound keeps its route short.
set_max_delay 1000 -from [get_cells {detector.holdover$*}] -to [get_ports holdover]

# ---------------------------------------------------------------------------
# Crossings in lock
# ---------------------------------------------------------------------------
# clk_div_lock is the divided clock in lock, aligned with the reference, and
# times only the synchronisers' first stages. It is created once the tree is
# built, so that the tree builder sees one clock on the port.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_clock -name clk_div_lock -period 4000 -add [get_ports clk_div]
    set_clock_uncertainty -setup 20 [get_clocks clk_div_lock]
    set_clock_uncertainty -hold  10 [get_clocks clk_div_lock]
    set_propagated_clock [all_clocks]

    # clk_div and clk_div_lock are one clock seen two ways
    set_clock_groups -name lock -physically_exclusive -group clk_div -group clk_div_lock

    # The divided domain's own paths are timed by clk_div.
    set_false_path -from [get_clocks clk_div_lock] -to [get_clocks clk_div_lock]

    # The reset is released with the dividers held, so clk_div has no edge
    # near it.
    set_false_path -from [get_ports rst_n] -to [get_clocks clk_div_lock]

    # The toggle moves on the falling reference edge and is sampled by the
    # aligned divided edge, a half-cycle path that clk_div_lock times as such.

    # The arm and holdover are levels through two-flop synchronisers. Their
    # route is bounded to one period and their hold is not checked, because
    # in lock their launch and sampling edges coincide.
    set_max_delay 4000 -ignore_clock_latency -from [get_cells {detector.arm_ref$*}] \
        -to [get_pins {detector.arm_sync.meta*/D}]
    set_false_path -hold -from [get_cells {detector.arm_ref$*}] -to [get_pins {detector.arm_sync.meta*/D}]
    set_max_delay 4000 -ignore_clock_latency -from [get_cells {detector.holdover$*}] \
        -to [get_pins {detector.holdover_sync.meta*/D}]
    set_false_path -hold -from [get_cells {detector.holdover$*}] -to [get_pins {detector.holdover_sync.meta*/D}]
}
