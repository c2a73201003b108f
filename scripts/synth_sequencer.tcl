# Run from the repository root with PDK_ROOT set. This is Tcl rather than a
# .ys script because a .ys script cannot read environment variables.

yosys -import

set top wake_sequencer
set source rtl/wake_sequencer.sv
set netlist build/rtl/wake_sequencer.json
set gate_netlist build/rtl/wake_sequencer.v
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# cells kept out of the logic
set banned {}
foreach pattern {sg13g2_dlygate* sg13g2_lgcp* sg13g2_slgcp* sg13g2_dlh* sg13g2_dll* sg13g2_sdf* sg13g2_sighold sg13g2_antennanp sg13g2_ebufn* sg13g2_einvn*} {
    lappend banned -dont_use $pattern
}

# cells allowed in the clock gate
# ABC stops without an error message when its library has no buffer, so buf_1
# is allowed here although the gate never needs one.
set gate_cells {sg13g2_and2_1 sg13g2_and3_1 sg13g2_inv_1 sg13g2_buf_1}
set handle [open $liberty]
set library_text [read $handle]
close $handle
set gate_only {}
foreach {match name} [regexp -all -inline {\n\s*cell\s*\(\s*"?(\w+)"?\s*\)} $library_text] {
    if {[lsearch -exact $gate_cells $name] < 0} {
        lappend gate_only -dont_use $name
    }
}

# elaborate
read_liberty -lib $liberty
read_slang $source --top $top
hierarchy -check -top $top
synth -top $top -flatten -nofsm -noabc

# flops
dfflibmap -liberty $liberty {*}$banned
opt_merge
opt_clean

# clock gate
# Mapped on its own, because ABC would otherwise merge the AND with the flop
# clock inverter into a NAND.
select -set clock_gate w:gated_clock %ci*:+\$_AND_,\$_NOT_
abc -liberty $liberty {*}$gate_only @clock_gate
opt_clean
select -assert-count 1 w:gated_clock %ci1 t:sg13g2_and2_1 t:sg13g2_and3_1 %u %i

# logic
abc -liberty $liberty {*}$banned
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# checks
check -assert -noinit
select -assert-none t:\$* t:sg13g2_dlygate* t:sg13g2_lgcp* t:sg13g2_slgcp* t:sg13g2_dlh* t:sg13g2_dll*
stat -liberty $liberty

file mkdir [file dirname $netlist]
select $top
write_json -selected $netlist
write_verilog -noattr -selected $gate_netlist
