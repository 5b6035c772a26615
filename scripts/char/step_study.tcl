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

# Characterises the cells at every corner, then runs every table point of
# the delays and slews again at a fixed 1 ps step, and every energy point at
# a fixed 2 ps step that ends where the characteriser's run ends.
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

    variable rows {}
    variable energy_rows {}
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
                dict for {index number} [dict get $entry chosen] {
                    set case [lindex [dict get $entry candidates] $number]
                    set point [lindex [char::grid_points] $index]
                    dict set point step 1e-12
                    set job [char::fixed_delay_job $description $corner $netlist $case \
                        [dict get $arc related] [dict get $arc pin] [list $point]]
                    dict set job done [list [namespace current]::DelayChecked $cell_key $group $index $number]
                    lappend checks $job

                    set job [char::energy_job $base $group $number [list $index] 1]
                    dict set job points [lmap point [dict get $job points] {dict set point step 2e-12}]
                    dict set job text [char::deck $job [char::energy_body $job]]
                    dict set job done [list [namespace current]::EnergyChecked $cell_key $group $index]
                    lappend checks $job
                }
            }
        }
    }
    char::run_pool $checks [exec nproc] $work
    lassign [worst_share $rows] share where
    lassign [worst_energy $energy_rows] energy energy_where
    join [list "delay and slew points compared: [llength $rows]" \
        [format "largest error: %.3f of the allowance, at %s" $share $where] \
        "energy points compared: [llength $energy_rows]" \
        [format "largest energy difference: %.4f fJ, at %s" $energy $energy_where]] \n
}

proc step_study::DelayChecked {cell_key group index number job found} {
    variable rows
    lassign [dict get $found $index] delay slew
    lassign [dict get $char::results($cell_key) groups $group fine $number $index] our_delay our_slew
    lappend rows [list "$cell_key $group point $index delay" $delay $our_delay] \
        [list "$cell_key $group point $index slew" $slew $our_slew]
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

# Run from the project's root after make:
#     tclsh scripts/char/step_study.tcl WORKDIR CELL...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [step_study::run [lindex $argv 0] [lrange $argv 1 end]]} message]} {
        puts stderr $message
        exit 1
    }
}
