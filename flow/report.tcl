# NUNOK logic: sign-off STA of the routed design at one Liberty corner (flow/run.sh runs it once for
# the slow and once for the fast Liberty). In openroad -exit, with:
#   FLOW_ODB   the flow's 6_final.odb (routed, filled)
#   FLOW_SPEF  the flow's 6_final.spef: OpenRCX on the routed layout with the platform's
#              rcx_patterns.rules (the flow's own extraction for ihp-sg13g2), R and C of every net
#   FLOW_SDC   flow/constraint.sdc, the constraints the flow was built with
#   FLOW_LIB   the corner's sg13g2_stdcell Liberty
# Prints 'sta: NAME = NUMBER' lines for run.sh: setup_ns and hold_ns (worst slack over every check:
# setup, recovery, max delay and outputs; hold, removal), electrical_violations (slew, capacitance,
# fanout), std_cells and the die size. Any error, an unannotated net, an unconstrained endpoint or a
# slack that is not finite is an error (exit 1).

proc fail {message} {
  puts "sta: error: $message"
  exit 1
}

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIB} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    fail "$name is unset or unreadable"
  }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
# constraints first (clocks, drivers, loads), then the parasitics, so every load is the extracted one
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
# 5 % on-chip variation, early and late, on cells and nets (the SDC sets the same)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every driver of a load carries its extracted parasitics. The clock tree's dummy loads (clkload*,
# cells that balance the tree and drive nothing) are the only drivers allowed without them.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers\.} \
        $annotation -> unannotated listed partial]} {
  fail "unparsed report_parasitic_annotation"
}
if {$partial != 0} {
  fail "$partial nets partly without parasitics"
}
set listed [split [string trim $listed] "\n"]
if {[llength $listed] != $unannotated} {
  fail "report_parasitic_annotation lists [llength $listed] drivers, counts $unannotated"
}
foreach name $listed {
  set pin [get_pins -quiet [string trim $name]]
  if {[llength $pin] != 1} {
    fail "unannotated driver $name is no pin"
  }
  foreach net [get_nets -quiet -of_objects $pin] {
    set loads [get_pins -quiet -of_objects $net -filter "direction==input"]
    set ports [get_ports -quiet -of_objects $net]
    if {[llength $loads] + [llength $ports] > 0} {
      fail "net [get_full_name $net] of $name drives a load without parasitics"
    }
  }
}

# check_setup: no unclocked register, loop or clock fault. Its other warnings are the SDC's own
# choices and are checked, not skipped: the ports without an input or output delay are exactly the
# straps (false paths), CMP and CMPO (bounded by set_max_delay), and each endpoint it calls
# unconstrained has a finite setup slack from such a bound (the CMP synchroniser's D).
sta::with_output_to_variable setup_check { check_setup -verbose }
puts $setup_check
set expected_ports [dict create \
  "input ports missing set_input_delay" {ADDR[0] ADDR[1] ADDR[2] ADDR[3] ADDR[4] ADDR[5] ADDR[6] ADDR[7] CMP TEST} \
  "output port missing set_output_delay" {CMPO} \
  "output ports missing set_output_delay" {CMPO}]
set warning ""
foreach line [split $setup_check "\n"] {
  if {[string trim $line] eq ""} continue
  if {[regexp {^Warning: There (?:is|are) (\d+) (.*)\.$} $line -> count warning]} {
    dict set found $warning [list]
    continue
  }
  if {$warning eq "" || ![regexp {^  (\S+)$} $line -> item]} {
    fail "unparsed check_setup line: $line"
  }
  dict lappend found $warning $item
}
if {[info exists found]} {
  dict for {warning items} $found {
    if {[dict exists $expected_ports $warning]} {
      if {[lsort $items] ne [lsort [dict get $expected_ports $warning]]} {
        fail "check_setup: $warning: $items"
      }
    } elseif {$warning in {"unconstrained endpoint" "unconstrained endpoints"}} {
      foreach item $items {
        set slack [get_property [get_pins $item] slack_max]
        if {![string is double -strict $slack]} {
          fail "check_setup: endpoint $item has no bound (slack $slack)"
        }
      }
    } else {
      fail "check_setup: $warning: $items"
    }
  }
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -violators -max_slew -max_capacitance -max_fanout

foreach {kind side} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    fail "no finite $kind slack ($slack): no constrained path"
  }
  puts [format "sta: %s_ns = %.3f" $kind $slack]
}

# Liberty's and the SDC's slew, capacitance and fanout limits (fanout 8 on IHP, clocks too)
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] +
                      [sta::max_fanout_violation_count]}]
puts "sta: electrical_violations = $electrical"

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  # logic and clock-tree cells; fill (SPACER) and tap cells are physical only
  if {[$master getType] eq "CORE"} { incr cells }
}
set die [$block getDieArea]
puts "sta: std_cells = $cells"
puts [format "sta: die_w_um = %.2f" [ord::dbu_to_microns [$die dx]]]
puts [format "sta: die_h_um = %.2f" [ord::dbu_to_microns [$die dy]]]
