# Sign-off timing and power of the routed rx_logic at one corner, one corner a session:
# the corner's Liberty, the routed design with its extracted parasitics, the
# project's constraints and the on-chip variation.
foreach lib $::env($::env(RX_LIBS)) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
if {$::env(RX_CORNER) eq "typical"} {
  # power at the 2 GHz the lane runs at
  set clk2g_mhz 2000
}
source $::env(RX_FLOW_DIR)/rx_logic.sdc
source $::env(RX_FLOW_DIR)/ocv.sdc

if {$::env(RX_CORNER) eq "typical"} {
  # PRBS data toggles half the decisions every clk2g cycle
  # First vectorless, for comparison, with the analysis carrying that density
  # through the logic. Densities are given per ps. We avoid -activity, which divides by the least
  # clock period, and that is still zero here for the generated clocks, so the
  # decisions would toggle without bound.
  set_power_activity -input_ports [get_ports {d2g[*] e2g[*]}] -density [expr {0.5 / $clk2g_period}]

  # The word clock comes out of the divider's register loop, where the activity
  # propagation finds no toggling, so its root is given the clock's own rate.
  # Without it every register on clk_word counts as unclocked.
  set_power_activity -pins [word_clock_pin] -density [expr {2.0 / $word_period}] -duty 0.5
  report_clock_properties
  puts "== vectorless"
  report_power -digits 4

  # Activity of a locked lane: every net that the simulation of the routed
  # netlist dumped drives its own density and duty. Its file gives toggles a
  # second, and the analysis takes densities per ps.
  set activity [open $::env(RX_ACTIVITY)/activity.txt]
  set simulated [dict create]
  set window_s 0
  while {[gets $activity line] >= 0} {
    if {[string match "#*" $line]} {
      continue
    }
    if {[llength $line] == 2 && [lindex $line 0] eq "window_s"} {
      set window_s [lindex $line 1]
    } elseif {[llength $line] == 3} {
      dict set simulated [lindex $line 0] [lrange $line 1 2]
    } else {
      error "unreadable activity line: $line"
    }
  }
  close $activity
  set nets 0
  set annotated 0
  set clock_ports {}
  foreach clock [all_clocks] {
    foreach source [get_property $clock sources] {
      lappend clock_ports [get_full_name $source]
    }
  }
  foreach net [get_nets *] {
    set drivers [get_pins -of_objects $net -filter "direction == output"]
    set port [get_ports -quiet [get_full_name $net]]
    set inputs {}
    if {$port ne "" && [get_property $port direction] eq "input" &&
        [get_full_name $port] ni $clock_ports} {
      set inputs $port
    }
    if {$drivers eq "" && $inputs eq ""} {
      continue
    }
    incr nets
    set name [get_full_name $net]
    if {![dict exists $simulated $name]} {
      continue
    }
    incr annotated
    lassign [dict get $simulated $name] density duty
    set density [expr {$density * 1e-12}]
    if {$inputs ne ""} {
      set_power_activity -input_ports $inputs -density $density -duty $duty
    }
    foreach pin $drivers {
      set_power_activity -pins $pin -density $density -duty $duty
    }
  }

  puts "== activity"
  puts "nets from simulation $annotated of $nets over [format %.3f [expr {$window_s * 1e6}]] us"
  set clock_pins [all_registers -clock_pins]
  set idle 0
  foreach pin $clock_pins {
    if {[lindex [get_property $pin activity] 0] == 0} {
      incr idle
    }
  }
  puts "register clock pins [llength $clock_pins] without activity $idle"
  set densities {}
  foreach port [get_ports {d2g[*] e2g[*]}] {
    lappend densities [lindex [get_property $port activity] 0]
  }
  set densities [lsort -real $densities]
  puts "decisions per second [lindex $densities 0] to [lindex $densities end]"

  puts "== power"
  report_power -digits 4
} else {
  write_sdc -no_timestamp $::env(REPORTS_DIR)/timing_$::env(RX_CORNER).sdc
  puts "== units"
  report_units
  puts "== checks"
  check_setup -verbose -no_clock -generated_clocks -loops
  puts "== setup"
  report_worst_slack -max -digits 3
  puts "== hold"
  report_worst_slack -min -digits 3
  puts "== paths"
  report_checks -path_delay max -format full_clock_expanded -digits 2
  report_checks -path_delay min -format full_clock_expanded -digits 2
}
puts "== end"
