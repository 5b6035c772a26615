source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts compare.tcl]
source [file join $root scripts char liberty.tcl]

set typical [lindex [limits::corners [file join $root signoff huddle_booth.limits.toml]] 0]
set inverter [cell::read [file join $root cells hb_inv_1 hb_inv_1.tcl]]
set typical_liberty [file join $root build lib huddle_booth_typ_1p20V_25C.lib]
set probe_netlist [file join $root tests cases hb_probe.spice]
set probe [dict create name hb_probe role logic inputs {A B} outputs Y probes {} precharge {} \
    pins {A {direction input function {}} B {direction input function {}} Y {direction output function !A}}]

# The cell whose delay is held to its own Liberty at one point.
set liberty_cell hb_xor_xnor2_1

proc extracted {cell} {
    set path [file join $::root build extracted $cell.spice]
    if {![file isfile $path]} {
        error "no $path: run make first"
    }
    return $path
}

proc netlists {args} {
    set result [dict create]
    foreach cell $args {
        dict set result $cell [extracted $cell]
    }
    return $result
}

proc bench {name netlists inputs drive instances points} {
    dict create name $name corner $::typical netlists $netlists inputs $inputs drive $drive \
        instances $instances points $points
}

proc instance {cell description loaded {copies 1}} {
    dict create cell $cell description $description copies $copies loaded $loaded
}

# Points of one input's rise and fall with the other inputs at the given
# levels, numbered from zero.
proc edges {input side slew loads} {
    set points {}
    set index 0
    foreach load $loads {
        foreach edge {rise fall} {
            lappend points [compare::point $index $input $edge $side $slew $load]
            incr index
        }
    }
    return $points
}

proc result {bench index} {
    dict get $compare::results([compare::key $bench]) points $index
}

# VIEWS
set two_macros {VERSION 5.8 ;
SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite
MACRO hb_first
  CLASS CORE ;
  SIZE 1.44 BY 2.94 ;
END hb_first
MACRO hb_second
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 2.94 ;
END hb_second
END LIBRARY
}

test compare-1.1 {the SIZE of the named macro is read, not the site's or another macro's} -body {
    set path [makeFile $two_macros two.lef]
    list [compare::lef_size $path hb_second] [compare::lef_size $path hb_first]
} -result {{2.88 2.94} {1.44 2.94}}

test compare-1.2 {a missing LEF fails} -body {
    compare::lef_size [file join [temporaryDirectory] none.lef] hb_first
} -returnCodes error -match glob -result {compare: no LEF *none.lef}

test compare-1.3 {a garbled SIZE fails and names its line} -body {
    compare::lef_size [makeFile [string map {{SIZE 2.88 BY 2.94 ;} {SIZE 2.88 BY ;}} $two_macros] garbled.lef] hb_second
} -returnCodes error -match glob -result {compare: *garbled.lef line 13: SIZE of hb_second is not "SIZE width BY height ;": SIZE 2.88 BY ;}

test compare-1.4 {a SIZE without its semicolon fails} -body {
    compare::lef_size [makeFile [string map {{SIZE 1.44 BY 2.94 ;} {SIZE 1.44 BY 2.94}} $two_macros] open.lef] hb_first
} -returnCodes error -match glob -result {compare: *open.lef line 8: SIZE of hb_first is not *}

test compare-1.5 {a missing macro fails} -body {
    compare::lef_size [makeFile $two_macros two.lef] hb_third
} -returnCodes error -match glob -result {compare: *two.lef has no MACRO hb_third}

test compare-1.6 {a macro without SIZE fails} -body {
    compare::lef_size [makeFile [string map {{SIZE 1.44 BY 2.94 ;} {}} $two_macros] nosize.lef] hb_first
} -returnCodes error -match glob -result {compare: *nosize.lef: MACRO hb_first has no SIZE}

set two_subcircuits {.SUBCKT hb_small A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.68u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos
+ w=1.1u l=0.13u
.ENDS
.SUBCKT hb_large A B Y VDD VSS
*.PININFO A:I B:I Y:O
MN0 Y A n1 VSS sg13_lv_nmos w=0.68u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.68u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.1u l=0.13u
.ENDS
}

test compare-1.7 {devices are counted in the named subcircuit, continued lines once} -body {
    set path [makeFile $two_subcircuits two.cdl]
    list [compare::device_count $path hb_small] [compare::device_count $path hb_large]
} -result {2 3}

test compare-1.8 {our CDL and the kit's give the counts of their cells} -body {
    list [compare::device_count [file join $root cells hb_xor_xnor2_1 hb_xor_xnor2_1.cdl] hb_xor_xnor2_1] \
        [compare::device_count [compare::kit_file $compare::kit_cdl] sg13g2_xor2_1] \
        [compare::device_count [compare::kit_file $compare::kit_cdl] sg13g2_buf_1]
} -result {14 10 4}

test compare-1.9 {a missing subcircuit fails} -body {
    compare::device_count [makeFile $two_subcircuits two.cdl] hb_other
} -returnCodes error -match glob -result {compare: *two.cdl has no complete subcircuit hb_other}

test compare-1.10 {inputs on a drain or source are passed, gate inputs and outputs are not} -body {
    set path [makeFile ".subckt hb_pass A B S Y VDD VSS\nX0 n1 S A VSS sg13_lv_nmos w=0.5u l=0.13u\nX1 B S n1 VDD sg13_lv_pmos w=0.5u l=0.13u\nX2 Y n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n" pass.spice]
    compare::passed_pins $path hb_pass {A B S}
} -result {A B}

test compare-1.11 {the probe passes B only, and the kit's XOR passes nothing} -body {
    list [compare::passed_pins $probe_netlist hb_probe {A B}] \
        [compare::passed_pins [extracted sg13g2_xor2_1] sg13g2_xor2_1 {A B}]
} -result {B {}}

test compare-1.12 {an input that is not a port fails} -body {
    compare::passed_pins $probe_netlist hb_probe {A C}
} -returnCodes error -match glob -result {compare: input C of hb_probe is not a port in *hb_probe.spice}

# PICKS
test compare-2.1 {the largest and the mean are the same in either order} -body {
    list [compare::largest {1.0 3.0 2.0}] [compare::largest {2.0 3.0 1.0}] \
        [compare::mean {1.0 2.0 6.0}] [compare::mean {6.0 2.0 1.0}]
} -result {3.0 3.0 3.0 3.0}

test compare-2.2 {nothing to average or pick fails} -body {
    list [catch {compare::mean {}} first] $first [catch {compare::largest {}} second] $second
} -result {1 {compare: no values to average} 1 {compare: no values to pick from}}

