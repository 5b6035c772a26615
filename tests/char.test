source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts char engine.tcl]
source [file join $root scripts char limits.tcl]
source [file join $root scripts char liberty.tcl]

set typical_corner [lindex [limits::corners [file join $root signoff huddle_booth.limits.toml]] 0]
set inverter [cell::read [file join $root cells hb_inv_1 hb_inv_1.tcl]]
set inverter_netlist [file join $root build extracted hb_inv_1.spice]
set typical_liberty [file join $root build lib huddle_booth_typ_1p20V_25C.lib]
set feedback_xor [cell::read [file join $root cells hb_xor_xnor2_1 hb_xor_xnor2_1.tcl]]
set feedback_xor_netlist [file join $root build extracted hb_xor_xnor2_1.spice]

# Candidate -> index -> {delay slew}, from a list of delays per index.
proc candidates {args} {
    set result [dict create]
    foreach {name delays} $args {
        set index 0
        foreach delay $delays {
            dict set result $name $index [list $delay 1e-11]
            incr index
        }
    }
    return $result
}

# SLOWEST STATE
# The two states swap places between the first and the last point, as the
# side states of an XOR arc do between the corners of the grid.
test char-1.1 {the slowest state is picked at each point, and the order flips} -body {
    char::slowest [candidates 0 {20e-12 30e-12 40e-12} 1 {25e-12 30e-12 35e-12}]
} -result {0 1 1 0 2 0}

test char-1.2 {the same states listed the other way round give the same pick} -body {
    char::slowest [candidates 1 {25e-12 30e-12 35e-12} 0 {20e-12 30e-12 40e-12}]
} -result {0 1 1 0 2 0}

test char-1.3 {a tie goes to the state that sorts first, whichever finished first} -body {
    list [dict get [char::slowest [candidates a {30e-12} b {30e-12}]] 0] \
        [dict get [char::slowest [candidates b {30e-12} a {30e-12}]] 0] \
        [dict get [char::slowest [candidates 1 {30e-12} 0 {30e-12}]] 0] \
        [dict get [char::slowest [candidates 10 {30e-12} 2 {30e-12}]] 0]
} -result {a a 0 2}

# STEP ACCURACY RULE
test char-3.1 {at 100 ps the allowance is 1%} -body {
    list [char::agrees 100e-12 100.99e-12] [char::agrees 100e-12 101.01e-12] \
        [char::agrees 100e-12 99.01e-12] [char::agrees 100e-12 98.99e-12]
} -result {1 0 1 0}

test char-3.2 {at 20 ps the allowance is 0.5 ps} -body {
    list [char::agrees 20e-12 20.49e-12] [char::agrees 20e-12 20.51e-12] \
        [char::agrees 20e-12 19.51e-12] [char::agrees 20e-12 19.49e-12]
} -result {1 0 1 0}

test char-3.3 {a negative delay is judged on its size} -body {
    list [char::agrees -100e-12 -100.99e-12] [char::agrees -100e-12 -101.01e-12]
} -result {1 0}

# NGSPICE OUTPUT
set good_output {
Note: No compatibility mode selected!
Circuit: * fine delay
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
1 : condition met: stop  when v(y) < 0.24 when time > 2.5e-11
doAnalyses: pause requested
tran simulation interrupted
hb_delay            =  1.817926e-11 targ=  4.367926e-11 trig=  2.550000e-11
HB delay 0 1.81793E-11 9.61661E-12 31 3.1E-12
12: condition met: stop  when v(y) < 0.24 when time > 2.5e-11
HB delay 1 2.5E-11 1.2E-11 40 7.69E-13
Note: Simulation executed from .control section 
}

test char-4.1 {routine output with both points reads} -body {
    char::read_output $good_output delay 4 {0 1}
} -result {0 {1.81793E-11 9.61661E-12 31 3.1E-12} 1 {2.5E-11 1.2E-11 40 7.69E-13}}

test char-4.2 {a missing point fails} -body {
    char::read_output $good_output delay 4 {0 1 2}
} -returnCodes error -result {char: no result for point 2}

test char-4.3 {an error line fails} -body {
    char::read_output "$good_output\nError: measure  hb_delay  trig(TRIG) : out of interval\n" delay 4 {0 1}
} -returnCodes error -match glob -result {char: ngspice line *: Error: measure*}

test char-4.4 {an aborted transient fails} -body {
    char::read_output "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-21: trouble with node \"y\"\n$good_output" delay 4 {0 1}
} -returnCodes error -match glob -result {char: ngspice line 1: doAnalyses: TRAN:  Timestep too small*}

