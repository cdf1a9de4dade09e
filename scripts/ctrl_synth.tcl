# Sequencer synthesis

yosys -import

# Take the output folder and any parameter overrides (SETTLE=4)
if {$argc < 1} {
    error "usage: yosys -p \"tcl scripts/ctrl_synth.tcl OUT_DIR ?NAME=VALUE ...?\""
}
set out [lindex $argv 0]
set overrides [lrange $argv 1 end]
foreach override $overrides {
    if {![regexp {^[A-Z_]+=[0-9]+$} $override]} {
        error "parameter override '$override' is not NAME=VALUE"
    }
}

if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(FLOW_HOME)]} {
    error "PDK_ROOT and FLOW_HOME must be set"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/config.mk
foreach file [list $liberty $platform] {
    if {![file readable $file]} {
        error "cannot read $file"
    }
}

# Read the platform's dont_use list
set handle [open $platform]
set text [string map [list "\\\n" " "] [read $handle]]
close $handle
set dont_use {}
foreach {match cells} [regexp -all -inline -line {^\s*export\s+DONT_USE_CELLS\s*\+?\??=(.*)$} $text] {
    lappend dont_use {*}$cells
}
if {[llength $dont_use] == 0} {
    error "found no DONT_USE_CELLS in $platform"
}
puts "dont_use from the platform: $dont_use"
set dont_use_flags {}
foreach cell $dont_use {
    lappend dont_use_flags -dont_use $cell
}

# Read the cells and the design
read_liberty -lib $liberty
set parameter_flags {}
foreach override $overrides {
    lappend parameter_flags -G $override
}
read_slang {*}$parameter_flags --top lna_ctrl rtl/lna_ctrl.sv
hierarchy -check -top lna_ctrl
synth -top lna_ctrl -flatten

# Map onto the kit's cells
# Flops that reset to 1 go first onto a cell with Q_N, which dfflibmap uses
# as their output. On sg13g2_dfrbpq_1 they would get an inverter after the
# flop, and the outputs must come straight from their flops.
dfflibmap -liberty $liberty {*}$dont_use_flags -dont_use sg13g2_dfrbpq_* t:\$_DFF_PN1_
dfflibmap -liberty $liberty {*}$dont_use_flags
opt
abc -liberty $liberty {*}$dont_use_flags
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check the mapped netlist
check -assert
select -assert-none t:\$*
foreach cell $dont_use {
    select -assert-none t:$cell
}

# Check that each output comes straight from a flop
foreach port {bias_off byp_on byp_iso ready} {
    select -assert-count 1 w:$port %ci1:+\[Q,Q_N\] t:sg13g2_dfrbp* %i
}

# Write the netlist and its area
file mkdir $out
tee -q -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/lna_ctrl.v