test compare-2.3 {the summary picks the largest energy and the worst delay in either order} -body {
    set figures [dict create energies {10e-15 30e-15} flows {-2e-15 5e-15} delays {200e-12 100e-12}]
    set reversed [dict map {key values} $figures {lreverse $values}]
    lmap summary [list [compare::summary $figures] [compare::summary $reversed]] {
        list [dict get $summary energy_largest] [dict get $summary flow_largest] \
            [dict get $summary delay_worst] [format %.3g [dict get $summary delay_mean]]
    }
} -result {{30e-15 5e-15 200e-12 1.5e-10} {30e-15 5e-15 200e-12 1.5e-10}}

# The first row is further past its limit of 5 ps than the second is past
# its limit of 50 ps, though its difference is smaller.
test compare-2.4 {the worst effect is the largest share of its limit, in either order} -body {
    set rows [list [dict create name near delay 100e-12 difference 6e-12] \
        [dict create name far delay 1000e-12 difference 40e-12]]
    list [dict get [compare::worst_effect $rows] name] [dict get [compare::worst_effect [lreverse $rows]] name]
} -result {near near}

test compare-2.5 {an output that fails is worse than any delay, in either order} -body {
    set rows [list [dict create name slow delay 100e-12 difference 90e-12] \
        [dict create name stuck delay 100e-12 difference Inf]]
    list [dict get [compare::worst_effect $rows] name] [dict get [compare::worst_effect [lreverse $rows]] name]
} -result {stuck stuck}

test compare-2.6 {a tie goes to the first row} -body {
    set rows [list [dict create name one delay 100e-12 difference 4e-12] \
        [dict create name two delay 100e-12 difference 4e-12]]
    list [dict get [compare::worst_effect $rows] name] [dict get [compare::worst_effect [lreverse $rows]] name]
} -result {one two}

test compare-2.7 {no rows to judge fails} -body {
    compare::worst_effect {}
} -returnCodes error -result {compare: no driver effect to judge}

# LIMITS
test compare-3.1 {at 100 ps the limit is 5 ps} -body {
    list [compare::absorbed 100e-12 4.99e-12] [compare::absorbed 100e-12 5.01e-12]
} -result {1 0}

test compare-3.2 {at 20 ps the limit is 2 ps} -body {
    list [compare::absorbed 20e-12 1.99e-12] [compare::absorbed 20e-12 2.01e-12]
} -result {1 0}

test compare-3.3 {a driver that speeds the arc up is absorbed} -body {
    compare::absorbed 100e-12 -30e-12
} -result 1

proc effect_row {copies difference side levels} {
    set driven [expr {$difference == Inf ? Inf : 100e-12 + $difference}]
    dict create role side corner tt corner_vdd 1.2 related A edge rise pin Z out rise side $side slew 0.0966 load 0.0234 \
        copies $copies delay 100e-12 driven $driven difference $difference energy 1e-15 levels $levels
}

# One row for each number of cells on the inverter, from copies -> difference.
proc effect_rows {differences {side {B 0}}} {
    set rows {}
    dict for {copies difference} $differences {
        lappend rows [effect_row $copies $difference $side [expr {$difference == Inf ? {B 0.377} : {B 0.0}}]]
    }
    return $rows
}

set run {command {tclsh scripts/compare.tcl} commit abc1234}
set pair [dict create name hb_pair inputs {A B} outputs {Z ZN} probes {} precharge {} \
    pins {A {direction input function {}} B {direction input function {}} Z {direction output function A^B} ZN {direction output function !(A^B)}}]

test compare-3.4 {just inside the limit the text says the block can absorb it} -body {
    set text [compare::effect_text $run $pair {B} [effect_rows {1 4.99e-12 2 4.9e-12 3 4.9e-12 4 4.9e-12}] [list $typical]]
    list [string match "*With one cell on the inverter the worst effect is +5.0 ps on 100.0 ps (+5.0%)*against a limit of 5.0 ps there. The block can absorb this driver effect, and B needs no buffer*" $text] \
        [string match "*cannot*" $text] \
        [string match {*| A to Z | rise | B = 0 | 0.0966 | 0.0234 | 100.0 | 105.0 | +5.0 | +5.0 | +4.9 | +4.9 | +4.9 | 1.0 |*} $text]
} -result {1 0 1}

test compare-3.5 {just past the limit the text says the block cannot absorb it} -body {
    set text [compare::effect_text $run $pair {B} [effect_rows {1 4.9e-12 2 4.9e-12 3 4.9e-12 4 5.01e-12}] [list $typical]]
    string match "*With 4 cells on the inverter it is +5.0 ps on 100.0 ps (+5.0%)*. The block cannot absorb this driver effect, and B must be buffered*" $text
} -result 1

test compare-3.6 {an output that fails is reported with the level its pin is held at} -body {
    set rows [concat [effect_rows {1 4.9e-12 2 4.9e-12 3 4.9e-12 4 Inf}] [effect_rows {1 1e-12 2 1e-12 3 Inf 4 Inf} {B 1}]]
    set text [compare::effect_text $run $pair {B} $rows [list $typical]]
    list [string match "*(\"fails\" below) in 1 of the 2 cases with 3 cells on the inverter and in all 2 cases with 4 cells on the inverter, because*(B at 0.38 V).*The block cannot absorb this driver effect*" $text] \
        [string match {*| 104.9 | +4.9 | +4.9 | +4.9 | +4.9 | fails | 1.0 |*} $text]
} -result {1 1}

test compare-3.7 {a one-cell row with no row for more cells beside it fails} -body {
    compare::effect_text $run $pair {B} [effect_rows {1 4.9e-12}] [list $typical]
} -returnCodes error -result {compare: no 2 cells result beside A to Z at tt}

test compare-3.8 {the summary names the fewest cells that fail, in either order} -body {
    set rows [concat [effect_rows {1 4.9e-12 2 4.9e-12 3 Inf 4 Inf}] [effect_rows {1 8e-12 2 4.9e-12 3 4.9e-12 4 Inf} {B 1}]]
    lmap order [list $rows [lreverse $rows]] {
        string match "*adds up to +8.0 ps (+8.0%) to an arc with one cell on the driver, and with 3 or more cells on one driver*fails.*" \
            [compare::effect_summary $order]
    }
} -result {1 1}

test compare-3.10 {a driver-effect bench without its results fails} -body {
    set benches [compare::effect_benches $probe $typical [dict create hb_probe $probe_netlist hb_inv_1 none.spice] {B}]
    array unset compare::results
    foreach bench $benches {
        set compare::results([compare::key $bench]) [dict create points {}]
    }
    compare::effect_rows $benches
} -returnCodes error -result {compare: hb_probe A>Y side inverter x1 at tt has no result for point 0}

