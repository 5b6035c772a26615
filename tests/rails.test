source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts char engine.tcl]
source [file join $root scripts char limits.tcl]

set rails_deck [file join $root benches rails.sp]
set rails_scratch [file join [temporaryDirectory] rails]
file mkdir $rails_scratch
set inverter_netlist [file join $root build extracted hb_inv_1.spice]
foreach corner [limits::corners [file join $root signoff huddle_booth.limits.toml]] {
    set corners([dict get $corner name]) $corner
}

# NETLISTS
proc xor_netlist {} {
    set extracted [file join $::root build extracted hb_xor_xnor2_1.spice]
    if {![file isfile $extracted]} {
        error "rails: no $extracted: run make first"
    }
    return $extracted
}

# The feedback NMOS of the XOR node is found by its nets, since extraction
# renumbers the devices: gate on XNOR, one diffusion on XOR.
proc broken_netlist {netlist} {
    set kept {}
    set removed 0
    foreach line [split [regsub -all {\n\+} [tcl_file::text $netlist rails] " "] \n] {
        lassign [regexp -all -inline {\S+} $line] device drain gate source bulk model
        if {[regexp -nocase {^x} $device] && [string equal -nocase $model sg13_lv_nmos]
                && [string equal -nocase $gate xnor]
                && ([string equal -nocase $drain xor] || [string equal -nocase $source xor])} {
            incr removed
            continue
        }
        lappend kept $line
    }
    if {$removed == 0} {
        error "rails: $netlist has no NMOS gated by XNOR on XOR"
    }
    set path [file join $::rails_scratch hb_xor_xnor2_1_broken.spice]
    char::write_file $path [join $kept \n]
    return $path
}

# A cell of ideal sources whose nodes sit at known distances from their
# rails: XOR is raised by xor_low volts when both inputs are low, XNOR is
# lowered by xnor_high volts when both are high, and inverted puts XOR on
# the opposite rail in every vector.
proc model_cell {name xor_low xnor_high {inverted 0}} {
    set parity [expr {$inverted ? "(1 - v(PARITY,VSS))" : "v(PARITY,VSS)"}]
    set text [join [list \
        ".subckt hb_xor_xnor2_1 A B Z ZN VDD VSS" \
        "Bparity PARITY VSS V = abs(u(v(A,VSS) - v(VDD,VSS)/2) - u(v(B,VSS) - v(VDD,VSS)/2))" \
        "Blow LOW VSS V = u(v(VDD,VSS)/2 - v(A,VSS)) * u(v(VDD,VSS)/2 - v(B,VSS))" \
        "Bhigh HIGH VSS V = u(v(A,VSS) - v(VDD,VSS)/2) * u(v(B,VSS) - v(VDD,VSS)/2)" \
        "Bxor XOR VSS V = v(VDD,VSS) * $parity + $xor_low * v(LOW,VSS)" \
        "Bxnor XNOR VSS V = v(VDD,VSS) * (1 - v(PARITY,VSS)) - $xnor_high * v(HIGH,VSS)" \
        "Bz Z VSS V = v(VDD,VSS) - v(XNOR,VSS)" \
        "Bzn ZN VSS V = v(VDD,VSS) - v(XOR,VSS)" \
        ".ends" ""] \n]
    set path [file join $::rails_scratch $name.spice]
    char::write_file $path $text
    return $path
}

# RUNNING THE DECK
# As signoff runs it: the models, temperature, seed and vdd of the corner,
# the cells included ahead of the deck, and the deck's title line dropped.
proc run_rails {name netlist corner} {
    global rails_deck rails_scratch inverter_netlist
    if {![file isfile $inverter_netlist]} {
        error "rails: no $inverter_netlist: run make first"
    }
    set ports [char::ports $netlist hb_xor_xnor2_1]
    if {[string toupper $ports] ne "A B Z ZN VDD VSS"} {
        error "rails: hb_xor_xnor2_1 in $netlist has the ports $ports"
    }
    set folder [file join $rails_scratch run_$name]
    file delete -force $folder
    file mkdir $folder
    char::write_file [file join $folder .spiceinit] [char::spiceinit]
    char::write_file [file join $folder cells.spice] \
        "[tcl_file::text $netlist rails]\n[tcl_file::text $inverter_netlist rails]\n"

    set body {}
    foreach line [lrange [split [tcl_file::text $rails_deck rails] \n] 1 end] {
        if {![string equal -nocase [string trim $line] .end]} {
            lappend body $line
        }
    }
    set vdd ".param vdd=[dict get $corner vdd]"
    char::write_file [file join $folder rails.sp] [join [list [char::header $corner "rails $name"] \
        $vdd ".include cells.spice" {*}$body $vdd .end ""] \n]
    exec sh -c {cd "$1" && exec env OMP_NUM_THREADS=1 ngspice -b rails.sp 2>&1} sh $folder
}

