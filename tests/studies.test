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

# The reference is the slower case of the 1 ps runs at each point, and the
# characteriser picked case 0 at both points.
set entry {chosen {0 0 1 0} fine {0 {0 {1.00e-10 2e-11 1e-12} 1 {2.00e-10 3e-11 1e-12}}}}

test studies-1.6 {an entry is held to the slowest 1 ps case, with its slew, in either order} -body {
    set candidates {0 {0 {1.01e-10 2e-11} 1 {2.0e-10 3e-11}} 1 {0 {1.05e-10 9e-11} 1 {1.5e-10 3e-11}}}
    set reversed {1 {0 {1.05e-10 9e-11} 1 {1.5e-10 3e-11}} 0 {0 {1.01e-10 2e-11} 1 {2.0e-10 3e-11}}}
    lmap pick [list [step_study::entries cell $candidates $entry] [step_study::entries cell $reversed $entry]] {
        lassign $pick rows picks
        list [lmap row $rows {lassign $row where reference value; format %.3g/%.3g $reference $value}] $picks
    }
} -result {{{1.05e-10/1e-10 9e-11/2e-11 2e-10/2e-10 3e-11/3e-11} 1} {{1.05e-10/1e-10 9e-11/2e-11 2e-10/2e-10 3e-11/3e-11} 1}}

test studies-1.7 {a sweep at a corner that is not in the limits fails} -body {
    step_study::sweep [temporaryDirectory] nokit hb_inv_1 A Y rise 0 0 1e-12
} -returnCodes error -result {limits: signoff/huddle_booth.limits.toml has no corner nokit}

test studies-1.8 {a sweep just past the last load of the grid fails} -body {
    step_study::sweep [temporaryDirectory] tt hb_inv_1 A Y rise 0 7 1e-12
} -returnCodes error -result {step_study: no table point 0 7}

test studies-1.9 {a sweep of an arc that the cell does not have fails} -body {
    step_study::sweep [temporaryDirectory] tt hb_inv_1 A Y garbled 0 0 1e-12
} -returnCodes error -result {step_study: hb_inv_1 has no garbled arc from A to Y}

test studies-1.10 {a 2 ps energy deck runs to 0.37 of a step past a whole number of steps, after its measurements} -body {
    list [step_study::ShiftEnd "* energy\nalter cload = 1e-13\ntran 2e-12 2.1748e-08 0 2e-12\nmeas tran hb_supply integ i(vsupply) from=0 to=2.1748e-08\n"] \
        [step_study::ShiftEnd "tran 2e-12 6.30126e-09 0 2e-12\n"]
} -result [list "* energy\nalter cload = 1e-13\ntran 2e-12 2.17507e-08 0 2e-12\nmeas tran hb_supply integ i(vsupply) from=0 to=2.1748e-08\n" \
    "tran 2e-12 6.30274e-09 0 2e-12\n"]

test studies-1.11 {an energy deck with two transients, or none, fails} -body {
    list [catch {step_study::ShiftEnd "tran 2e-12 1e-9 0 2e-12\ntran 2e-12 2e-9 0 2e-12\n"} first] $first \
        [catch {step_study::ShiftEnd "op\n"} second] $second
} -result {1 {step_study: no single transient in the energy deck} 1 {step_study: no single transient in the energy deck}}

test studies-1.12 {a cell's summary counts the entries outside the allowance and names the worst} -body {
    set lines [step_study::summary hb_inv_1 {{a 100e-12 102e-12} {b 20e-12 20.1e-12}} 1 {{e 0.004 0.0041}}]
    list [lindex $lines 2] [string match {*largest energy difference: 0.1000 fJ, at e *} [lindex $lines 5]] [string match {*2.000 of the allowance, at a *} [lindex $lines 1]]
} -result {{  entries outside the allowance: 1} 1 1}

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
