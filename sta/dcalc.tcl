# usage: WORKINGLOAD_LIBERTY=... WORKINGLOAD_VERILOG=... WORKINGLOAD_TOP=... WORKINGLOAD_SPEF=...
#   WORKINGLOAD_SLEW_PS=... WORKINGLOAD_ARCS="u1/A u1/Y ..." sta -no_init -no_splash -exit sta/dcalc.tcl
# WORKINGLOAD_ARCS holds pairs of input and output pin, one pair for the driver of each net.
# WORKINGLOAD_LIBERTY holds one Liberty file or several separated by spaces, and WORKINGLOAD_SLEW_PS
# one slew or several, each printed as "slew S" ahead of its arcs.

foreach name {WORKINGLOAD_LIBERTY WORKINGLOAD_VERILOG WORKINGLOAD_TOP WORKINGLOAD_SPEF WORKINGLOAD_SLEW_PS WORKINGLOAD_ARCS} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "Error: $name is not set"
    exit 1
  }
}

set arcs $::env(WORKINGLOAD_ARCS)
if { [llength $arcs] % 2 != 0 } {
  puts "Error: WORKINGLOAD_ARCS holds an odd number of pins"
  exit 1
}

foreach liberty $::env(WORKINGLOAD_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(WORKINGLOAD_VERILOG)
link_design $::env(WORKINGLOAD_TOP)
read_spef $::env(WORKINGLOAD_SPEF)

foreach slew $::env(WORKINGLOAD_SLEW_PS) {
  set_input_transition $slew [all_inputs]
  puts "slew $slew"
  foreach {from to} $arcs {
    puts "arc $from $to"
    report_dcalc -from $from -to $to -digits 4
  }
}
