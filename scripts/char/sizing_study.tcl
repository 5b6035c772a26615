#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] engine.tcl]
source [file join [file dirname [file normalize [info script]]] limits.tcl]

namespace eval sizing {
    # Every single-input change of A and B in both directions, from A = B = 0.
    variable vectors {{0 0} {0 1} {1 1} {1 0} {0 0} {1 0} {1 1} {0 1} {0 0}}
    variable hold 20e-9                   ;# s per vector
    variable slew 0.1                     ;# ns, 20% to 80%
    variable load 10e-15                  ;# F on each output

    # The first sizing of the design review (finding 2), and the wide feedback
    # pair of the first layout, which was fast in the cold but needed an ideal
    # driver on each input.
    variable sizings {
        "first sizing"  {MP1 0.5 MP2 0.5 MN3 0.3 MN4 0.3 MN5 0.15 MP6 0.3}
        "wide feedback" {MN5 0.68 MP6 1.10}
        "as drawn"      {}
    }

    # The input inverters at half their drawn width, to show the margin by
    # which they win the fight with the feedback devices.
    variable weak {MPA 0.55 MNA 0.34 MPB 0.55 MNB 0.34}
}

# SCHEMATIC
# The cell's CDL as an ngspice subcircuit, with the widths given in um put in
# place of the drawn ones.
proc sizing::schematic {cdl widths} {
    set text [tcl_file::text $cdl sizing]
    set lines {}
    set seen {}
    foreach line [split $text \n] {
        if {[regexp {^(M[A-Za-z0-9_]+)(\s.*\s)w=([0-9.]+)u(\s.*)$} $line -> device head width tail]} {
            if {[dict exists $widths $device]} {
                set width [dict get $widths $device]
                lappend seen $device
            }
            regsub {\s+ng=1\s+m=1\s*$} $tail "" tail
            lappend lines "X[string range $device 1 end]${head}w=${width}u$tail"
        } elseif {[regexp -nocase {^\s*M} $line]} {
            error "sizing: $cdl: cannot read \"$line\""
        } else {
            lappend lines $line
        }
    }
    foreach device [dict keys $widths] {
        if {$device ni $seen} {
            error "sizing: $cdl has no device $device"
        }
    }
    join $lines \n
}

# DECK
# Each change prints the delay of Z and of ZN, -1 where an output never
# crossed 50%, and the level of both outputs at the end of the vector.
proc sizing::deck {corner subcircuit} {
    variable vectors
    variable hold
    variable slew
    variable load
    set vdd [dict get $corner vdd]
    set ramp [char::ramp $slew]
    set lines [list [char::header $corner "hb_xor_xnor2_1 sizing at [dict get $corner name]"] $subcircuit \
        "vsupply vdd 0 $vdd" "vground vss 0 0"]
    foreach pin {a b} column {0 1} {
        set previous [lindex $vectors 0 $column]
        set points [list 0 [expr {$previous * $vdd}]]
        for {set step 1} {$step < [llength $vectors]} {incr step} {
            set level [lindex $vectors $step $column]
            lappend points [expr {$step * $hold}] [expr {$previous * $vdd}] \
                [expr {$step * $hold + $ramp}] [expr {$level * $vdd}]
            set previous $level
        }
        lappend lines "vin_$pin $pin 0 pwl([join $points])"
    }
    lappend lines "xcell a b z zn vdd vss hb_xor_xnor2_1" "cz z 0 $load" "czn zn 0 $load" \
        .control "set noinit" "tran 2p [expr {[llength $vectors] * $hold}]"
    for {set step 1} {$step < [llength $vectors]} {incr step} {
        lassign [lindex $vectors [expr {$step - 1}]] a0 b0
        lassign [lindex $vectors $step] a1 b1
        set pin [expr {$a0 != $a1 ? "a" : "b"}]
        set edge [expr {($pin eq "a" ? $a1 : $b1) ? "rise" : "fall"}]
        set z [expr {$a1 ^ $b1 ? "rise" : "fall"}]
        set zn [expr {$z eq "rise" ? "fall" : "rise"}]
        set from [expr {$step * $hold - 1e-12}]
        set late [expr {($step + 1) * $hold - 1e-9}]
        foreach output {z zn} out [list $z $zn] {
            lappend lines "let hb_${output}_$step = -1" \
                "meas tran hb_${output}_$step trig v($pin) val=[expr {$vdd / 2}] $edge=1 td=$from\
                targ v($output) val=[expr {$vdd / 2}] $out=1 td=$from" \
                "meas tran hb_${output}_level_$step find v($output) at=$late" \
                "echo \"HB sizing $step $output \$&hb_${output}_$step \$&hb_${output}_level_$step\""
        }
    }
    lappend lines .endc .end ""
    join $lines \n
}

