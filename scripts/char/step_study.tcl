set here [file dirname [file normalize [info script]]]
source [file join $here engine.tcl]
source [file join $here limits.tcl]

namespace eval step_study {}

# Each row is {where reference value}; returns the largest of the measure
# over the rows, and where it was.
proc step_study::worst {rows measure} {
    if {[llength $rows] == 0} {
        error "step_study: nothing to compare"
    }
    set worst -1
    foreach row $rows {
        lassign $row where reference value
        set figure [apply $measure $reference $value]
        if {$figure > $worst} {
            set worst $figure
            set found $where
        }
    }
    list $worst $found
}

# Delays and slews in seconds: the error as a share of the 1% or 0.5 ps
# allowance.
proc step_study::worst_share {rows} {
    worst $rows {{reference value} {
        expr {abs($value - $reference) / max(0.01 * abs($reference), 0.5e-12)}
    }}
}

# Energies in pJ: the difference in fJ.
proc step_study::worst_energy {rows} {
    worst $rows {{reference value} {
        expr {abs($value - $reference) * 1e3}
    }}
}

# Characterises the cells at every corner, then runs every case of every
# arc again at every table point with a fixed 1 ps step, and compares each
# table entry with the slowest case of those runs, delay and slew. Every
# energy entry runs again at a fixed 2 ps step, measured to the end of the
# characteriser's run.
proc step_study::run {work cells} {
    set corners [limits::corners signoff/huddle_booth.limits.toml]
    set jobs {}
    foreach corner $corners {
        foreach cell $cells {
            lappend jobs {*}[char::plan [cell::read cells/$cell/$cell.tcl] $corner \
                [file normalize build/extracted/$cell.spice]]
        }
    }
    char::run_pool $jobs [exec nproc] $work

    variable energy_rows {}
    variable fine [dict create]
    set checks {}
    foreach corner $corners {
        foreach cell $cells {
            set description [cell::read cells/$cell/$cell.tcl]
            set netlist [file normalize build/extracted/$cell.spice]
            set cell_key $cell/[dict get $corner name]
            set base [dict create description $description corner $corner netlist $netlist \
                ports [char::ports $netlist $cell]]
            dict for {group entry} [dict get $char::results($cell_key) groups] {
                set arc [dict get $entry arc]
                set number 0
                foreach case [dict get $entry candidates] {
                    foreach row [Rows] {
                        set job [char::fixed_delay_job $description $corner $netlist $case \
                            [dict get $arc related] [dict get $arc pin] $row]
                        dict set job done [list [namespace current]::DelayRun $cell_key $group $number]
                        lappend checks $job
                    }
                    incr number
                }
                dict for {index number} [dict get $entry chosen] {
                    set job [char::energy_job $base $group $number [list $index] 1]
                    dict set job points [lmap point [dict get $job points] {dict set point step 2e-12}]
                    dict set job text [ShiftEnd [char::deck $job [char::energy_body $job]]]
                    dict set job done [list [namespace current]::EnergyChecked $cell_key $group $index]
                    lappend checks $job
                }
            }
        }
    }
    char::run_pool $checks [exec nproc] $work

    set picks [dict create]
    set cell_rows [dict create]
    dict for {cell_key groups} $fine {
        set cell [lindex [split $cell_key /] 0]
        dict for {group candidates} $groups {
            lassign [entries "$cell_key $group" $candidates \
                [dict get $char::results($cell_key) groups $group]] group_rows group_picks
            dict lappend cell_rows $cell {*}$group_rows
            dict incr picks $cell $group_picks
        }
    }
    set cell_energy [dict create]
    foreach row $energy_rows {
        dict lappend cell_energy [lindex [split [lindex $row 0] /] 0] $row
    }
    set lines {}
    foreach cell $cells {
        if {![dict exists $cell_rows $cell] || ![dict exists $cell_energy $cell]} {
            error "step_study: no entries of $cell"
        }
        lappend lines {*}[summary $cell [dict get $cell_rows $cell] [dict get $picks $cell] \
            [dict get $cell_energy $cell]]
    }
    join $lines \n
}

# The lines of one cell's results.
proc step_study::summary {cell rows picks energy_rows} {
    lassign [worst_share $rows] share where
    set over [llength [lsearch -all -exact [lmap row $rows {
        lassign $row -> reference value
        char::agrees $reference $value
    }] 0]]
    lassign [worst_energy $energy_rows] energy energy_where
    lassign [lsearch -inline -index 0 -exact $rows $where] -> reference value
    lassign [lsearch -inline -index 0 -exact $energy_rows $energy_where] -> energy_reference energy_value
    list "$cell: delay and slew entries compared: [llength $rows]" \
        [format "  largest error: %.3f of the allowance, at %s (%.5g s against %.5g s at 1 ps)" \
            $share $where $value $reference] \
        "  entries outside the allowance: $over" \
        "  entries whose slowest case differs from the 1 ps runs: $picks" \
        "  energy entries compared: [llength $energy_rows]" \
        [format "  largest energy difference: %.4f fJ, at %s (%.4f fJ against %.4f fJ at 2 ps)" \
            $energy $energy_where [expr {$energy_value * 1e3}] [expr {$energy_reference * 1e3}]]
}