proc edge_row {related edge side driven} {
    dict create role side corner tt copies 3 slew 0.0966 load 0.0234 related $related edge $edge side $side \
        driven $driven difference 0.0
}

# A = 0, B = 1 is entered by A falling and by B rising, and both fail; A = 0,
# B = 0 is entered by A falling, which works.
test compare-3.9 {a case fails where every edge into its starting state fails, in either order} -body {
    set rows [list [edge_row A rise {B 1} 1e-10] [edge_row A fall {B 1} Inf] [edge_row B rise {A 0} Inf] \
        [edge_row A rise {B 0} 1e-10] [edge_row A fall {B 0} 1e-10]]
    lmap order [list $rows [lreverse $rows]] {
        lmap row [compare::unreachable $order] {
            if {![dict exists $row unreached]} continue
            list [dict get $row related] [dict get $row edge] [dict get $row side] [dict get $row driven]
        }
    }
} -result {{{A rise {B 1} Inf}} {{A rise {B 1} Inf}}}

# ENERGY BY HAND
# 0.36 pJ drawn; 50 pW for 1 ns and 100 pW for 9 ns are 0.95 aJ.
test compare-4.1 {the energy is the charge of every supply at VDD less the static power} -body {
    format %.7e [compare::transition_energy 1.2 {-0.2e-12 -0.1e-12} 50e-12 100e-12 1e-9 10e-9]
} -result 3.5999905e-13

test compare-4.2 {the static power before and after the edge is not swapped} -body {
    format %.3e [compare::transition_energy 1.2 {0 0} 100e-12 50e-12 1e-9 10e-9]
} -result -5.500e-19

test compare-4.3 {states are numbered with the first input as the most significant bit} -body {
    list [compare::state_code {A B} {A 1 B 0}] [compare::state_code {A B} {B 1 A 0}]
} -result {2 1}

# BENCHES AND DECKS
test compare-5.1 {every single-input transition from every state, once each} -body {
    set points [compare::transitions {A B} 0.0966 {0.0234}]
    set seen [lmap point $points {list [compare::before $point] [dict get $point input]}]
    list [llength $points] [llength [lsort -unique $seen]] [dict get [lindex $points 3] edge] [dict get [lindex $points 3] side]
} -result {8 8 fall {A 0}}

test compare-5.2 {an inverting driver takes the complement of the logic level} -body {
    compare::source_levels [dict create drive {A inverter B ideal C buffer}] {A 1 B 1 C 0}
} -result {A 0 B 1 C 0}

test compare-5.3 {a missing netlist fails} -body {
    compare::transition_job [bench missing [dict create hb_inv_1 [file join [temporaryDirectory] none.spice]] \
        A {A ideal} [list [instance hb_inv_1 $inverter Y]] [edges A {} 0.0966 0.0234]] \
        [edges A {} 0.0966 0.0234]
} -returnCodes error -match glob -result {compare: no extracted netlist *none.spice}

test compare-5.4 {a switching input on an inverting driver is refused} -body {
    compare::transition_job [bench refused [netlists hb_inv_1] A {A inverter} \
        [list [instance hb_inv_1 $inverter Y]] {}] [edges A {} 0.0966 0.0234]
} -returnCodes error -result {compare: switching input A of refused has an inverting driver}

proc reader_job {} {
    global inverter
    compare::transition_job [bench reader [netlists hb_inv_1 sg13g2_buf_1] A {A buffer} \
        [list [instance hb_inv_1 $inverter Y]] {}] [edges A {} 0.0966 0.0234]
}

# Fields: delay and slew of Y, the buffer's and the cell's charge, the flow
# into A, then A, the buffer's output and Y at 90% and 100% of the run.
set reader_output {
Note: No compatibility mode selected!
Circuit: * transitions of reader at tt
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
HB transition 0 1.1E-10 9E-11 -2E-14 -3E-14 1E-15 1.2 1.2 1.2 1.2 0 0
HB transition 1 1.2E-10 9E-11 -2E-14 -3E-14 -1E-15 0 0 0 0 1.2 1.2
Note: Simulation executed from .control section 
}

test compare-5.5 {routine output reads} -body {
    set job [reader_job]
    dict keys [char::read_output $reader_output [dict get $job kind] [dict get $job fields] [dict get $job indices]]
} -result {0 1}

test compare-5.6 {an unparsed ngspice line fails} -body {
    set job [reader_job]
    char::read_output "$reader_output\nWarning: vmeter_a: no DC value, transient time 0 value used\n" \
        [dict get $job kind] [dict get $job fields] [dict get $job indices]
} -returnCodes error -match glob -result {char: ngspice line *: Warning: vmeter_a*}

test compare-5.7 {a result line with a field missing fails} -body {
    set job [reader_job]
    char::read_output [string map {{1.2E-10 9E-11} {1.2E-10}} $reader_output] \
        [dict get $job kind] [dict get $job fields] [dict get $job indices]
} -returnCodes error -match glob -result {char: unreadable result line *: HB transition 1 *}

proc done {job values} {
    array unset compare::results
    set compare::results([compare::key $job]) [dict create points {}]
    compare::TransitionDone $job $values
}

# The run's step is 16.1 ps, so ten steps are 161 ps of output slew.
test compare-5.8 {an output edge of exactly ten steps is kept, one just under runs again finer} -body {
    set job [reader_job]
    set kept [done $job {0 {1.1e-10 1.61e-10 -2e-14 -3e-14 1e-15 1.2 1.2 1.2 1.2 0 0} 1 {1.2e-10 1.61e-10 -2e-14 -3e-14 -1e-15 0 0 0 0 1.2 1.2}}]
    set again [done $job {0 {1.1e-10 1.6e-10 -2e-14 -3e-14 1e-15 1.2 1.2 1.2 1.2 0 0} 1 {1.2e-10 1.61e-10 -2e-14 -3e-14 -1e-15 0 0 0 0 1.2 1.2}}]
    set point [lindex [dict get [lindex $again 0] points] 0]
    list [llength $kept] [llength [dict get [lindex $again 0] points]] [dict get $point pass] \
        [format %.4g [expr {[dict get $point step] * 1e12}]]
} -result {0 1 2 12.8}

