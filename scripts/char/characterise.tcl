set here [file dirname [file normalize [info script]]]
source [file join $here engine.tcl]
source [file join $here limits.tcl]
source [file join $here liberty.tcl]

proc usage {} {
    puts stderr "usage: tclsh scripts/char/characterise.tcl ?-jobs N? ?-corners NAMES? LIMITS OUTDIR WORKDIR CELL..."
    exit 2
}

# ARGUMENTS
set jobs [exec nproc]
set only {}
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -jobs {set jobs $value}
        -corners {set only $value}
        default usage
    }
}
if {[llength $argv] < 4 || ![string is integer -strict $jobs] || $jobs < 1} {
    usage
}
set cells [lassign $argv limits_file out work]

if {[catch {
    set corners [limits::corners $limits_file]
    foreach name $only {
        if {$name ni [lmap corner $corners {dict get $corner name}]} {
            error "characterise: no corner $name in $limits_file"
        }
    }
    set descriptions [dict create]
    foreach cell $cells {
        dict set descriptions $cell [cell::read [file join cells $cell $cell.tcl]]
    }

    # SIMULATION
    file delete -force $work
    file mkdir $work $out
    set initial {}
    foreach corner $corners {
        if {[llength $only] && [dict get $corner name] ni $only} {
            continue
        }
        foreach cell $cells {
            set netlist [file normalize [file join build extracted $cell.spice]]
            lappend initial {*}[char::plan [dict get $descriptions $cell] $corner $netlist]
        }
    }
    set started [clock milliseconds]
    set statistics [char::run_pool $initial $jobs $work]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # LIBERTY
    foreach corner $corners {
        if {[llength $only] && [dict get $corner name] ni $only} {
            continue
        }
        set library [file rootname [file tail [dict get $corner lib]]]
        set data [dict create library [dict create name $library \
            process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp] \
            generator scripts/char/characterise.tcl slews $char::slews loads $char::loads] cells {}]
        foreach cell $cells {
            dict set data cells $cell [char::cell_data [dict get $descriptions $cell] $corner \
                [file join build lef $cell.lef]]
        }
        liberty::write $data [file join $out $library.lib]
        puts "liberty $library"
    }

    # COST REPORT
    set report [list "characterisation on $jobs workers: $seconds s" \
        [format "%-16s %-8s %-12s %9s %5s %8s %10s" cell corner kind processes runs seconds "s/run"]]
    dict for {key entry} [char::cost $statistics] {
        lassign $key cell corner kind
        dict with entry {
            lappend report [format "%-16s %-8s %-12s %9d %5d %8.2f %10.4f" $cell $corner $kind \
                $processes $runs $seconds [expr {$seconds / $runs}]]
        }
    }
    char::write_file [file join $work cost.txt] [join $report \n]\n
    puts [lindex $report 0]
} message]} {
    puts stderr $message
    exit 1
}