# READING THE FIGURE
proc rails_figure {output cell} {
    set found {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)|failed|aborted|timestep too small} $line]} {
            error "rails: ngspice: $line"
        }
        if {[regexp "^${cell}_pct\\s*=\\s*(.*)$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "rails: no ${cell}_pct in the output"
    }
    if {[llength $found] > 1} {
        error "rails: ${cell}_pct is printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "rails: ${cell}_pct is not a number: $value"
    }
    return $value
}

proc percent {value} {
    format %.3f $value
}

set routine_output {
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 3321
xor_a               =  0.000000e+00
xor_node            =  3.915604e-08
hb_xor_xnor2_1_pct = 9.46935E-06
Note: Simulation executed from .control section
}

test rails-1.1 {a routine output gives its figure} -body {
    rails_figure $routine_output hb_xor_xnor2_1
} -result 9.46935E-06

test rails-1.2 {an output without the figure fails} -body {
    rails_figure [string map {{hb_xor_xnor2_1_pct = 9.46935E-06} {}} $routine_output] hb_xor_xnor2_1
} -returnCodes error -result {rails: no hb_xor_xnor2_1_pct in the output}

test rails-1.3 {another cell's figure does not stand in} -body {
    rails_figure $routine_output hb_mux2_1
} -returnCodes error -result {rails: no hb_mux2_1_pct in the output}

test rails-1.4 {a figure that is not a number fails} -body {
    rails_figure [string map {9.46935E-06 nan} $routine_output] hb_xor_xnor2_1
} -returnCodes error -result {rails: hb_xor_xnor2_1_pct is not a number: nan}

test rails-1.5 {an empty figure fails} -body {
    rails_figure [string map {9.46935E-06 {}} $routine_output] hb_xor_xnor2_1
} -returnCodes error -result {rails: hb_xor_xnor2_1_pct is not a number: }

test rails-1.6 {a figure printed twice fails} -body {
    rails_figure "$routine_output\nhb_xor_xnor2_1_pct = 0.5\n" hb_xor_xnor2_1
} -returnCodes error -result {rails: hb_xor_xnor2_1_pct is printed 2 times}

test rails-1.7 {a failed measure fails} -body {
    rails_figure " meas tran xor_node find v(xxor_xnor2.xor) at=6.49e-07 failed!\n$routine_output" hb_xor_xnor2_1
} -returnCodes error -match glob -result {rails: ngspice: meas tran xor_node * failed!}

test rails-1.8 {an ngspice error fails} -body {
    rails_figure "Error: RHS \"xor_a + 1\" invalid\n$routine_output" hb_xor_xnor2_1
} -returnCodes error -match glob -result {rails: ngspice: Error: RHS*}

# NETLISTS
test rails-2.1 {the broken copy lacks the feedback NMOS and nothing else} -body {
    set netlist [xor_netlist]
    set before [split [tcl_file::text $netlist rails] \n]
    set after [split [tcl_file::text [broken_netlist $netlist] rails] \n]
    set gone {}
    foreach line $before {
        if {$line ni $after} {
            lappend gone [string toupper [lrange [regexp -all -inline {\S+} $line] 1 5]]
        }
    }
    list [expr {[llength $before] - [llength $after]}] $gone
} -result {1 {{XOR XNOR VSS VSS SG13_LV_NMOS}}}

test rails-2.2 {a netlist without that NMOS fails} -body {
    broken_netlist [broken_netlist [xor_netlist]]
} -returnCodes error -match glob -result {rails: * has no NMOS gated by XNOR on XOR}

test rails-2.3 {a missing netlist fails} -body {
    run_rails missing [file join $rails_scratch none.spice] $corners(tt)
} -returnCodes error -match glob -result {char: no extracted netlist *none.spice}

test rails-2.4 {a netlist with other ports fails} -body {
    set netlist [makeFile ".subckt hb_xor_xnor2_1 B A Z ZN VDD VSS\n.ends\n" swapped.spice]
    run_rails swapped $netlist $corners(tt)
} -returnCodes error -match glob -result {rails: hb_xor_xnor2_1 in * has the ports B A Z ZN VDD VSS}