test compare-5.9 {an output edge still under ten steps after five runs fails} -body {
    set job [reader_job]
    dict set job points [lmap point [dict get $job points] {dict set point pass 5}]
    done $job {0 {1.1e-10 1.6e-10 -2e-14 -3e-14 1e-15 1.2 1.2 1.2 1.2 0 0} 1 {1.2e-10 1.61e-10 -2e-14 -3e-14 -1e-15 0 0 0 0 1.2 1.2}}
} -returnCodes error -result {compare: transitions of reader at tt point 0: output edge of 1.6e-10 s still under 10 steps after 5 runs}

# At 1.2 V the settling allowance is 1.2 mV.
test compare-5.10 {an output that moves 1.1 mV is settled, 1.3 mV runs again longer} -body {
    set job [reader_job]
    set kept [done $job {0 {1.1e-10 1.7e-10 -2e-14 -3e-14 1e-15 1.2 1.2 1.2 1.2 0.0011 0} 1 {1.2e-10 1.7e-10 -2e-14 -3e-14 -1e-15 0 0 0 0 1.2 1.2}}]
    set again [done $job {0 {1.1e-10 1.7e-10 -2e-14 -3e-14 1e-15 1.2 1.2 1.2 1.2 0.0013 0} 1 {1.2e-10 1.7e-10 -2e-14 -3e-14 -1e-15 0 0 0 0 1.2 1.2}}]
    set point [lindex [dict get [lindex $again 0] points] 0]
    list [llength $kept] [dict get $point settle] [expr {[compare::end_time $point] > 19e-9}]
} -result {0 2 1}

test compare-5.11 {an output that has not settled after three runs fails} -body {
    set job [reader_job]
    dict set job points [lmap point [dict get $job points] {dict set point settle 3}]
    done $job {0 {1.1e-10 1.7e-10 -2e-14 -3e-14 1e-15 1.2 1.2 1.2 1.2 0.0013 0} 1 {1.2e-10 1.7e-10 -2e-14 -3e-14 -1e-15 0 0 0 0 1.2 1.2}}
} -returnCodes error -result {compare: transitions of reader at tt point 0: not settled after 3 runs}

test compare-5.12 {an output that settles without switching fails, unless drivers are contested} -body {
    set job [reader_job]
    set values {0 {-1 -1 -2e-14 -3e-14 1e-15 1.2 1.2 1.2 1.2 1.2 1.2} 1 {1.2e-10 1.7e-10 -2e-14 -3e-14 -1e-15 0 0 0 0 1.2 1.2}}
    set refused [catch {done $job $values} message]
    done [dict replace $job contested 1] $values
    list $refused $message [dict get [result $job 0] stuck]
} -result {1 {compare: transitions of reader at tt point 0: c1_1_y settled without switching} c1_1_y}

test compare-5.13 {a pin that ends at the wrong rail fails} -body {
    done [reader_job] {0 {1.1e-10 1.7e-10 -2e-14 -3e-14 1e-15 1.2 0.01 1.2 1.2 0 0} 1 {1.2e-10 1.7e-10 -2e-14 -3e-14 -1e-15 0 0 0 0 1.2 1.2}}
} -returnCodes error -result {compare: transitions of reader at tt point 0: pin A ends at the wrong rail, 0.01 V}

# RUN NAME
test compare-5.16 {the commit is marked where anything but the generated files has changed} -body {
    set folder [file join [temporaryDirectory] repository]
    file delete -force $folder
    file mkdir $folder
    set git [list git -C $folder -c user.name=test -c user.email=test@localhost]
    exec {*}$git init -q
    char::write_file [file join $folder source.tcl] "set a 1\n"
    char::write_file [file join $folder generated.md] "old\n"
    exec {*}$git add source.tcl generated.md
    exec {*}$git commit -q -m first
    set here [pwd]
    cd $folder
    set names {}
    try {
        set clean [compare::revision generated.md]
        char::write_file generated.md "new\n"
        lappend names [expr {[compare::revision generated.md] eq $clean}]
        char::write_file source.tcl "set a 2\n"
        lappend names [string match "* + local changes" [compare::revision generated.md]]
    } finally {
        cd $here
        file delete -force $folder
    }
    list [regexp {^[0-9a-f]{7,}$} $clean] {*}$names
} -result {1 1 1}

# DOCUMENT SECTION
lassign [compare::markers hb_first] first_start first_end
lassign [compare::markers hb_second] second_start second_end
set hand "# Cells\n\nHand text.\n\n$first_start\nold figures\n$first_end\n\n$second_start\nsecond figures\n$second_end\n\nMore hand text.\n"

test compare-5.14 {only the text between the named cell's markers is replaced} -body {
    set text [compare::replace_section $hand hb_first "new figures"]
    list [string map [list "new figures" "old figures"] $text] [string first "old figures" $text] \
        [string first "second figures" $text] [string first "second figures" [compare::replace_section $hand hb_second x]]
} -result [list $hand -1 [string first "second figures" $hand] -1]

test compare-5.15 {a missing, doubled or reversed marker fails} -body {
    list [catch {compare::replace_section [string map [list $first_end ""] $hand] hb_first x} first] $first \
        [catch {compare::replace_section "$hand$first_start\n" hb_first x} second] $second \
        [catch {compare::replace_section "$first_end\n$first_start\n" hb_first x} third] $third \
        [catch {compare::replace_section $hand hb_third x} fourth] $fourth
} -result {1 {compare: the driver-effect markers of hb_first are missing} 1 {compare: a driver-effect marker of hb_first is given twice} 1 {compare: the driver-effect markers of hb_first are out of order} 1 {compare: the driver-effect markers of hb_third are missing}}

test compare-5.17 {a cell whose name begins another's has markers of its own} -body {
    set text [string map [list hb_first hb_first_2] $hand]
    list [catch {compare::replace_section $text hb_first x} message] $message
} -result {1 {compare: the driver-effect markers of hb_first are missing}}

# SWITCHING PINS AND REFERENCES
set selector [cell::read [file join $root cells hb_booth_sel_1 hb_booth_sel_1.tcl]]
set encoder [cell::read [file join $root cells hb_booth_enc_1 hb_booth_enc_1.tcl]]
set pass_netlist [file join $root tests cases hb_pass.spice]

proc pass_cell {{name hb_pass}} {
    dict create name $name role logic inputs A outputs Y probes {} precharge {} \
        pins {A {direction input function {}} Y {direction output function !A}}
}

proc pass_benches {{name hb_pass}} {
    compare::effect_benches [pass_cell $name] $::typical \
        [dict merge [netlists hb_inv_1] [list $name $::pass_netlist]] {A}
}

proc role_bench {benches role copies} {
    foreach bench $benches {
        if {[dict get $bench role] eq $role && [dict get $bench copies] == $copies} {
            return $bench
        }
    }
    error "no $role bench with $copies copies"
}

