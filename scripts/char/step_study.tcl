set here [file dirname [file normalize [info script]]]
source [file join $here engine.tcl]
source [file join $here limits.tcl]

# Compares every table point of the characteriser's delays and slews with a
# run at a fixed 1 ps step, for the given cells at every corner, and prints
# the worst error as a share of the 1% or 0.5 ps allowance.
set work [lindex $argv 0]
set cells [lrange $argv 1 end]
set corners [limits::corners signoff/huddle_booth.limits.toml]
set jobs {}
foreach corner $corners {
    foreach cell $cells {
        set netlist [file normalize build/extracted/$cell.spice]
        lappend jobs {*}[char::plan [cell::read cells/$cell/$cell.tcl] $corner $netlist]
    }
}
char::run_pool $jobs [exec nproc] $work

set reference_jobs {}
foreach corner $corners {
    foreach cell $cells {
        set description [cell::read cells/$cell/$cell.tcl]
        set netlist [file normalize build/extracted/$cell.spice]
        dict for {group entry} [dict get $char::results($cell/[dict get $corner name]) groups] {
            set arc [dict get $entry arc]
            dict for {index number} [dict get $entry chosen] {
                set case [lindex [dict get $entry candidates] $number]
                set point [lindex [char::grid_points fine] $index]
                dict set point step 1e-12
                set job [char::fixed_delay_job $description $corner $netlist $case \
                    [dict get $arc related] [dict get $arc pin] [list $point]]
                dict set job done [list apply {{cell corner group index number job found} {
                    lassign [dict get $found $index] delay slew
                    lassign [dict get $char::results($cell/$corner) groups $group fine $number $index] ours_delay ours_slew step
                    lappend ::rows [list $cell $corner $group $index $delay $ours_delay $slew $ours_slew $step]
                    return {}
                }} $cell [dict get $corner name] $group $index $number]
                lappend reference_jobs $job
            }
        }
    }
}
set rows {}
char::run_pool $reference_jobs [exec nproc] $work
set worst 0
foreach row [lsort -index 3 -integer $rows] {
    lassign $row cell corner group index delay ours_delay slew ours_slew step
    foreach {reference value what} [list $delay $ours_delay delay $slew $ours_slew slew] {
        set allowance [expr {max(0.01 * abs($reference), 0.5e-12)}]
        set share [expr {abs($value - $reference) / $allowance}]
        if {$share > $worst} {
            set worst $share
            set where "$cell $corner $group point $index $what: 1 ps run [format %.4g [expr {$reference * 1e12}]] ps, ours [format %.4g [expr {$value * 1e12}]] ps, step [format %.3g [expr {$step * 1e12}]] ps"
        }
    }
}
puts "points compared: [expr {[llength $rows] * 2}]"
puts "worst share of the allowance: [format %.3f $worst] at $where"

# ENERGY
# The same comparison for internal energy, against runs at a fixed 2 ps step
# that end where ours end.
set energy_jobs {}
set energy_rows {}
foreach corner $corners {
    foreach cell $cells {
        set cell_key $cell/[dict get $corner name]
        dict for {group entry} [dict get $char::results($cell_key) groups] {
            dict for {index run} [dict get $entry energy] {
                set number [dict get $entry chosen $index]
                set job [char::energy_job [dict create description [cell::read cells/$cell/$cell.tcl] \
                    corner $corner netlist [file normalize build/extracted/$cell.spice] \
                    ports [char::ports build/extracted/$cell.spice $cell]] $group $number [list $index] 1]
                set points [lmap point [dict get $job points] {dict set point step 2e-12}]
                dict set job points $points
                dict set job text [char::deck $job [char::energy_body $job]]
                dict set job done [list apply {{cell_key group index job found} {
                    lassign [dict get $found $index] supply input charge
                    lappend ::energy_rows [list $cell_key $group $index $supply $charge \
                        [dict get $char::results($cell_key) groups $group energy $index] [dict get $job corner vdd]]
                    return {}
                }} $cell_key $group $index]
                lappend energy_jobs $job
            }
        }
    }
}
char::run_pool $energy_jobs [exec nproc] $work
set worst 0
foreach row $energy_rows {
    lassign $row cell_key group index supply charge ours vdd
    set out [lindex [split $group /] end]
    set fine [char::internal_energy $vdd $out $supply $charge 0 0 0 0]
    set coarse [char::internal_energy $vdd $out [dict get $ours supply] [dict get $ours load] 0 0 0 0]
    set difference [expr {abs($coarse - $fine) * 1e3}]
    if {$difference > $worst} {
        set worst $difference
        set where "$cell_key $group point $index: 2 ps run [format %.4f [expr {$fine * 1e3}]] fJ, ours [format %.4f [expr {$coarse * 1e3}]] fJ"
    }
}
puts "energy points compared: [llength $energy_rows]"
puts "largest energy difference: [format %.4f $worst] fJ at $where"
