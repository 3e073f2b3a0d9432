# Sequencer timing on the final layout, slow and fast corners
define_corners slow fast
read_liberty -corner slow $::env(SEQ_SLOW_LIB)
read_liberty -corner fast $::env(SEQ_FAST_LIB)
read_db $::env(SEQ_RESULTS)/6_final.odb
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# each SPEF by name first (timed by none): drivers it leaves without parasitics;
# a clock tree's dummy loads drive no net and do not count
read_spef -name check_slow -corner slow $::env(SEQ_SPEF_SLOW)
read_spef -name check_fast -corner fast $::env(SEQ_SPEF_FAST)
sta::redirect_string_begin
report_parasitic_annotation -name check_slow -report_unannotated
report_parasitic_annotation -name check_fast -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set unannotated 0
foreach name [split $annotation "\n"] {
  set drv [get_pins -quiet [string trim $name]]
  if { $drv eq "" } { set drv [get_ports -quiet [string trim $name]] }
  if { $drv eq "" } { continue }
  set net [get_nets -quiet -of_objects $drv]
  if { $net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] \
         + [llength [get_ports -quiet -of_objects $net -filter "direction == output"]] > 0 } {
    incr unannotated
  }
}
puts "unannotated_loaded_drivers $unannotated"

# final layout's parasitics: max RC at slow, min RC at fast (read after the SDC's loads)
read_spef -corner slow $::env(SEQ_SPEF_SLOW)
read_spef -corner fast $::env(SEQ_SPEF_FAST)

# constraints complete: every port and register clocked, no loop, no unclocked endpoint
check_setup -verbose > $::env(SEQ_CHECK)

foreach c {slow fast} {
  puts "== $c: setup"
  report_checks -corner $c -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap} -digits 3
  puts "== $c: hold"
  report_checks -corner $c -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
}
foreach c {slow fast} {
  puts "== $c: port window of the controls and digits"
  report_checks -corner $c -path_delay min_max -to [get_ports {smp amp_a amp_b rst cmp_en}] \
    -group_path_count 30 -endpoint_path_count 1 -format end -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "drv_violations %d" [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]]

set ws {}
set wh {}
foreach c {slow fast} {
  set s [worst_slack -max -corner $c]
  set h [worst_slack -min -corner $c]
  puts [format "corner %s setup %.4f hold %.4f" $c $s $h]
  lappend ws $s
  lappend wh $h
}
puts [format "worst_setup %.4f" [tcl::mathfunc::min {*}$ws]]
puts [format "worst_hold %.4f" [tcl::mathfunc::min {*}$wh]]
