# Before the clock tree: the inverter behind the word clock's divider carries the
# generated clock, so repair_clock_inverters must not clone it away (the tree
# builder then crashes). Synthesis leaves it at x1, and it drives the root of the
# word clock's tree, so it is sized to x4 here.
source $::env(RX_LOGIC_SDC)
set gate [get_cells -of_objects [word_clock_pin]]
if {[regexp {^(INV|BUF)x[0-9p]+f?(_ASAP7_75t_\w+)$} [get_property $gate ref_name] -> kind tail]} {
  replace_cell $gate ${kind}x4$tail
}
set_dont_touch $gate
