# rx_logic timing constraints, times in ps and loads in fF

# Clocks
# clk2g is timed at 2.4 GHz and the word clock at 600 MHz, above the 2 and
# 0.5 GHz they run at, because the band search can take the ring to 4.8 GHz.
# A power run sets clk2g_mhz to 2000 before reading this file.
if {![info exists clk2g_mhz]} {
  set clk2g_mhz 2400
}
set clk2g_period [expr {1e6 / $clk2g_mhz}]
set word_period [expr {4 * $clk2g_period}]
create_clock -name clk2g -period $clk2g_period [get_ports clk2g]
create_clock -name clk_ref -period 2000 [get_ports clk_ref]

# The word clock is bit 1 of the deserialiser's phase count. We create it on the
# inverter behind that register, because a generated clock on the register's own
# output crashes the clock tree builder.
proc word_clock_pin {} {
  set divider [get_pins -of_objects [get_cells {deserialiser/phase[1]$_DFF_PN0_}] -filter "direction == output"]
  set cone {}
  foreach cell [get_fanin -to [get_ports clk_word] -flat -only_cells] { lappend cone [get_full_name $cell] }
  foreach load [get_pins -of_objects [get_nets -of_objects $divider] -filter "direction == input"] {
    set gate [get_cells -of_objects $load]
    if {[get_full_name $gate] in $cone} {
      return [get_pins -of_objects $gate -filter "direction == output"]
    }
  }
  error "no gate between deserialiser/phase\[1\] and clk_word"
}
create_generated_clock -name clk_word -source [get_ports clk2g] -divide_by 4 [word_clock_pin]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The word port is timed against the forwarded clock on clk_word only once the
# tree is built and with one corner loaded. Before the tree the two clocks share
# a net, which stops the tree builder (CTS-0114). With both corners loaded, the
# flow saw hold misses of up to 150 ps on the word port that the one-corner
# sessions do not show, and put some 490 hold buffers onto it. Otherwise the
# port is timed against clk_word, which has the same edge before the tree.
set word_port_clock clk_word
if {[info exists ::clock_tree_built] && $::clock_tree_built && ![sta::multi_scene]} {
  create_generated_clock -name clk_word_out -source [word_clock_pin] -divide_by 1 [get_ports clk_word]
  set_propagated_clock [get_clocks clk_word_out]
  set word_port_clock clk_word_out
}

# On-chip variation: flow/ocv.sdc

# Drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]

# Demultiplexer decisions
# The demux launches d2g and e2g on the falling edge of clk2g at its clk2g pin,
# which is the logic's clk2g port. Its bench measured 26.7 ps (ff 0 C) to 45.3 ps
# (ss 100 C) from that edge to the outputs, so the fast corner's least sets hold
# and the slow corner's most sets setup. The window below is
# a little wider than measured. The delay counts from the port, not from
# the registers, because the logic's clock tree delays only the capture.
set decisions [get_ports {d2g[*] e2g[*]}]
set_input_delay -clock clk2g -clock_fall -max 46.0 $decisions
set_input_delay -clock clk2g -clock_fall -min 26.0 $decisions

# Ring, DAC and trim codes
# The logic bench and the model take a new code at the clock edge, and the CDR's
# loop latency of 7 clk2g cycles counts to its dac register. We let every code
# reach the analog pins within one clk2g cycle of the word clock edge at its
# divider, so the loop latency grows by less than a cycle.
set codes [get_ports {band[*] dac[*] trim_sign[*] trim_coarse[*] trim_fine[*] trim_short}]
set_output_delay -clock clk_word -max [expr {$word_period - $clk2g_period}] $codes
set_output_delay -clock clk_word -min 0 $codes

# Word port
set_output_delay -clock $word_port_clock -max 500 [get_ports {word[*] word_valid}]
set_output_delay -clock $word_port_clock -min 0 [get_ports {word[*] word_valid}]

# Register port and status
set_input_delay -clock clk_ref -max 800 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock clk_ref -min 100 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -clock clk_ref -max 800 [get_ports {reg_rdata[*] locked fault}]
set_output_delay -clock clk_ref -min 0 [get_ports {reg_rdata[*] locked fault}]