test char-4.5 {a result with a measurement missing fails} -body {
    char::read_output [string map {{HB delay 1 2.5E-11 1.2E-11 40} {HB delay 1 2.5E-11  40}} $good_output] delay 4 {0 1}
} -returnCodes error -match glob -result {char: unreadable result line *: HB delay 1 2.5E-11  40 7.69E-13}

test char-4.6 {a result that is not a number fails} -body {
    char::read_output [string map {{HB delay 1 2.5E-11} {HB delay 1 nan}} $good_output] delay 4 {0 1}
} -returnCodes error -match glob -result {char: unreadable result line *}

test char-4.7 {a result of another kind fails} -body {
    char::read_output [string map {{HB delay 1} {HB energy 1}} $good_output] delay 4 {0 1}
} -returnCodes error -match glob -result {char: unreadable result line *}

test char-4.8 {a point printed twice fails} -body {
    char::read_output "$good_output\nHB delay 1 2.5E-11 1.2E-11 40 7.69E-13\n" delay 4 {0 1}
} -returnCodes error -match glob -result {char: unexpected result line *}

test char-4.9 {an unknown line fails} -body {
    char::read_output "$good_output\nWarning: vin_a: no DC value, transient time 0 value used\n" delay 4 {0 1}
} -returnCodes error -match glob -result {char: ngspice line *: Warning: *}

set paused_output {
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
1 : condition met: stop  when v(x) > 0.96 when time > 2.55e-11
doAnalyses: Too many iterations without convergence

tran simulation interrupted
HB delay 0 7.69319E-11 2.19437E-11 36 7.75E-12
}

test char-4.10 {a retry report right after a stop and before the interruption is routine} -body {
    char::read_output $paused_output delay 4 {0}
} -result {0 {7.69319E-11 2.19437E-11 36 7.75E-12}}

test char-4.11 {a retry report that aborts the transient fails} -body {
    char::read_output [string map {{tran simulation interrupted} {tran simulation(s) aborted}} $paused_output] delay 4 {0}
} -returnCodes error -match glob -result {char: ngspice line 4: doAnalyses: Too many iterations without convergence}

test char-4.12 {a retry report with no stop before it fails} -body {
    char::read_output [string map {{1 : condition met: stop  when v(x) > 0.96 when time > 2.55e-11} {}} $paused_output] delay 4 {0}
} -returnCodes error -match glob -result {char: ngspice line 4: doAnalyses: Too many iterations without convergence}

# ENERGY AND LEAKAGE BY HAND
# 0.48 pJ drawn, 0.468 pJ into the load; 50 pW for 1 ns and 100 pW for 9 ns
# of leakage are 0.95 aJ.
test char-5.1 {a rising output gives the drawn energy less the load's and the leakage} -body {
    format %.7f [char::internal_energy 1.2 rise -0.4e-12 0.39e-12 50 100 1e-9 10e-9]
} -result 0.0119990

test char-5.2 {a falling output keeps the load's charge out of the sum} -body {
    format %.7f [char::internal_energy 1.2 fall -0.4e-12 0.39e-12 50 100 1e-9 10e-9]
} -result 0.4799990

test char-5.3 {leakage before and after the edge are not swapped} -body {
    format %.7f [char::internal_energy 1.2 fall 0 0 100 50 1e-9 10e-9]
} -result -0.0000006

test char-5.4 {an input held high adds its source's power to the state's} -body {
    list [format %.4f [char::state_power 1.2 {A 1 B 0} {-50e-12 -20e-12 -30e-12}]] \
        [format %.4f [char::state_power 1.2 {A 0 B 1} {-50e-12 -20e-12 -30e-12}]]
} -result {84.0000 96.0000}

# LIBERTY DATA
test char-6.1 {a table row follows the slew and a column the load} -body {
    set values [dict create]
    for {set index 0} {$index < 49} {incr index} {
        dict set values $index $index
    }
    set table [char::table $values]
    list [lindex $table 0 6] [lindex $table 6 0] [llength $table]
} -result {6 42 7}

test char-6.2 {a table with a point missing fails} -body {
    set values [dict create]
    for {set index 0} {$index < 49} {incr index} {
        if {$index != 17} {
            dict set values $index 0.1
        }
    }
    char::table $values
} -returnCodes error -result {char: no value at slew 0.174 ns and load 0.0648 pF}

