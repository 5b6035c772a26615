source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts char step_study.tcl]
source [file join $root scripts char cost_study.tcl]
source [file join $root scripts char sizing_study.tcl]

# STEP STUDY
test studies-1.1 {the worst share is found whichever row comes first} -body {
    set rows {{first 100e-12 100.5e-12} {second 20e-12 20.4e-12}}
    lmap pick [list [step_study::worst_share $rows] [step_study::worst_share [lreverse $rows]]] {
        list [format %.3f [lindex $pick 0]] [lindex $pick 1]
    }
} -result {{0.800 second} {0.800 second}}

test studies-1.2 {just past the allowance gives a share over one} -body {
    expr {[lindex [step_study::worst_share {{point 100e-12 101.01e-12}}] 0] > 1}
} -result 1

test studies-1.3 {just inside the allowance gives a share under one} -body {
    expr {[lindex [step_study::worst_share {{point 100e-12 100.99e-12}}] 0] < 1}
} -result 1

test studies-1.4 {nothing to compare fails} -body {
    step_study::worst_share {}
} -returnCodes error -result {step_study: nothing to compare}

test studies-1.5 {the largest energy difference is found in either order} -body {
    set rows {{first 0.0039 0.00395} {second -0.0002 -0.00021}}
    list [lindex [step_study::worst_energy $rows] 1] [lindex [step_study::worst_energy [lreverse $rows]] 1]
} -result {first first}

# COST STUDY
test studies-2.1 {the smallest stand-in at or above the device count sets the cost} -body {
    set table {26 0.03 2 0.01 12 0.02}
    list [study::scaled $table 2] [study::scaled $table 3] [study::scaled $table 12] [study::scaled $table 13]
} -result {0.01 0.02 0.02 0.03}

test studies-2.2 {the same table in another order gives the same costs} -body {
    set table {2 0.01 12 0.02 26 0.03}
    list [study::scaled $table 3] [study::scaled $table 13]
} -result {0.02 0.03}

test studies-2.3 {beyond the largest stand-in the cost grows in proportion} -body {
    format %.4f [study::scaled {26 0.03 2 0.01} 52]
} -result 0.0600

test studies-2.4 {no stand-in fails} -body {
    study::scaled {} 4
} -returnCodes error -result {study: no stand-in cost}

test studies-2.5 {an inverter needs two delay tables and two energy tables} -body {
    study::planned_runs [study::description inv {A} {Y !A}]
} -result {delay 98 energy 98 other 2}

test studies-2.6 {an XOR2 runs both side states of each of its four tables} -body {
    study::planned_runs [study::description xor {A B} {X A^B}]
} -result {delay 392 energy 196 other 3}

test studies-2.10 {a missing extracted netlist fails the measurement} -body {
    set saved $study::measured
    set study::measured {hb_none 2 {A} {Y !A}}
    set status [catch {study::measure [file join [temporaryDirectory] cost] 1} message]
    set study::measured $saved
    list $status $message
} -returnCodes ok -match glob -result {1 {char: no extracted netlist *hb_none.spice}}

# SIZING STUDY
# Delays of Z and ZN for each of the eight changes, each output at the rail
# its change calls for unless a level is given for the first change.
proc sizing_output {delays {first_levels {}}} {
    set lines {}
    set step 1
    foreach {z zn} $delays {
        lassign [lindex $sizing::vectors $step] a b
        set z_level [expr {($a ^ $b) * 1.2}]
        set zn_level [expr {1.2 - $z_level}]
        if {$step == 1 && [llength $first_levels]} {
            lassign $first_levels z_level zn_level
        }
        lappend lines "HB sizing $step z $z $z_level" "HB sizing $step zn $zn $zn_level"
        incr step
    }
    join $lines \n
}

test studies-3.1 {the slowest change is found wherever it stands} -body {
    set delays {1e-10 2e-10 3e-10 4e-10 5e-10 6e-10 7e-10 8e-10 9e-10 1e-9 1.1e-9 1.2e-9 1.3e-9 1.4e-9 1.5e-9 1.6e-9}
    list [sizing::slowest [sizing_output $delays] 1.2] [sizing::slowest [sizing_output [lreverse $delays]] 1.2]
} -result {{works 1.6e-9 8 zn} {works 1.6e-9 1 z}}

test studies-3.2 {a missing result fails} -body {
    sizing::slowest [sizing_output {1e-10 2e-10}] 1.2
} -returnCodes error -result {sizing: 2 results, not 16}

test studies-3.3 {a garbled result fails} -body {
    sizing::slowest "HB sizing 1 z failed 1.2" 1.2
} -returnCodes error -result {sizing: cannot read "HB sizing 1 z failed 1.2"}

test studies-3.5 {an output that never crossed 50% makes the cell fail} -body {
    set delays [lrepeat 16 1e-10]
    lset delays 0 -1
    sizing::slowest [sizing_output $delays] 1.2
} -result {fails {} 1 z}

test studies-3.6 {a level 0.119 V from its rail at 1.2 V works, 0.121 V fails} -body {
    set delays [lrepeat 16 1e-10]
    list [lindex [sizing::slowest [sizing_output $delays {1.081 0.119}] 1.2] 0] \
        [lindex [sizing::slowest [sizing_output $delays {1.079 0.0}] 1.2] 0] \
        [lindex [sizing::slowest [sizing_output $delays {1.2 0.121}] 1.2] 0]
} -result {works fails fails}

test studies-3.4 {the widths given replace the drawn ones and nothing else} -body {
    set text [sizing::schematic [file join $root cells hb_xor_xnor2_1 hb_xor_xnor2_1.cdl] {MN5 0.15}]
    list [regexp -line {^XN5 XOR XNOR VSS VSS sg13_lv_nmos w=0.15u l=0.13u$} $text] \
        [regexp -line {^XP6 XNOR XOR VDD VDD sg13_lv_pmos w=0.68u l=0.13u$} $text]
} -result {1 1}

test studies-3.7 {a device the schematic does not have fails} -body {
    sizing::schematic [file join $root cells hb_xor_xnor2_1 hb_xor_xnor2_1.cdl] {MN9 0.15}
} -returnCodes error -match glob -result {sizing: *hb_xor_xnor2_1.cdl has no device MN9}

cleanupTests