test rails-2.5 {a cell without the probed nodes fails} -body {
    set netlist [model_cell renamed 0 0]
    char::write_file $netlist [string map {XNOR NNODE XOR PNODE} [tcl_file::text $netlist rails]]
    rails_figure [run_rails renamed $netlist $corners(tt)] hb_xor_xnor2_1
} -returnCodes error -match glob -result {rails: ngspice: *}

# THE DECK BY HAND
# At 1.2 V, 0.1 V is 8.333% of VDD, 0.0588 V is 4.9% and 0.0612 V is 5.1%.
test rails-3.1 {XOR 0.1 V above VSS in one vector gives 8.333} -body {
    percent [rails_figure [run_rails xor_low [model_cell xor_low 0.1 0] $corners(tt)] hb_xor_xnor2_1]
} -result 8.333

test rails-3.2 {XNOR 0.1 V below VDD in one vector gives 8.333} -body {
    percent [rails_figure [run_rails xnor_high [model_cell xnor_high 0 0.1] $corners(tt)] hb_xor_xnor2_1]
} -result 8.333

test rails-3.3 {the larger distance is taken whichever node has it} -body {
    list [percent [rails_figure [run_rails xor_larger [model_cell xor_larger 0.2 0.1] $corners(tt)] hb_xor_xnor2_1]] \
        [percent [rails_figure [run_rails xnor_larger [model_cell xnor_larger 0.1 0.2] $corners(tt)] hb_xor_xnor2_1]]
} -result {16.667 16.667}

test rails-3.4 {a node on the opposite rail gives 100} -body {
    percent [rails_figure [run_rails inverted [model_cell inverted 0 0 1] $corners(tt)] hb_xor_xnor2_1]
} -result 100.000

test rails-3.5 {0.0588 V off the rail lies just inside 5 and 0.0612 V just past} -body {
    list [percent [rails_figure [run_rails inside_limit [model_cell inside_limit 0.0588 0] $corners(tt)] hb_xor_xnor2_1]] \
        [percent [rails_figure [run_rails past_limit [model_cell past_limit 0.0612 0] $corners(tt)] hb_xor_xnor2_1]]
} -result {4.900 5.100}

# Vectors are read back from the input levels that the deck sampled.
test rails-3.6 {every vector is entered from each of the other three} -body {
    set output [run_rails order [model_cell order 0 0] $corners(tt)]
    set levels {}
    foreach {- a} [regexp -all -line -inline {^xor_a\s*=\s*(\S+)} $output] {- b} [regexp -all -line -inline {^xor_b\s*=\s*(\S+)} $output] {
        lappend levels [expr {$a > 0.6}][expr {$b > 0.6}]
    }
    set pairs {}
    foreach from [lrange $levels 0 end-1] to [lrange $levels 1 end] {
        lappend pairs $from>$to
    }
    list [llength $levels] [lsort -unique $pairs] [llength $pairs]
} -result {13 {00>01 00>10 00>11 01>00 01>10 01>11 10>00 10>01 10>11 11>00 11>01 11>10} 12}

# THE CELL
test rails-4.1 {the cell keeps its nodes within 5% of their rails at every corner} -body {
    set netlist [xor_netlist]
    lmap name {tt ss ss_cold} {
        expr {[rails_figure [run_rails cell_$name $netlist $corners($name)] hb_xor_xnor2_1] < 5}
    }
} -result {1 1 1}

# Without the feedback NMOS the XOR node stops a PMOS threshold above VSS
# in 00 and keeps VDD in 11, where nothing pulls it down. The first hold of
# 00 starts from the operating point, not from an edge, and is left out.
test rails-4.2 {the cell without its XOR feedback NMOS lies far past 5} -body {
    set output [run_rails broken [broken_netlist [xor_netlist]] $corners(tt)]
    set low {}
    foreach {- a} [regexp -all -line -inline {^xor_a\s*=\s*(\S+)} $output] {- b} [regexp -all -line -inline {^xor_b\s*=\s*(\S+)} $output] \
            {- node} [regexp -all -line -inline {^xor_node\s*=\s*(\S+)} $output] {
        if {$a < 0.6 && $b < 0.6} {
            lappend low [expr {$node > 0.2 && $node < 0.5}]
        }
    }
    list [expr {[rails_figure $output hb_xor_xnor2_1] > 50}] [lrange $low 1 end]
} -result {1 {1 1 1}}

file delete -force $rails_scratch
cleanupTests