test compare-7.1 {the selector's arcs get side benches wherever a side input is passed, and switching benches from X, XL and NEG only} -body {
    set benches [compare::effect_benches $selector $typical {} {NEG X XL}]
    set roles [dict create]
    foreach bench $benches {
        dict incr roles [dict get $bench role]
    }
    set switching [lmap bench $benches {
        if {[dict get $bench role] ne "switching" || [dict get $bench copies] != 1} continue
        list [dict get $bench arc related] [dict filter [dict get $bench drive] value inverter] [dict get $bench origin]
    }]
    set side [lmap bench $benches {
        if {[dict get $bench role] ne "side" || [dict get $bench copies] != 4} continue
        list [dict get $bench arc related] [dict keys [dict filter [dict get $bench drive] value inverter]]
    }]
    list $roles $switching $side [llength [compare::effect_benches $encoder $typical {} {}]]
} -result {{ideal 5 side 20 switching 12} {{X {X inverter} pin} {XL {XL inverter} pin} {NEG {NEG inverter} pin}} {{X {XL NEG}} {XL {X NEG}} {NEG {X XL}} {SHIFT {X XL NEG}} {ZERO {X XL NEG}}} 0}

test compare-7.2 {a switching bench ramps the inverter's input the other way and times the delay and the slew at the pin} -body {
    set bench [role_bench [pass_benches] switching 1]
    set point [lindex [dict get $bench points] 0]
    set text [dict get [compare::transition_job $bench [list $point]] text]
    list [dict get $point edge] [regexp {alter @vin_a\[pulse\] = \[ 1.2 0 } $text] \
        [regexp {trig v\(a\) val=0.6 rise=1 targ v\(c1_1_y\) val=0.6 fall=1} $text] \
        [regexp {meas tran hb_pin_slew trig v\(a\) val=0.24 rise=1 targ v\(a\) val=0.96 rise=1} $text] \
        [regexp {a_source} [lindex [regexp -all -inline {meas tran hb_delay\S* [^\n]*} $text] 0]]
} -result {rise 1 1 1 0}

# Fields: delay and slew of Y, the inverter's and the cell's charge, the
# flow into A, A, the inverter's output and Y at 90% and 100% of the run,
# and the pin's slew. The point's step is 3.1 ps, so ten steps are 31 ps.
proc switching_values {pin_slew} {
    list 0 [list 1e-10 5e-11 -1e-14 -1e-14 1e-15 1.2 1.2 1.2 1.2 0 0 $pin_slew]
}

proc switching_job {} {
    set bench [role_bench [pass_benches] switching 1]
    compare::transition_job $bench [lrange [dict get $bench points] 0 0]
}

test compare-7.3 {a pin edge of ten steps is kept with its slew, one just under runs again finer} -body {
    set job [switching_job]
    set step [dict get [lindex [dict get $job points] 0] step]
    set kept [done $job [switching_values [expr {10 * $step}]]]
    set slew [dict get [result $job 0] pin_slew]
    set again [done $job [switching_values [expr {10 * $step * 0.999}]]]
    list [llength $kept] [expr {$slew == 10 * $step}] [llength $again] [dict get [lindex [dict get [lindex $again 0] points] 0] pass]
} -result {0 1 1 2}

test compare-7.4 {a pin slew of zero fails, and so does a result line without it} -body {
    set job [switching_job]
    list [catch {done $job [switching_values 0]} first] $first \
        [catch {char::read_output "HB transition 0 [lrange [lindex [switching_values 3e-11] 1] 0 end-1]\n" \
            [dict get $job kind] [dict get $job fields] [dict get $job indices]} second] $second
} -result {1 {compare: transitions of hb_pass A>Y switching inverter x1 at tt point 0: pin slew 0 at A} 1 {char: unreadable result line 1: HB transition 0 1e-10 5e-11 -1e-14 -1e-14 1e-15 1.2 1.2 1.2 1.2 0 0}}

# Results for every point of a bench: the delay of Y, and the flow into A
# and the pin slew where given.
proc fake_results {bench delay {flow 0.0} {pin_slew ""}} {
    set compare::results([compare::key $bench]) [dict create points {}]
    foreach point [dict get $bench points] {
        dict set compare::results([compare::key $bench]) points [dict get $point index] \
            [dict create point $point delays [dict create c1_1_y $delay] stuck {} charges {} \
                flows [dict create A $flow] levels [dict create A 1.2] end 1e-8 pin_slew $pin_slew]
    }
}

test compare-7.5 {a reference takes the pin's slew in ns, ideal sources and one copy} -body {
    array unset compare::results
    set switching [role_bench [pass_benches] switching 3]
    fake_results $switching 1e-10 0.0 4.2e-11
    set reference [lindex [compare::reference_benches [list $switching]] 0]
    list [dict get $reference role] [dict get $reference drive] [dict get $reference origin] \
        [dict get [lindex [dict get $reference instances] 0] copies] [dict exists $reference contested] \
        [lsort -unique [lmap point [dict get $reference points] {dict get $point slew}]] \
        [expr {[dict get [lindex [dict get $reference points] 0] step] == [char::ramp 0.042] / $char::ramp_steps}]
} -result {reference {A ideal} pin 1 0 0.042 1}

test compare-7.6 {a reference without its switching result or its pin slew fails} -body {
    array unset compare::results
    set switching [role_bench [pass_benches] switching 1]
    set first [list [catch {compare::reference_benches [list $switching]} message] $message]
    fake_results $switching 1e-10 0.0 ""
    list {*}$first [catch {compare::reference_benches [list $switching]} message] $message
} -result {1 {compare: hb_pass A>Y switching inverter x1 at tt has no result for point 0} 1 {compare: hb_pass A>Y switching inverter x1 at tt point 0 has no pin slew}}

# The ideal run gives 300 ps and 7 fJ, the reference at the pin's slew
# 200 ps, and the inverter 230 ps with one cell and 260 ps with four.
test compare-7.7 {a switching row is timed against its reference, with the ideal delay and energy beside it} -body {
    array unset compare::results
    set benches [pass_benches]
    fake_results [role_bench $benches ideal 1] 300e-12 7e-15
    foreach copies {1 2 3 4} {
        fake_results [role_bench $benches switching $copies] [expr {200e-12 + 30e-12 * ($copies == 1 ? 1 : $copies - 1) }] 0.0 3e-11
    }
    set references [compare::reference_benches $benches]
    foreach reference $references {
        fake_results $reference 200e-12
    }
    set rows [compare::effect_rows [concat $benches $references]]
    set first [lindex $rows 0]
    list [llength $rows] [dict get $first role] [dict get $first delay] [dict get $first nominal] [dict get $first driven] \
        [format %.3g [dict get $first difference]] [dict get $first energy] [dict get $first pin_slew] \
        [format %.3g [dict get [lindex $rows end] difference]]
} -result {24 switching 200e-12 300e-12 2.3e-10 3e-11 7e-15 3e-11 9e-11}

test compare-7.8 {a switching bench without its reference fails} -body {
    array unset compare::results
    set benches [pass_benches]
    foreach bench $benches {
        fake_results $bench 200e-12 0.0 3e-11
    }
    compare::effect_rows $benches
} -returnCodes error -result {compare: no reference bench beside hb_pass A>Y switching inverter x1 at tt}

proc switching_row {related copies difference} {
    set driven [expr {$difference == Inf ? Inf : 100e-12 + $difference}]
    dict create role switching corner tt corner_vdd 1.2 related $related edge rise pin PP out rise side {ZERO 0} \
        slew 0.0966 load 0.0234 copies $copies delay 100e-12 nominal 120e-12 pin_slew 3.8e-11 driven $driven \
        difference $difference energy 6e-15 levels [list $related 1.2]
}

set selector_inputs {X XL NEG SHIFT ZERO}

test compare-7.9 {the verdict names the pins past their limit in the order of the inputs, for rows in either order} -body {
    set rows [list [switching_row NEG 1 5.01e-12] [switching_row XL 1 4.99e-12] [switching_row X 1 6e-12] \
        [switching_row X 2 4e-12] [switching_row XL 2 4e-12] [switching_row NEG 2 4e-12]]
    lmap order [list $rows [lreverse $rows]] {
        regexp -inline {The block [^.]*\.} [compare::effect_verdict $order $selector_inputs]
    }
} -result {{{The block cannot absorb this driver effect, and X and NEG must be buffered inside the cell.}} {{The block cannot absorb this driver effect, and X and NEG must be buffered inside the cell.}}}

test compare-7.10 {just inside every limit the verdict names every driven pin as needing no buffer} -body {
    set rows [list [switching_row NEG 1 4.99e-12] [switching_row XL 1 2e-12] [switching_row X 1 -6e-12]]
    list [regexp -inline {The block [^.]*\.} [compare::effect_verdict $rows $selector_inputs]] \
        [regexp -inline {The block [^.]*\.} [compare::effect_verdict [lrange $rows 0 0] $selector_inputs]]
} -result {{{The block can absorb this driver effect, and X, XL and NEG need no buffer inside the cell for it.}} {{The block can absorb this driver effect, and NEG needs no buffer inside the cell for it.}}}

test compare-7.11 {the selector's text fits a one-output cell and gives the switching columns} -body {
    set rows {}
    foreach copies {1 2 3 4} {
        lappend rows [switching_row X $copies 4e-12] [effect_row $copies 1e-12 {X 0} {XL 0.0}]
    }
    set rows [lmap row $rows {dict replace $row pin PP}]
    set text [compare::effect_text $run $selector {NEG X XL} $rows [list $typical]]
    list [string match "*X, XL and NEG of `hb_booth_sel_1` feed pass-device diffusion in its extracted netlist.*" $text] \
        [string match "*`PP` carries the load of the row.*" $text] \
        [string match -nocase "*both inputs*" $text] [string match "*other output*" $text] \
        [string match "*#### Passed side pins*#### Passed switching pins*For the arcs from X the switching pin*" $text] \
        [string match {*| X to PP | rise | ZERO = 0 | 0.0966 | 0.0234 | 0.0380 | 120.0 | 100.0 | 104.0 | +4.0 | +4.0 | +4.0 | +4.0 | +4.0 | 6.0 |*} $text]
} -result {1 1 0 0 1 1}

test compare-7.12 {a two-output cell's text says the other output is unloaded, a three-output cell's the others} -body {
    set rows [effect_rows {1 1e-12 2 1e-12 3 1e-12 4 1e-12}]
    set triple [dict replace $pair outputs {Z ZN Y}]
    list [string match "*The arc's output carries the load of the row, and the other output is unloaded.*" \
            [compare::effect_text $run $pair {B} $rows [list $typical]]] \
        [string match "*the other outputs are unloaded.*" [compare::effect_text $run $triple {B} $rows [list $typical]]]
} -result {1 1}

test compare-7.13 {passed pins without rows, or rows without passed pins, fail} -body {
    set rows [effect_rows {1 1e-12 2 1e-12 3 1e-12 4 1e-12}]
    list [catch {compare::effect_text $run $pair {B} {} [list $typical]} first] $first \
        [catch {compare::effect_text $run $pair {} $rows [list $typical]} second] $second
} -result {1 {compare: no driver-effect rows for hb_pair, whose B feeds pass-device diffusion} 1 {compare: driver-effect rows for hb_pair, which has no passed input}}

test compare-7.14 {names are joined with commas and a last "and"} -body {
    list [compare::names_text {}] [compare::names_text {A}] [compare::names_text {A B}] [compare::names_text {X XL NEG}]
} -result {{} A {A and B} {X, XL and NEG}}

# SIMULATION
# These run ngspice on the netlists that signoff extract writes, so make
# must have been run first.

# A harness delay against the Liberty at 0.0966 ns and 23.4 fF, the slowest
# side state for each output edge. On hb_xor_xnor2_1 A to Z the two edges
# are 211 and 404 ps there at tt, and on hb_inv_1 they differ by 7%, so 2%
# catches a swapped edge as well as a factor of 2.
test compare-6.1 "the delay of $liberty_cell from an ideal source agrees with its Liberty" -body {
    if {![file isfile $typical_liberty]} {
        error "no $typical_liberty: run make first"
    }
    set description [cell::read [file join $root cells $liberty_cell $liberty_cell.tcl]]
    set arc [lindex [cell::arcs $description] 0]
    set related [dict get $arc related]
    set output [dict get $arc pin]
    set points {}
    foreach case [dict get $arc cases] {
        lappend points [compare::point [llength $points] $related [dict get $case edge] [dict get $case side] 0.0966 0.0234]
    }
    set drive [dict create]
    foreach input [dict get $description inputs] {
        dict set drive $input ideal
    }
    set bench [bench liberty [netlists $liberty_cell] [dict get $description inputs] $drive \
        [list [instance $liberty_cell $description $output]] $points]
    compare::run [list $bench] {} 3 [file join [temporaryDirectory] liberty]

    set liberty [liberty::read $typical_liberty]
    set timing {}
    foreach group [dict get $liberty cells $liberty_cell pins $output timing] {
        if {[dict get $group related_pin] eq $related} {
            set timing $group
        }
    }
    set verdicts {}
    foreach out {rise fall} {
        set slowest 0
        foreach point $points case [dict get $arc cases] {
            if {[dict get $case out] eq $out} {
                set delay [dict get [result $bench [dict get $point index]] delays c1_1_[string tolower $output]]
                set slowest [expr {max($slowest, $delay)}]
            }
        }
        set table [dict get $timing cell_$out]
        set row [lsearch -exact [dict get $table index_1] 0.0966]
        set column [lsearch -exact [dict get $table index_2] 0.0234]
        set expected [expr {[lindex [dict get $table values] $row $column] * 1e-9}]
        lappend verdicts [expr {abs($slowest - $expected) <= 0.02 * $expected}]
    }
    set verdicts
} -result {1 1}

# E(0.3 pF) - E(0.001 pF) is 0.299 pF * VDD^2 = 430.6 fJ where the output
# rises, and close to nothing where it falls.
test compare-6.2 {a load's energy against a hand calculation, on both edges} -body {
    set bench [bench energy [netlists hb_inv_1 sg13g2_buf_1] A {A buffer} \
        [list [instance hb_inv_1 $inverter Y]] [edges A {} 0.0966 {0.3 0.001}]]
    compare::run [list $bench] [list $bench] 3 [file join [temporaryDirectory] energy]
    set heavy [dict get [compare::transition_figures $bench 0.3] energies]
    set light [dict get [compare::transition_figures $bench 0.001] energies]
    set hand [expr {0.299e-12 * 1.2 * 1.2}]
    set rising [expr {[lindex $heavy 1] - [lindex $light 1]}]
    set falling [expr {[lindex $heavy 0] - [lindex $light 0]}]
    list [expr {abs($rising - $hand) <= 0.1 * $hand}] [expr {abs($falling) <= 0.1 * $hand}]
} -result {1 1}

# 100 fF more on A takes half of C * VDD^2, 72 fJ, from the buffer as A
# rises and gives it back as A falls.
test compare-6.3 {the energy through a pin against a hand calculation, on both edges} -body {
    set plain [bench plain [netlists hb_inv_1 sg13g2_buf_1] A {A buffer} \
        [list [instance hb_inv_1 $inverter Y]] [edges A {} 0.0966 0.0234]]
    set loaded [bench loaded [dict merge [netlists hb_inv_1 sg13g2_buf_1] [list hb_probe $probe_netlist]] {A B} \
        {A buffer B ideal} [list [instance hb_probe $probe Y]] [edges A {B 0} 0.0966 0.0234]]
    compare::run [list $plain $loaded] {} 3 [file join [temporaryDirectory] flow]
    set hand [expr {0.5 * 0.1e-12 * 1.2 * 1.2}]
    set verdicts {}
    foreach index {0 1} sign {1 -1} {
        set extra [expr {[dict get [result $loaded $index] flows A] - [dict get [result $plain $index] flows A]}]
        lappend verdicts [expr {abs($extra - $sign * $hand) <= 0.1 * $hand}]
    }
    set verdicts
} -result {1 1}

# With B held high, 20 fF from B to Y takes C * VDD^2, 28.8 fJ, from B's
# source as Y falls and gives it back as Y rises; with B held low the source
# delivers nothing.
test compare-6.4 {the energy of a static passed input's source against a hand calculation} -body {
    set benches [compare::effect_benches $probe $typical \
        [dict merge [netlists hb_inv_1] [list hb_probe $probe_netlist]] {B}]
    set ideal [lindex $benches 0]
    set points {}
    foreach point [dict get $ideal points] {
        if {[dict get $point slew] == 0.0966} {
            lappend points $point
        }
    }
    dict set ideal points $points
    compare::run [list $ideal] {} 3 [file join [temporaryDirectory] source]
    set hand [expr {20e-15 * 1.2 * 1.2}]
    set verdicts [list [dict get $ideal role] [dict get $ideal copies]]
    foreach point [dict get $ideal points] {
        set energy [dict get [result $ideal [dict get $point index]] flows B]
        set expected [expr {[dict get $point side B] ? ([dict get $point edge] eq "rise" ? $hand : -$hand) : 0.0}]
        lappend verdicts [list [dict get $point side] [dict get $point edge] [expr {abs($energy - $expected) <= 0.1 * $hand}]]
    }
    set verdicts
} -result {ideal 1 {{B 0} rise 1} {{B 0} fall 1} {{B 1} rise 1} {{B 1} fall 1}}

# A deck written by hand at a 1 ps step, apart from the bench: the delay
# from the buffer's input and the energy of both supplies.
test compare-6.5 {the buffered delay and energy against a second simulation} -body {
    set bench [bench buffered [netlists hb_inv_1 sg13g2_buf_1] A {A buffer} \
        [list [instance hb_inv_1 $inverter Y]] [edges A {} 0.0966 0.0234]]
    compare::run [list $bench] [list $bench] 3 [file join [temporaryDirectory] buffered]
    set figures [compare::transition_figures $bench 0.0234]

    set deck [string map [list MODELS [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] \
        BUFFER [extracted sg13g2_buf_1] INVERTER [extracted hb_inv_1]] \
        [read_bytes [file join $root tests cases buffered_inverter.sp]]]
    set folder [file join [temporaryDirectory] hand]
    file mkdir $folder
    char::write_file [file join $folder .spiceinit] [char::spiceinit]
    char::write_file [file join $folder hand.sp] $deck
    set output [exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b hand.sp 2>&1} sh $folder]
    if {![regexp -line {^POINT (\S+) (\S+)$} $output -> delay drawn]} {
        error "no POINT line in the hand deck's output:\n$output"
    }
    list [char::agrees $delay [lindex [dict get $figures delays] 0]] \
        [expr {abs([lindex [dict get $figures energies] 0] - $drawn) <= 0.02 * $drawn}]
} -result {1 1}