proc capacitance_data {rise fall} {
    set description [dict create name hb_probe role logic inputs {A B} outputs {} probes {} \
        pins {A {direction input function {}} B {direction input function {}}}]
    set char::results(hb_probe/tt) [dict create groups {} \
        leakage {{when !A&!B value 1.0} {when !A&B value 2.0} {when A&!B value 3.0} {when A&B value 4.0}} \
        capacitance [dict create A [dict create rise $rise fall $fall] B [dict create rise {1e-3 1e-3} fall {1e-3 1e-3}]]]
    set data [char::cell_data $description $::typical_corner [file join $::root tests cases hb_inv_1.lef]]
    dict get $data pins A
}

test char-6.3 {pin capacitance is the largest side state's, in either order} -body {
    set first [capacitance_data {2e-3 3e-3} {2.5e-3 1e-3}]
    set second [capacitance_data {3e-3 2e-3} {1e-3 2.5e-3}]
    list [dict get $first capacitance] [lmap value [dict get $first rise_capacitance_range] {expr {$value * 1e4}}] \
        [dict get $second capacitance] [lmap value [dict get $second fall_capacitance_range] {expr {$value * 1e4}}]
} -result {0.003 {20.0 30.0} 0.003 {10.0 25.0}}

test char-6.4 {the fall capacitance wins where it is larger} -body {
    dict get [capacitance_data {2e-3 2e-3} {4e-3 1e-3}] capacitance
} -result 0.004

test char-6.5 {the cell leakage is the mean of its states} -body {
    capacitance_data {2e-3 3e-3} {2.5e-3 1e-3}
    format %.3f [dict get [char::cell_data [dict create name hb_probe role logic inputs {A B} outputs {} probes {} \
        pins {A {direction input function {}} B {direction input function {}}}] $typical_corner \
        [file join $root tests cases hb_inv_1.lef]] cell_leakage]
} -result 2.500

test char-6.6 {a LEF with no SIZE fails} -body {
    char::area [makeFile "MACRO hb_probe\nEND hb_probe\n" nosize.lef]
} -returnCodes error -match glob -result {char: * has no SIZE}

