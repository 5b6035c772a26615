set here [file dirname [file normalize [info script]]]
source [file join $here engine.tcl]
source [file join $here limits.tcl]

namespace eval study {
    # STAND-INS
    # name, devices, inputs, outputs and functions
    variable measured {
        hb_inv_1      2 {A} {Y !A}
        sg13g2_xor2_1 10 {A B} {X A^B}
        sg13g2_mux2_1 12 {A0 A1 S} {X (S&A1)|(!S&A0)}
        sg13g2_mux4_1 26 {A0 A1 A2 A3 S0 S1} {X (!S1&!S0&A0)|(!S1&S0&A1)|(S1&!S0&A2)|(S1&S0&A3)}
    }

    # FIRST RELEASE
    # Devices are estimates for cells not drawn yet: the thesis's count where
    # it gives one, plus restoring inverters. The domino selector is counted
    # as its static function with CLK, because its complement pins switch
    # with their pairs and add no side states of their own.
    variable planned {
        hb_inv_1          2 {A} {Y !A}
        hb_buf_1          4 {A} {X A}
        hb_mux2_1        10 {A0 A1 S} {X (S&A1)|(!S&A0)}
        hb_xor_xnor2_1   12 {A B} {Z A^B ZN !(A^B)}
        hb_booth_enc_1   20 {B2 B1 B0} {NEG B2 SHIFT !(B1^B0) ZERO !(B2^B1)&!(B1^B0)}
        hb_booth_sel_1   17 {X XL NEG SHIFT ZERO} {PP !ZERO&(((SHIFT&XL)|(!SHIFT&X))^NEG)}
        hb_comp42_1      40 {X1 X2 X3 X4 CI} {S X1^X2^X3^X4^CI CO (X1&X2)|(X1&X3)|(X2&X3) C ((X1^X2^X3^X4)&CI)|(!(X1^X2^X3^X4)&X4)}
        hb_domino_and2_1  7 {CLK A B} {Z CLK&A&B}
        hb_domino_sel_1  21 {CLK ADD X XL NEG SHIFT} {PP CLK&ADD&((!SHIFT&(NEG^X))|(SHIFT&(NEG^XL)))}
    }
}

proc study::description {name inputs outputs} {
    set pins [dict create]
    foreach input $inputs {
        dict set pins $input [dict create direction input function {}]
    }
    dict for {output function} $outputs {
        dict set pins $output [dict create direction output function $function]
    }
    dict create name $name role logic pins $pins inputs $inputs \
        outputs [dict keys $outputs] probes {} precharge {}
}

# Cost per run grows with the device count: the smallest stand-in at or above
# the count sets it, and beyond the largest it grows in proportion.
proc study::scaled {table devices} {
    if {[dict size $table] == 0} {
        error "study: no stand-in cost"
    }
    set sizes [lsort -integer [dict keys $table]]
    foreach size $sizes {
        if {$size >= $devices} {
            return [dict get $table $size]
        }
    }
    set largest [lindex $sizes end]
    expr {[dict get $table $largest] * double($devices) / $largest}
}

# Runs of one cell at one corner: delay runs of every case at every point,
# energy runs of every table, and the leakage and capacitance processes.
proc study::planned_runs {description} {
    set delay 0
    set energy 0
    foreach arc [cell::arcs $description] {
        foreach out {rise fall} {
            set count 0
            foreach case [dict get $arc cases] {
                if {[dict get $case out] eq $out} {
                    incr count
                }
            }
            if {$count == 0} {
                continue
            }
            incr energy 49
            incr delay [expr {49 * $count}]
        }
    }
    dict create delay $delay energy $energy \
        other [expr {1 + [llength [dict get $description inputs]]}]
}