# A deck written by hand at a 1 ps step: the delay and slew at the pin with
# hb_inv_1 driving it, and the delay from an ideal ramp whose slew is the
# one the deck measured, in a second run. Timed from the inverter's input
# instead, or with the pin's edge swapped, the script's delay misses by far
# more than 1%.
proc switching_hand {reference_end} {
    global env root pass_netlist
    set deck [string map [list MODELS [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] \
        INVERTER [extracted hb_inv_1] PASS $pass_netlist REFERENCE_END $reference_end] \
        [read_bytes [file join $root tests cases switching_pin.sp]]]
    set folder [file join [temporaryDirectory] switching_hand]
    file mkdir $folder
    char::write_file [file join $folder .spiceinit] [char::spiceinit]
    char::write_file [file join $folder hand.sp] $deck
    set output [exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b hand.sp 2>&1} sh $folder]
    if {![regexp -line {^POINT (\S+) (\S+) (\S+)$} $output -> delay slew reference]} {
        error "no POINT line in the hand deck's output:\n$output"
    }
    list $delay $slew $reference
}

test compare-6.6 {the switching pin's delay, slew and reference against a second simulation} -body {
    set benches [pass_benches]
    set switching [role_bench $benches switching 1]
    set points {}
    foreach point [dict get $switching points] {
        if {[dict get $point slew] == 0.0966 && [dict get $point load] == 0.0234 && [dict get $point edge] eq "rise"} {
            lappend points $point
        }
    }
    dict set switching points $points
    compare::run [list $switching] {} 3 [file join [temporaryDirectory] switching]
    set references [compare::run_references [list $switching] 3 [file join [temporaryDirectory] switching references]]
    set index [dict get [lindex $points 0] index]
    set ours [result $switching $index]
    set reference [result [lindex $references 0] $index]

    lassign [switching_hand 171p] delay slew
    set reference_end [format %.4fp [expr {10 + $slew / ($char::slew_high - $char::slew_low) * 1e12}]]
    set reference_delay [lindex [switching_hand $reference_end] 2]
    list [char::agrees $delay [dict get $ours delays c1_1_y]] [char::agrees $slew [dict get $ours pin_slew]] \
        [char::agrees $reference_delay [dict get $reference delays c1_1_y]]
} -result {1 1 1}

