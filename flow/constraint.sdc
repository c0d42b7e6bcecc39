# NUNOK logic (nunok_logic): constraints for the stock OpenROAD flow and for the flow bench's own
# STA (flow/report.tcl). Units of the kit's Liberty: ns and pF. Ports and leaf pins only: the
# layout is read flat.
#
# The block sits inside the chip: CLK from the chip's 8 MHz clock, EN from the host through the
# chip's pad, CMP from the analog comparator, ADDR and TEST straps; WAKE, DATA, STROBE and CMPO
# go to pads through the chip's IO cells, SETTLE to the threshold's MOS switch.

current_design nunok_logic

# ---------------------------------------------------------------- clock
# 8 MHz (125 ns). ORFS reads clk_period for ABC's target.
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports CLK]
# jitter of the chip's oscillator and margin for the neighbours' skew
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---------------------------------------------------------------- drive and load
# Every input is driven by a kit gate of middle strength (the chip's buffers and straps); the
# flow buffers each port, so the strength matters to the first gate only.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# CMP comes from the comparator's own output inverter (NMOS 0.5/0.13 um, PMOS 1/0.5 um): about
# 0.5 ns into one kit input and its wire; 1 ns is taken.
set_input_transition 1.0 [get_ports CMP]
# Each output drives one kit gate input (an IO cell's core-side input or the threshold's switch)
# and some 100 um of wire: 10 fF.
set_load 0.010 [all_outputs]

# 5 % on-chip variation, early and late, on cells and nets (the sign-off STA applies it again)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- inputs
# EN: asynchronous (the host's enable). Its fall clears every register at once through the
# asynchronous clears of the reset synchroniser (rst_meta, rst_n): that assertion needs no timing.
# Its rise is released through rst_meta -> rst_n, two flops on CLK, so a rise inside their
# recovery/removal window costs at most one cycle, never a wrong state (rst_n's D is still 0 when
# rst_meta's clear lifts). The recovery and removal checks at those two flops are still kept, not
# false-pathed: EN is timed as if launched by CLK with up to 20 % of the period before the block
# (max) and none (min), so the checks bound the EN net inside the block and the flow repairs
# them; rst_n's own release to every other register is synchronous and fully timed from rst_n.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports EN]
set_input_delay -clock clk -min 0.0 [get_ports EN]

# CMP: asynchronous (the analog comparator), sampled by the two-stage synchroniser cmp_meta ->
# cmp_s. No input delay: a bound from the pin instead. 2 ns from CMP to the first flop's D keeps
# the wire short (1.6 % of a cycle, and common to both edges of a mark, so no width bias), and
# leaves the synchroniser its full cycle to settle. A hold or removal check on an asynchronous
# input means nothing: only the maximum is kept.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports CMP] -to [all_registers -data_pins]
set_false_path -hold -from [get_ports CMP]

# ADDR[7:0] and TEST: static straps, set on the board or by the host before EN rises and never
# changed while the logic runs, so no path from them is timed.
set_false_path -from [get_ports {ADDR[*] TEST}]

# ---------------------------------------------------------------- outputs
# WAKE, DATA, STROBE, SETTLE: registered outputs, read by the chip's host interface (or, SETTLE,
# by the threshold's switch) on CLK with 20 % of the period as its budget; min 0 checks hold.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {WAKE DATA STROBE SETTLE}]
set_output_delay -clock clk -min 0.0 [get_ports {WAKE DATA STROBE SETTLE}]

# CMPO = CMP && TEST && !SETTLE: a gate path with no register, from the comparator to a test pad
# (the tester watches the comparator's edges through it). No clock: 5 ns from CMP, and from
# SETTLE's register, to CMPO keeps the gates' delay small beside the comparator's 100 ns, and hold
# means nothing on an unclocked test output. TEST's part is false (static strap, above).
set_max_delay 5.0 -ignore_clock_latency -from [get_ports CMP] -to [get_ports CMPO]
set_max_delay 5.0 -ignore_clock_latency -to [get_ports CMPO]
set_false_path -hold -to [get_ports CMPO]
