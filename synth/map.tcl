# usage: yosys -p "tcl synth/map.tcl LIBERTY NETLIST"

if {$argc != 2} {
    error "usage: tcl synth/map.tcl LIBERTY NETLIST"
}
lassign $argv liberty netlist
set root [file dirname [file dirname [file normalize [info script]]]]
set design $root/tests/cases/design/adder_parity_majority.v
set top adder_parity_majority

# Turn off the on-disk cache of the SCL that ABC makes of a library. With it on, Yosys 0.69
# mapped with a cell that had been dropped in place from a library file it had read before.
yosys libcache -scl -disable

# read
yosys read_liberty -lib $liberty
yosys read_verilog $design
yosys hierarchy -check -top $top

# synthesise
yosys proc
yosys flatten -noscopeinfo
yosys synth -top $top

# map
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hierarchy -check
yosys check -assert

# write
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