# Rows of {where reference value} for the delay and slew of every entry of
# one output edge, the reference being the slowest of the 1 ps runs of every
# case (number -> index -> {delay slew}), and the number of entries whose
# slowest case differs from the characteriser's.
proc step_study::entries {where candidates entry} {
    set rows {}
    set picks 0
    dict for {index number} [char::slowest $candidates] {
        lassign [dict get $candidates $number $index] delay slew
        set ours [dict get $entry chosen $index]
        lassign [dict get $entry fine $ours $index] our_delay our_slew
        lappend rows [list "$where point $index delay" $delay $our_delay] \
            [list "$where point $index slew" $slew $our_slew]
        if {$ours != $number} {
            incr picks
        }
    }
    list $rows $picks
}

# The deck of a one-point energy run whose transient ends 0.37 of a step
# past a whole number of steps, and past the end of its measurements, which
# stay where they were. At a fixed 2 ps step, ngspice arrived 1e-24 s short
# of transient ends on the 1 ps grid (6.302, 6.539, 7.642 and 21.748 ns)
# and rejected the last step as too small.
proc step_study::ShiftEnd {text} {
    if {[llength [regexp -all -line -inline {^tran \S+ \S+ 0 \S+$} $text]] != 1
            || ![regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $text line step end]} {
        error "step_study: no single transient in the energy deck"
    }
    set stop [expr {(floor($end / $step) + 1.37) * $step}]
    string map [list $line "tran $step [char::Number $stop] 0 $step"] $text
}

# The table points in rows of one input slew, each point with a 1 ps step.
proc step_study::Rows {} {
    set rows {}
    foreach point [char::grid_points] {
        dict set point step 1e-12
        dict lappend rows [dict get $point slew] $point
    }
    dict values $rows
}

proc step_study::DelayRun {cell_key group number job found} {
    variable fine
    dict for {index values} $found {
        dict set fine $cell_key $group $number $index [lrange $values 0 1]
    }
    return {}
}

proc step_study::EnergyChecked {cell_key group index job found} {
    variable energy_rows
    lassign [dict get $found $index] supply input charge
    set vdd [dict get $job corner vdd]
    set out [lindex [split $group /] end]
    set ours [dict get $char::results($cell_key) groups $group energy $index]
    lappend energy_rows [list "$cell_key $group point $index" \
        [char::internal_energy $vdd $out $supply $charge 0 0 0 0] \
        [char::internal_energy $vdd $out [dict get $ours supply] [dict get $ours load] 0 0 0 0]]
    return {}
}

# Runs every case of one arc at one table point with each of the given
# fixed steps (s), and prints each delay against the finest step's, and the
# edge of every probe in the finest run.
proc step_study::sweep {work corner_name cell related pin out slew_index load_index steps} {
    set corner [limits::corner signoff/huddle_booth.limits.toml $corner_name]
    set description [cell::read cells/$cell/$cell.tcl]
    set netlist [file normalize build/extracted/$cell.spice]
    set index [expr {$slew_index * [llength $char::loads] + $load_index}]
    set point [lindex [char::grid_points] $index]
    if {$point eq "" || $load_index >= [llength $char::loads]} {
        error "step_study: no table point $slew_index $load_index"
    }
    set steps [lsort -real $steps]
    set cases [cell::cases $description $related $pin $out]
    if {[llength $cases] == 0} {
        error "step_study: $cell has no $out arc from $related to $pin"
    }

    variable swept [dict create]
    set jobs {}
    foreach case $cases {
        foreach step $steps {
            set job [char::fixed_delay_job $description $corner $netlist $case $related $pin \
                [list [dict set point step $step]]]
            dict set job done [list [namespace current]::Swept [dict get $case side] $step]
            lappend jobs $job
        }
    }
    char::run_pool $jobs [exec nproc] $work

    set lines [list "$cell $related to $pin $out at $corner_name, [dict get $point slew] ns and [dict get $point load] pF"]
    set probes [char::probe_nodes [dict create description $description]]
    foreach case $cases {
        set side [dict get $case side]
        set finest [dict get $swept $side [lindex $steps 0]]
        set edges [lmap node $probes rate [lrange $finest 4 end] {
            format "%s %.0f ps" $node [expr {[char::slope_edge [dict get $corner vdd] $rate] * 1e12}]
        }]
        lappend lines "side {$side}: probe edges at [format %g [expr {[lindex $steps 0] * 1e12}]] ps: [join $edges {, }]"
        foreach step $steps {
            set delay [lindex [dict get $swept $side $step] 0]
            lappend lines [format "  step %6g ps: delay %.5g ns, %+.3f%%" [expr {$step * 1e12}] [expr {$delay * 1e9}] \
                [expr {100.0 * ($delay - [lindex $finest 0]) / [lindex $finest 0]}]]
        }
    }
    join $lines \n
}

proc step_study::Swept {side step job found} {
    variable swept
    dict set swept $side $step [dict get $found [dict get $job indices]]
    return {}
}

# Run from the project's root after make:
#     tclsh scripts/char/step_study.tcl WORKDIR CELL...
#     tclsh scripts/char/step_study.tcl -sweep WORKDIR CORNER CELL RELATED PIN OUT SLEW_INDEX LOAD_INDEX STEP...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-sweep"} {
        set command [list step_study::sweep {*}[lrange $argv 1 8] [lrange $argv 9 end]]
        if {[llength $argv] < 10} {
            puts stderr "usage: tclsh scripts/char/step_study.tcl -sweep WORKDIR CORNER CELL RELATED PIN OUT SLEW_INDEX LOAD_INDEX STEP..."
            exit 2
        }
    } else {
        set command [list step_study::run [lindex $argv 0] [lrange $argv 1 end]]
    }
    if {[catch {puts [{*}$command]} message]} {
        puts stderr $message
        exit 1
    }
}