# MEASUREMENT
# Characterises the stand-ins at every corner and saves what each process
# cost and how many runs each table needed, so that the figures can be read
# again without simulating.
proc study::measure {work workers} {
    variable measured
    set corners [limits::corners signoff/huddle_booth.limits.toml]
    set jobs {}
    foreach {name devices inputs outputs} $measured {
        foreach corner $corners {
            lappend jobs {*}[char::plan [description $name $inputs $outputs] $corner \
                [file normalize build/extracted/$name.spice]]
        }
    }
    set started [clock milliseconds]
    set statistics [char::run_pool $jobs $workers $work]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    set needed [dict create]
    foreach corner $corners {
        foreach {name devices inputs outputs} $measured {
            dict for {group entry} [dict get $char::results($name/[dict get $corner name]) groups] {
                dict for {number points} [dict get $entry fine] {
                    dict incr needed $name,delay [dict size $points]
                }
                dict incr needed $name,energy [dict size [dict get $entry energy]]
            }
        }
    }
    set saved [dict create workers $workers wall $wall statistics $statistics needed $needed]
    char::write_file [file join $work measured.tcl] $saved\n
    return $saved
}

# REPORT
proc study::report {saved} {
    variable measured
    variable planned
    set cost [dict create]
    foreach entry [dict get $saved statistics] {
        set key [list [dict get $entry cell] [dict get $entry kind]]
        if {![dict exists $cost $key]} {
            dict set cost $key [dict create seconds 0.0 processes 0]
        }
        dict set cost $key seconds [expr {[dict get $cost $key seconds] + [dict get $entry seconds]}]
        dict set cost $key processes [expr {[dict get $cost $key processes] + 1}]
    }

    set lines [list "stand-ins at three corners on [dict get $saved workers] workers: [dict get $saved wall] s of wall time"]
    lappend lines [format "%-14s %7s %-12s %9s %6s %8s %8s" cell devices kind processes runs seconds s/run]
    set per_run [dict create]
    set per_process [dict create]
    set total 0.0
    foreach {name devices inputs outputs} $measured {
        foreach kind {leakage capacitance delay energy} {
            if {![dict exists $cost [list $name $kind]]} {
                continue
            }
            set seconds [dict get $cost [list $name $kind] seconds]
            set processes [dict get $cost [list $name $kind] processes]
            set total [expr {$total + $seconds}]
            set runs $processes
            if {[dict exists $saved needed $name,$kind]} {
                set runs [dict get $saved needed $name,$kind]
            }
            lappend lines [format "%-14s %7d %-12s %9d %6d %8.2f %8.4f" $name $devices $kind $processes $runs $seconds [expr {$seconds / $runs}]]
            dict set per_run $kind $devices [expr {$seconds / $runs}]
            dict set per_process $kind $devices [expr {$seconds / $processes}]
        }
    }
    lappend lines [format "stand-ins in all: %.0f core-seconds" $total]

    set projected 0.0
    lappend lines [format "%-17s %7s %6s %6s %6s %10s" cell devices delay energy other core-s]
    foreach {name devices inputs outputs} $planned {
        set runs [planned_runs [description $name $inputs $outputs]]
        set seconds [expr {3 * ([dict get $runs delay] * [scaled [dict get $per_run delay] $devices] \
            + [dict get $runs energy] * [scaled [dict get $per_run energy] $devices] \
            + [dict get $runs other] * [scaled [dict get $per_process capacitance] $devices])}]
        set projected [expr {$projected + $seconds}]
        lappend lines [format "%-17s %7d %6d %6d %6d %10.1f" $name $devices \
            [dict get $runs delay] [dict get $runs energy] [dict get $runs other] $seconds]
    }
    lappend lines [format "first release at three corners: %.0f core-seconds, %.1f minutes on eight cores and %.1f on two" \
        $projected [expr {$projected / 8 / 60}] [expr {$projected / 2 / 60}]]
    join $lines \n
}

# Run from the project's root after make and after signoff extract of
# signoff/kit_reference.toml:
#     tclsh scripts/char/cost_study.tcl WORKDIR ?WORKERS?
# With -report, the saved measurement in WORKDIR is read again.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "-report"} {
            set channel [open [file join [lindex $argv 1] measured.tcl]]
            set saved [read $channel]
            close $channel
        } else {
            lassign $argv work workers
            if {$workers eq ""} {
                set workers [exec nproc]
            }
            set saved [study::measure $work $workers]
        }
        puts [study::report $saved]
    } message]} {
        puts stderr $message
        exit 1
    }
}