# 100 fF more on the pass node: from an ideal ramp at A the source delivers
# half of C * VDD^2 and the loss in the gate as A rises, and takes back half
# less the loss as A falls. The losses are alike on both edges, so rise less
# fall grows by C * VDD^2, 144 fJ.
test compare-6.7 {the switching pin's source energy against a hand calculation} -body {
    set ideals {}
    foreach name {hb_pass hb_pass_heavy} {
        set ideal [role_bench [pass_benches $name] ideal 1]
        dict set ideal points [lmap point [dict get $ideal points] {
            if {[dict get $point slew] != 0.3294} continue
            set point
        }]
        lappend ideals $ideal
    }
    compare::run $ideals {} 3 [file join [temporaryDirectory] switching_energy]
    set spans {}
    foreach ideal $ideals {
        set energies [dict create]
        foreach point [dict get $ideal points] {
            dict set energies [dict get $point edge] [dict get [result $ideal [dict get $point index]] flows A]
        }
        lappend spans [expr {[dict get $energies rise] - [dict get $energies fall]}]
    }
    set hand [expr {100e-15 * 1.2 * 1.2}]
    expr {abs([lindex $spans 1] - [lindex $spans 0] - $hand) <= 0.05 * $hand}
} -result 1

foreach folder {liberty energy flow source buffered hand switching switching_hand switching_energy} {
    file delete -force [file join [temporaryDirectory] $folder]
}