# DECKS
test char-7.1 {a missing netlist fails} -body {
    char::plan $inverter $typical_corner [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {char: no extracted netlist *none.spice}

test char-7.2 {a netlist without the cell fails} -body {
    char::ports [makeFile ".subckt hb_other A Y VDD VSS\n.ends\n" other.spice] hb_inv_1
} -returnCodes error -match glob -result {char: * has no subcircuit hb_inv_1}

test char-7.3 {a pin of the description that is not a port fails} -body {
    set netlist [makeFile ".subckt hb_inv_1 A Z VDD VSS\n.ends\n" renamed.spice]
    char::plan $inverter $typical_corner $netlist
} -returnCodes error -match glob -result {char: port Z of hb_inv_1 is not in its description}

test char-7.5 {a domino cell is refused, not characterised as static logic} -body {
    char::plan [dict merge $inverter {precharge !A}] $typical_corner $inverter_netlist
} -returnCodes error -result {char: hb_inv_1 is a domino cell, and precharge and evaluate sequencing is not built yet}

test char-7.4 {a falling input starts its operating point high} -body {
    set case [dict create edge fall out rise side {}]
    set job [char::fixed_delay_job $inverter $typical_corner [makeFile ".subckt hb_inv_1 A Y VDD VSS\n.ends\n" ports.spice] \
        $case A Y [list [dict create index 0 slew 0.0186 load 0.001 step 1e-12]]]
    regexp -line {^alter vin_a dc = (\S+)$} [dict get $job text] -> level
    set level
} -result 1.2

# SIMULATION
# These run ngspice on the netlist that signoff extract writes, so the cells
# must have been built first (make).
proc inverter_results {} {
    global inverter typical_corner inverter_netlist
    if {![file isfile $inverter_netlist]} {
        error "no $inverter_netlist: run make first"
    }
    if {![info exists char::results(hb_inv_1/tt)] || ![dict exists $char::results(hb_inv_1/tt) groups A>Y/rise energy 48]} {
        char::run_pool [char::plan $inverter $typical_corner $inverter_netlist] [exec nproc] \
            [file join [temporaryDirectory] pool]
    }
    return $char::results(hb_inv_1/tt)
}

# The step rule is hardest where a slow input meets a light load: the output
# switches in a small part of the ramp.
test char-8.1 {at 2.5074 ns and 1 fF both edges agree with a 1 ps step run} -body {
    set result [inverter_results]
    set verdicts {}
    foreach out {rise fall} {
        set entry [dict get $result groups A>Y/$out]
        set case [lindex [dict get $entry candidates] 0]
        set point [lindex [char::grid_points] 42]
        dict set point step 1e-12
        set job [char::fixed_delay_job $inverter $typical_corner $inverter_netlist $case A Y [list $point]]
        lassign [dict get [char::run_one $job [file join [temporaryDirectory] fixed_$out]] 42] delay slew
        lassign [dict get $entry fine 0 42] our_delay our_slew
        lappend verdicts [char::agrees $delay $our_delay] [char::agrees $slew $our_slew]
    }
    set verdicts
} -result {1 1 1 1}

proc first_point {job} {
    lindex [dict get $job points] 0
}

test char-8.2 {an output edge under ten steps in its fourth run runs again at its slew over 12.5} -body {
    inverter_results
    set job [char::delay_job [dict create description $inverter corner $typical_corner \
        netlist $inverter_netlist ports [char::ports $inverter_netlist hb_inv_1]] A>Y/rise 0 \
        [list [dict create index 3 slew 0.0186 load 0.0648 step 3e-12 pass 4]]]
    set again [char::DelayDone $job {3 {1e-10 2.5e-11 50 3e-12}}]
    set point [first_point [lindex $again 0]]
    list [llength $again] [format %.3g [dict get $point step]] [dict get $point pass]
} -result {1 2e-12 5}

test char-8.3 {an output edge still under ten steps after five runs fails} -body {
    inverter_results
    set job [char::delay_job [dict create description $inverter corner $typical_corner \
        netlist $inverter_netlist ports [char::ports $inverter_netlist hb_inv_1]] A>Y/rise 0 \
        [list [dict create index 3 slew 0.0186 load 0.0648 step 3e-12 pass 5]]]
    char::DelayDone $job {3 {1e-10 2.5e-11 50 3e-12}}
} -returnCodes error -match glob -result {char: hb_inv_1/tt * point 3: output edge of 2.5e-11 s still under 10 steps after 5 runs}

test char-8.4 {an edge of exactly ten of the steps the run used is kept} -body {
    inverter_results
    set job [char::delay_job [dict create description $inverter corner $typical_corner \
        netlist $inverter_netlist ports [char::ports $inverter_netlist hb_inv_1]] A>Y/rise 0 \
        [list [dict create index 3 slew 0.0186 load 0.0648 step 2.5e-12 pass 3]]]
    char::DelayDone $job {3 {1e-10 2.5e-11 50 2.5e-12}}
    lrange [dict get $char::results(hb_inv_1/tt) groups A>Y/rise fine 0 3] 0 1
} -result {1e-10 2.5e-11}

test char-8.8 {the step a run printed, not the one it was given, is judged} -body {
    inverter_results
    set job [char::delay_job [dict create description $inverter corner $typical_corner \
        netlist $inverter_netlist ports [char::ports $inverter_netlist hb_inv_1]] A>Y/rise 0 \
        [list [dict create index 3 slew 0.0186 load 0.0648 step 2e-12 pass 5]]]
    char::DelayDone $job {3 {1e-10 2.5e-11 50 2.6e-12}}
} -returnCodes error -match glob -result {* point 3: output edge of 2.5e-11 s still under 10 steps after 5 runs}

test char-8.9 {a point takes its first step from the slew one row up at the same load} -body {
    set result [inverter_results]
    set forecast [expr {[lindex [dict get $result groups A>Y/rise fine 0 40] 1] / 12.5}]
    set used [lindex [dict get $result groups A>Y/rise fine 0 47] 2]
    list [expr {$used <= $forecast * 1.0001}] [expr {$used < [char::ramp 2.5074] / 10}]
} -result {1 1}

# Probe edges. At tt a slope of 7.2 GV/s is a 100 ps edge (0.72 V of 20% to
# 80% swing), which allows a 25 ps step. The probes of hb_xor_xnor2_1 are
# xcell.xor and xcell.xnor, in that order.
proc feedback_delay_job {step pass} {
    global feedback_xor typical_corner feedback_xor_netlist
    char::plan $feedback_xor $typical_corner $feedback_xor_netlist
    char::delay_job [dict create description $feedback_xor corner $typical_corner \
        netlist $feedback_xor_netlist ports [char::ports $feedback_xor_netlist hb_xor_xnor2_1]] A>Z/fall 0 \
        [list [dict create index 48 slew 2.5074 load 0.3 step $step pass $pass]]
}

test char-8.14 {the delay deck reads the steepest slope of every probe, and of no output} -body {
    set job [feedback_delay_job 4.18e-10 1]
    set text [dict get $job text]
    list [dict get $job fields] [regexp {vecmax\(abs\(v\(xcell\.xnor\)\[1,hb_span\]} $text] \
        [regexp {abs\(v\(zn?\)\[} $text] [regexp -all {echo "HB delay 48 \S+ \S+ \S+ \S+ \S+ \S+"} $text]
} -result {6 1 0 1}

test char-8.15 {a probe edge under four steps runs the point again at a quarter of that edge over 1.25} -body {
    set again [char::DelayDone [feedback_delay_job 4.18e-10 1] {48 {1.8e-9 1.6e-9 40 4.18e-10 7.2e9 1e9}}]
    set point [first_point [lindex $again 0]]
    list [format %.4g [dict get $point step]] [dict get $point pass]
} -result {2e-11 2}

test char-8.16 {the faster of two probe edges sets the step, in either order} -body {
    set first [first_point [lindex [char::DelayDone [feedback_delay_job 4.18e-10 1] \
        {48 {1.8e-9 1.6e-9 40 4.18e-10 7.2e9 3.6e9}}] 0]]
    set second [first_point [lindex [char::DelayDone [feedback_delay_job 4.18e-10 1] \
        {48 {1.8e-9 1.6e-9 40 4.18e-10 3.6e9 7.2e9}}] 0]]
    list [format %.4g [dict get $first step]] [format %.4g [dict get $second step]]
} -result {2e-11 2e-11}

test char-8.17 {an output edge finer than the probes' sets the step} -body {
    set point [first_point [lindex [char::DelayDone [feedback_delay_job 2e-11 1] \
        {48 {1.8e-9 1e-10 40 2e-11 7.2e9 1e9}}] 0]]
    format %.4g [dict get $point step]
} -result 8e-12

test char-8.18 {a probe edge just over four steps is kept, and one just under runs again} -body {
    set kept [char::DelayDone [feedback_delay_job 2.5e-11 2] {48 {1.8e-9 1.6e-9 400 2.5e-11 7.19e9 1e9}}]
    set allowed [lindex [dict get $char::results(hb_xor_xnor2_1/tt) groups A>Z/fall fine 0 48] 3]
    set again [char::DelayDone [feedback_delay_job 2.5e-11 2] {48 {1.8e-9 1.6e-9 400 2.5e-11 7.21e9 1e9}}]
    list [llength $kept] [format %.5g $allowed] [llength $again]
} -result {0 2.5035e-11 1}

test char-8.19 {a probe edge still under four steps after five runs fails and names its probe} -body {
    char::DelayDone [feedback_delay_job 2.5e-11 5] {48 {1.8e-9 1.6e-9 400 2.5e-11 1e9 7.21e9}}
} -returnCodes error -match glob -result {char: hb_xor_xnor2_1/tt * point 48: xcell.xnor edge of 9.98613e-11 s still under 4 steps after 5 runs}

test char-8.20 {a probe that never moved allows what the output allows} -body {
    char::DelayDone [feedback_delay_job 1e-11 1] {48 {1.8e-9 1.6e-9 4000 1e-11 0 0}}
    format %.4g [lindex [dict get $char::results(hb_xor_xnor2_1/tt) groups A>Z/fall fine 0 48] 3]
} -result 1.6e-10

test char-8.21 {a slope that is not a number fails} -body {
    char::DelayDone [feedback_delay_job 1e-11 1] {48 {1.8e-9 1.6e-9 4000 1e-11 nan 1e9}}
} -returnCodes error -match glob -result {char: hb_xor_xnor2_1/tt *: slope of xcell.xor is not a number: nan}

test char-8.23 {an energy run takes the largest step that its delay run's edges allowed} -body {
    char::DelayDone [feedback_delay_job 2e-11 2] {48 {1.8e-9 1.6e-9 400 2e-11 7.2e9 1e9}}
    set job [char::energy_job [dict create description $feedback_xor corner $typical_corner \
        netlist $feedback_xor_netlist ports [char::ports $feedback_xor_netlist hb_xor_xnor2_1]] A>Z/fall 0 {48} 1]
    format %.4g [dict get [first_point $job] step]
} -result 2.5e-11

# A straight ramp of 1.2 V in 1 ns, written as a source, must read 1.2 GV/s.
test char-8.24 {the slope lines read a known ramp} -body {
    set folder [file join [temporaryDirectory] slope]
    file mkdir $folder
    char::write_file [file join $folder .spiceinit] [char::spiceinit]
    char::write_file [file join $folder slope.sp] [join [list "* slope" \
        "vramp n 0 pwl(0 0 1n 0 2n 1.2 3n 1.2)" "rload n 0 1k" .control \
        "tran 10p 3n" {*}[char::slope_lines hb_rate n] {echo "RATE $&hb_rate"} .endc .end ""] \n]
    set output [exec sh -c {cd "$1" && ngspice -b slope.sp 2>&1} sh $folder]
    if {![regexp -line {^RATE (\S+)$} $output -> rate]} {
        error "no rate in: $output"
    }
    list [format %.4g $rate] [format %.4g [char::slope_edge 1.2 $rate]]
} -result {1.2e+09 6e-10}

proc capacitance_probe {pass} {
    global inverter typical_corner inverter_netlist
    char::capacitance_job [dict create description $inverter corner $typical_corner \
        netlist $inverter_netlist ports [char::ports $inverter_netlist hb_inv_1]] A $pass
}

test char-8.10 {a capacitance run whose output still moves 1.3 mV runs again, twice as long} -body {
    inverter_results
    set first [capacitance_probe 2]
    set again [lindex [char::CapacitanceDone $first {0 {-3e-15 1.1987 1.2} 1 {3e-15 0.0 0.0}}] 0]
    list [dict get $again pass] [format %.4g [expr {([dict get $again end] - [dict get $first end]) * 1e9}]]
} -result {3 2}

test char-8.11 {a capacitance run that has not settled after five runs fails} -body {
    inverter_results
    char::CapacitanceDone [capacitance_probe 5] {0 {-3e-15 1.1987 1.2} 1 {3e-15 0.0 0.0}}
} -returnCodes error -result {char: hb_inv_1/tt capacitance of A: not settled after 5 runs}

test char-8.13 {the fourth capacitance run that has not settled runs a fifth, 16 ns after the ramp} -body {
    inverter_results
    set again [lindex [char::CapacitanceDone [capacitance_probe 4] {0 {-3e-15 1.1987 1.2} 1 {3e-15 0.0 0.0}}] 0]
    list [dict get $again pass] [format %.4g [expr {([dict get $again end] - 10e-12 - [char::ramp 0.0966]) * 1e9}]]
} -result {5 16}

test char-8.12 {a capacitance run whose output moves 1.1 mV is settled} -body {
    inverter_results
    char::CapacitanceDone [capacitance_probe 3] {0 {-3e-15 1.1989 1.2} 1 {3e-15 0.0 0.0}}
    lmap value [dict get $char::results(hb_inv_1/tt) capacitance A rise] {format %.3f [expr {$value * 1e3}]}
} -result 2.500

proc energy_probe {pass} {
    global inverter typical_corner inverter_netlist
    char::energy_job [dict create description $inverter corner $typical_corner \
        netlist $inverter_netlist ports [char::ports $inverter_netlist hb_inv_1]] A>Y/rise 0 {0} $pass
}

test char-8.5 {an energy run whose output still moves 1.3 mV runs again, longer} -body {
    inverter_results
    set first [energy_probe 1]
    set again [char::EnergyDone $first {0 {-1e-14 -1e-15 1e-15 1.1987 1.2}}]
    set point [first_point [lindex $again 0]]
    list [dict get $point pass] [expr {[dict get $point end] > [dict get [first_point $first] end]}]
} -result {2 1}

test char-8.6 {an energy run that has not settled after three runs fails} -body {
    inverter_results
    char::EnergyDone [energy_probe 3] {0 {-1e-14 -1e-15 1e-15 1.1987 1.2}}
} -returnCodes error -match glob -result {char: hb_inv_1/tt energy * point 0: not settled after 3 runs}

test char-8.7 {an energy run whose output moves 1.1 mV is settled} -body {
    inverter_results
    char::EnergyDone [energy_probe 3] {0 {-1e-14 -1e-15 1e-15 1.1989 1.2}}
} -result {}

# A deck written by hand, apart from the characteriser, at a 1 ps step, at
# the largest load where a run that stops early would lose energy. A factor
# of 2 or a swapped edge lies far outside these bounds: at this point the
# falling edge gives 878 ps, 983 ps and -0.17 fJ.
test char-9.1 {one point of the typical Liberty against a second simulation} -body {
    if {![file isfile $typical_liberty]} {
        error "no $typical_liberty: run make first"
    }
    set deck [string map [list MODELS [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] \
        NETLIST $inverter_netlist] [read_bytes [file join $root tests cases hb_inv_1_point.sp]]]
    set folder [file join [temporaryDirectory] point]
    file mkdir $folder
    char::write_file [file join $folder .spiceinit] [char::spiceinit]
    char::write_file [file join $folder point.sp] $deck
    set output [exec sh -c {cd "$1" && ngspice -b point.sp 2>&1} sh $folder]
    regexp -line {^POINT (\S+) (\S+) (\S+) (\S+) (\S+)$} $output -> delay slew drawn internal settled

    set liberty [liberty::read $typical_liberty]
    set pin [dict get $liberty cells hb_inv_1 pins Y]
    set timing [lindex [dict get $pin timing] 0]
    set power [lindex [dict get $pin internal_power] 0]
    set table_delay [expr {[lindex [dict get $timing cell_rise values] 3 6] * 1e-9}]
    set table_slew [expr {[lindex [dict get $timing rise_transition values] 3 6] * 1e-9}]
    set table_energy [expr {[lindex [dict get $power rise_power values] 3 6] * 1e-12}]
    list [char::agrees $delay $table_delay] [char::agrees $slew $table_slew] \
        [expr {abs($table_energy - $internal) < 0.1 * abs($internal)}] \
        [expr {abs($drawn - 0.3e-12 * 1.2 * 1.2) < 0.02 * 0.3e-12 * 1.2 * 1.2}]
} -result {1 1 1 1}

# TWO OUTPUTS

test char-10.1 {a two-output cell watches both outputs and its probes inside the cell} -body {
    char::watched [dict create description $feedback_xor output ZN]
} -result {z zn xcell.xor xcell.xnor}

test char-10.2 {the energy deck of one output settles the other, unloaded, output too} -body {
    set job [dict create description $feedback_xor corner $typical_corner netlist $feedback_xor_netlist \
        ports {A B Z ZN VDD VSS} input A output Z edge rise out rise side {B 0} \
        points [list [dict create index 0 slew 0.0966 load 0.001 step 1e-12 end 1e-9 pass 1]]]
    set text [char::energy_body $job]
    list [regexp {find v\(zn\) at=} $text] [regexp {find v\(xcell\.xnor\) at=} $text] \
        [regexp {cload} [char::circuit $job]] [regexp {cload zn} [char::circuit $job]]
} -result {1 1 1 0}

# The step rule of the feedback XOR at the point where it is hardest, a slow
# input into a light load: each table entry against 1 ps runs of both of its
# side states, the slower of which the entry must be.
test char-10.3 {hb_xor_xnor2_1 A to Z at 2.5074 ns and 1 fF agrees with 1 ps runs} -body {
    if {![file isfile $typical_liberty] || ![file isfile $feedback_xor_netlist]} {
        error "no $typical_liberty or $feedback_xor_netlist: run make first"
    }
    set liberty [liberty::read $typical_liberty]
    set timing [lindex [dict get $liberty cells hb_xor_xnor2_1 pins Z timing] 0]
    set arc [lindex [cell::arcs $feedback_xor] 0]
    set verdicts [list [dict get $timing related_pin] [dict get $timing timing_sense]]
    foreach out {rise fall} {
        set slowest {}
        foreach case [dict get $arc cases] {
            if {[dict get $case out] ne $out} {
                continue
            }
            set point [lindex [char::grid_points] 42]
            dict set point step 1e-12
            set job [char::fixed_delay_job $feedback_xor $typical_corner $feedback_xor_netlist $case A Z [list $point]]
            set found [dict get [char::run_one $job [file join [temporaryDirectory] xor_$out]] 42]
            if {$slowest eq "" || [lindex $found 0] > [lindex $slowest 0]} {
                set slowest $found
            }
        }
        lassign $slowest delay slew
        set table_delay [expr {[lindex [dict get $timing cell_$out values] 6 0] * 1e-9}]
        set table_slew [expr {[lindex [dict get $timing ${out}_transition values] 6 0] * 1e-9}]
        lappend verdicts [char::agrees $delay $table_delay] [char::agrees $slew $table_slew]
    }
    set verdicts
} -result {A non_unate 1 1 1 1}

# TABLE ENTRIES AGAINST 1 PS RUNS
# Every sensitising case of an arc runs at the point with a fixed 1 ps step,
# and the slowest by delay, with its transition, must agree with the entry of
# the Liberty file that make built. The first five points are those of
# hb_xor_xnor2_1 where an input edge must start the feedback loop while a
# load holds the output back; the last three are the entries of the
# XOR-XNOR, the encoder and the selector that came closest to the allowance
# in the step study. The test files share one interpreter, so these globals
# take names of their own.
set fine_limits [file join $root signoff huddle_booth.limits.toml]

# Each point is {corner cell related pin out slew_index load_index}.
set fine_points {
    {tt hb_xor_xnor2_1 A Z fall 6 6}
    {ss hb_xor_xnor2_1 B ZN rise 6 6}
    {ss_cold hb_xor_xnor2_1 A Z fall 5 6}
    {ss_cold hb_xor_xnor2_1 B Z fall 5 6}
    {ss_cold hb_xor_xnor2_1 B ZN rise 6 0}
    {ss_cold hb_xor_xnor2_1 A Z fall 5 0}
    {tt hb_booth_enc_1 B1 SHIFT rise 6 2}
    {tt hb_booth_sel_1 SHIFT PP rise 5 1}
}

proc fine_done {point number job found} {
    global fine_runs
    dict set fine_runs $point $number [dict get $found [dict get $job indices]]
    return {}
}

# Runs every case of every point once, in parallel, and returns point ->
# {delay slew} of the slowest case.
proc fine_results {} {
    global fine_points fine_runs fine_limits root
    if {[info exists fine_runs]} {
        return [fine_slowest]
    }
    set fine_runs [dict create]
    set jobs {}
    foreach point $fine_points {
        lassign $point corner_name cell related pin out slew_index load_index
        set description [cell::read [file join $root cells $cell $cell.tcl]]
        set netlist [file join $root build extracted $cell.spice]
        if {![file isfile $netlist]} {
            error "no $netlist: run make first"
        }
        set grid_point [lindex [char::grid_points] [expr {$slew_index * [llength $char::loads] + $load_index}]]
        dict set grid_point step 1e-12
        set number 0
        foreach case [cell::cases $description $related $pin $out] {
            set job [char::fixed_delay_job $description [limits::corner $fine_limits $corner_name] $netlist \
                $case $related $pin [list $grid_point]]
            dict set job done [list ::fine_done $point $number]
            lappend jobs $job
            incr number
        }
    }
    char::run_pool $jobs [exec nproc] [file join [temporaryDirectory] fine]
    fine_slowest
}

proc fine_slowest {} {
    global fine_runs
    set result [dict create]
    dict for {point runs} $fine_runs {
        set candidates [dict create]
        dict for {number values} $runs {
            dict set candidates $number 0 $values
        }
        dict set result $point [dict get $runs [dict get [char::slowest $candidates] 0]]
    }
    return $result
}

# The delay and transition of a Liberty table entry, in seconds.
proc table_entry {point} {
    global root fine_limits
    lassign $point corner_name cell related pin out slew_index load_index
    set path [file join $root build lib [file tail [dict get [limits::corner $fine_limits $corner_name] lib]]]
    if {![file isfile $path]} {
        error "no $path: run make first"
    }
    set liberty [liberty::read $path]
    foreach timing [dict get $liberty cells $cell pins $pin timing] {
        if {[dict get $timing related_pin] eq $related} {
            return [list [expr {[lindex [dict get $timing cell_$out values] $slew_index $load_index] * 1e-9}] \
                [expr {[lindex [dict get $timing ${out}_transition values] $slew_index $load_index] * 1e-9}]]
        }
    }
    error "$cell has no timing of $pin on $related"
}

proc fine_test {number point} {
    lassign $point corner_name cell related pin out slew_index load_index
    test char-11.$number "$cell $related to $pin $out at $corner_name, [lindex $char::slews $slew_index] ns and [lindex $char::loads $load_index] pF, agrees with 1 ps runs" -body {
        lassign [dict get [fine_results] $point] delay slew
        lassign [table_entry $point] table_delay table_slew
        list [char::agrees $delay $table_delay] [char::agrees $slew $table_slew]
    } -result {1 1}
}

for {set fine_number 1} {$fine_number <= [llength $fine_points]} {incr fine_number} {
    fine_test $fine_number [lindex $fine_points [expr {$fine_number - 1}]]
}

foreach folder {pool fixed_rise fixed_fall point settle xor_rise xor_fall fine slope} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
