read_db $::env(TIMING_RESULTS)/6_final.odb
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# each output must come from a flip-flop through single-input cells at most, so that no decoder
# hazard reaches the matrix switches
set outputs 0
foreach bterm [[ord::get_db_block] getBTerms] {
  if {[$bterm getIoType] ne "OUTPUT"} {
    continue
  }
  set net [$bterm getNet]
  while 1 {
    set drivers [lmap iterm [$net getITerms] {expr {[$iterm isOutputSignal] ? $iterm : [continue]}}]
    if {[llength $drivers] != 1} {
      error "output [$bterm getName] has [llength $drivers] drivers"
    }
    set instance [[lindex $drivers 0] getInst]
    set master [[$instance getMaster] getName]
    if {[string match sg13g2_dfrbp* $master]} {
      break
    }
    if {![regexp {^sg13g2_(buf|inv|dlygate4sd[0-9])_[0-9]+$} $master]} {
      error "output [$bterm getName] comes from [$instance getName] ($master), not from a flip-flop"
    }
    set inputs [lmap iterm [$instance getITerms] {expr {[$iterm isInputSignal] ? $iterm : [continue]}}]
    set net [[lindex $inputs 0] getNet]
  }
  incr outputs
}
puts "outputs from flip-flops: $outputs"
puts "timing done"
