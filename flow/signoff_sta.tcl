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
  # Densities are given per ps. We avoid -activity, which divides by the least
  # clock period, and that is still zero here for the generated clocks, so the
  # decisions would toggle without bound.
  set_power_activity -input_ports [get_ports {d2g[*] e2g[*]}] -density [expr {0.5 / $clk2g_period}]

  # The word clock comes out of the divider's register loop, where the activity
  # propagation finds no toggling, so its root is given the clock's own rate.
  # Without it every register on clk_word counts as unclocked.
  set_power_activity -pins [word_clock_pin] -density [expr {2.0 / $word_period}] -duty 0.5
  report_clock_properties

  puts "== activity"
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