# Reset
# rst_n is asserted asynchronously and released through a two-flop synchroniser
# in each domain. We bound its path and leave out hold, as for a crossing.
set_input_delay -clock clk_ref 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 2000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Deserialiser to word clock
# data_word and edge_word load at the clk2g edge that ends phase 3 and hold for
# four clk2g cycles, and clk_word rises two cycles after that edge. The transfer
# therefore has two clk2g cycles of setup and two of hold.
set words [get_cells {deserialiser/data_word* deserialiser/edge_word*}]
set_multicycle_path -setup -start 2 -from $words -to [get_clocks clk_word]
set_multicycle_path -hold -start 3 -from $words -to [get_clocks clk_word]

# Crossings into synchronisers
# Synthesis merges count_gray[0] with count[1], which always hold the same bit,
# so the crossings are named by their receiving registers. Every Gray bit must
# arrive within one clk2g cycle, so that the synchroniser never sees two steps
# of the count at once. The handshake toggles go into two-flop synchronisers,
# and each held word is steady for two cycles of the receiving clock before it
# is loaded. We bound those paths to one word clock period and leave out hold.
set gray_stage [get_cells {sequencer.gray_in.stage*}]
set into_word [get_cells {command_crossing.request_sync.stage* command_crossing.dest_data* status_crossing.request_sync.stage*}]
set into_ref [get_cells {command_crossing.ack_sync.stage* status_crossing.ack_sync.stage* status_crossing.reader_data*}]
set_max_delay -ignore_clock_latency $clk2g_period -from [get_clocks clk2g] -to $gray_stage
set_max_delay -ignore_clock_latency $word_period -from [get_clocks clk_ref] -to $into_word
set_max_delay -ignore_clock_latency $word_period -from [get_clocks clk_word] -to $into_ref
set_false_path -hold -from [get_clocks clk2g] -to $gray_stage
set_false_path -hold -from [get_clocks clk_ref] -to $into_word
set_false_path -hold -from [get_clocks clk_word] -to $into_ref

# Static settings and the trim readout
# The gains and the trim check's settings are written only while the sequencer
# holds idle, and the registers read the trim codes and masks only once the
# sequencer has seen the trim finish, so neither changes while it is read. We
# bound both to a word period and leave out hold.
set settings [get_cells {registers.kp* registers.ki_shift* registers.check_steps* registers.wrong_limit*}]
set readout [get_cells {registers.reg_rdata*}]
set_max_delay -ignore_clock_latency $word_period -from $settings -to [get_clocks clk_word]
set_max_delay -ignore_clock_latency $word_period -from [get_clocks clk_word] -to $readout
set_false_path -hold -from $settings -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to $readout

# Ring monitor's bound and the restart flush
# Each bound bit is a level into a two-flop synchroniser. The flush clears the
# word domain through its reset synchroniser's asynchronous inputs.
set bound_stage [get_cells {bound_sync.stage*}]
set flushed [get_cells {reset_word.stage* reset_word.rst_sync_n*}]
set_max_delay -ignore_clock_latency $word_period -from [get_clocks clk_ref] -to $bound_stage
set_max_delay -ignore_clock_latency $word_period -from [get_cells {sequencer.flush*}] -to $flushed
set_false_path -hold -from [get_clocks clk_ref] -to $bound_stage
set_false_path -hold -from [get_cells {sequencer.flush*}] -to $flushed

# CTLE peaking
# The start code and the hold are written before training or while the
# sequencer holds idle, and the adaptation reads them in the word domain, so we
# bound them like the other static settings. The peaking code reaches its pins
# within the same window as the ring and trim codes, and the low-bias bit goes
# to its pin straight from the register on clk_ref.
set peak_settings [get_cells {registers.peak_start* registers.peak_hold*}]
set_max_delay -ignore_clock_latency $word_period -from $peak_settings -to [get_clocks clk_word]
set_false_path -hold -from $peak_settings -to [get_clocks clk_word]
set_output_delay -clock clk_word -max [expr {$word_period - $clk2g_period}] [get_ports {ctle_peak[*]}]
set_output_delay -clock clk_word -min 0 [get_ports {ctle_peak[*]}]
set_output_delay -clock clk_ref -max 800 [get_ports ctle_low_bias]
set_output_delay -clock clk_ref -min 0 [get_ports ctle_low_bias]