# A run's result: {works delay step output}, with the slowest change of a
# cell that works, or {fails {} step output} for the first output that did
# not reach its rail within 10% of VDD.
proc sizing::slowest {text vdd} {
    variable vectors
    set expected [expr {2 * ([llength $vectors] - 1)}]
    set worst {}
    set count 0
    foreach line [split $text \n] {
        if {![string match "HB sizing *" $line]} {
            continue
        }
        if {![regexp {^HB sizing (\d+) (zn?) ([-+0-9.eE]+) ([-+0-9.eE]+)$} $line -> step output delay level]} {
            error "sizing: cannot read \"$line\""
        }
        incr count
        lassign [lindex $vectors $step] a b
        set high [expr {($a ^ $b) == ($output eq "z")}]
        if {$delay < 0 || abs($level - $high * $vdd) > 0.1 * $vdd} {
            return [list fails {} $step $output]
        }
        if {$worst eq "" || $delay > [lindex $worst 1]} {
            set worst [list works $delay $step $output]
        }
    }
    if {$count != $expected} {
        error "sizing: $count results, not $expected"
    }
    return $worst
}

proc sizing::run {folder corner subcircuit} {
    file mkdir $folder
    char::write_file [file join $folder .spiceinit] [char::spiceinit]
    char::write_file [file join $folder sizing.sp] [deck $corner $subcircuit]
    set status [catch {exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b sizing.sp 2>sizing.err} sh $folder} text]
    if {$status} {
        error "sizing: ngspice failed at [dict get $corner name]: $text"
    }
    slowest $text [dict get $corner vdd]
}

proc sizing::cell {result} {
    lassign $result verdict delay
    expr {$verdict eq "works" ? [format "%.0f ps" [expr {$delay * 1e12}]] : "fails"}
}

# COMMAND
# The library's corners and those of the domino configuration, whose skewed
# processes are where a ratioed fight is hardest.
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/char/sizing_study.tcl LIMITS DOMINO_LIMITS CDL WORKDIR"
        exit 2
    }
    lassign $argv limits_file domino_file cdl work
    set corners [limits::corners $limits_file]
    set names [lmap corner $corners {dict get $corner name}]
    foreach corner [limits::corners $domino_file 0] {
        if {[dict get $corner name] ni $names} {
            lappend corners $corner
        }
    }
    set header "corner"
    foreach {name widths} $sizing::sizings {
        append header [format " | %-14s | %-14s" $name "$name, weak"]
    }
    puts $header
    foreach corner $corners {
        set row [format "%-8s" [dict get $corner name]]
        foreach {name widths} $sizing::sizings {
            set folder [file join $work [dict get $corner name] [string map {" " _} $name]]
            set strong [sizing::run $folder $corner [sizing::schematic $cdl $widths]]
            set weak [sizing::run ${folder}_weak $corner [sizing::schematic $cdl [dict merge $widths $sizing::weak]]]
            append row [format " | %-14s | %-14s" [sizing::cell $strong] [sizing::cell $weak]]
        }
        puts $row
    }
}