# CELLS WITHOUT A PASSED INPUT
test compare-8.1 {a cell whose pins reach only gates gets a plain statement in place of the driver effect} -body {
    set text [compare::effect_text [dict create command "make comparison" commit abc1234] $pair {} {} {}]
    list [string match "*commit `abc1234`*" $text] [string match "*No input of `hb_pair` feeds pass-device diffusion in its extracted netlist:*" $text] \
        [string match "*|*" $text]
} -result {1 1 0}

test compare-8.2 {the summary of the driver effect says the same when there are no rows} -body {
    string match "No input of our cell feeds pass-device diffusion*" [compare::effect_summary {}]
} -result 1

test compare-8.3 {the pin and Liberty sentences name the passed pins, or say the pins feed gates only} -body {
    list [string match "A and B of our cell feed pass-device diffusion*" [compare::pins_text {A B}]] \
        [string match "The pins of our cell and of the kit's feed gates only*" [compare::pins_text {}]] \
        [string match "*through a passed input*" [compare::liberty_text {B}]] \
        [string match "*gate charge only*" [compare::liberty_text {}]]
} -result {1 1 1 1}

# COMMAND
# The encoder runs no simulation, so the whole command runs here, on its
# schematic, into a copy of the document.
proc effect_command {args} {
    set folder [file join [temporaryDirectory] command]
    file delete -force $folder
    file mkdir $folder
    set document [file join $folder cells.md]
    char::write_file $document "# Cells\n\n[join [compare::markers hb_booth_enc_1] \nold\n]\n\nHand text.\n"
    set status [catch {exec sh -c {cd "$1" && shift && exec tclsh scripts/compare.tcl "$@" 2>&1} sh $::root {*}[string map [list DOCUMENT $document FOLDER $folder] $args]} output]
    list $status $output [read_bytes $document]
}

test compare-9.1 {the effect command writes the encoder's plain statement between its markers} -body {
    lassign [effect_command -effect hb_booth_enc_1 -jobs 1 -netlist hb_booth_enc_1=cells/hb_booth_enc_1/hb_booth_enc_1.cdl \
        signoff/huddle_booth.limits.toml FOLDER DOCUMENT] status output text
    list $status [string match "*No input of `hb_booth_enc_1` feeds pass-device diffusion in the netlist that the command names for it:*" $text] \
        [string match "*-effect hb_booth_enc_1 -jobs 1*" $text] [string match "*\nHand text.\n" $text] [string match "*old*" $text]
} -result {0 1 1 1 0}

test compare-9.2 {a cell without a description, or a document without its markers, fails} -body {
    set first [lindex [effect_command -effect hb_none signoff/huddle_booth.limits.toml FOLDER DOCUMENT] 0]
    lassign [effect_command -effect hb_booth_sel_1 -netlist hb_booth_sel_1=cells/hb_booth_sel_1/hb_booth_sel_1.cdl \
        signoff/huddle_booth.limits.toml FOLDER DOCUMENT] second output
    list $first $second $output
} -result {1 1 {compare: the driver-effect markers of hb_booth_sel_1 are missing
child process exited abnormally}}

test compare-9.3 {the effect command with a missing argument or a garbled cell name prints its usage} -body {
    list [lindex [effect_command -effect hb_booth_enc_1 signoff/huddle_booth.limits.toml DOCUMENT] 0] \
        [lindex [effect_command -effect {hb booth} signoff/huddle_booth.limits.toml FOLDER DOCUMENT] 0] \
        [string match "*usage:*-effect CELL*" [lindex [effect_command -effect] 1]]
} -result {1 1 1}
file delete -force [file join [temporaryDirectory] command]

cleanupTests
