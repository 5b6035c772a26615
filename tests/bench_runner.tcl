source [file join $root scripts char engine.tcl]
source [file join $root scripts char limits.tcl]

namespace eval deck {
    variable extracted [file join $::root build extracted]
    variable failure {^(error|fatal)|failed|aborted|timestep too small}
}

# NETLISTS
proc deck::extracted {prefix cell} {
    variable extracted
    set path [file join $extracted $cell.spice]
    if {![file isfile $path]} {
        error "$prefix: no $path: run make first"
    }
    return $path
}

# A cell of behavioural sources. Every input gets a node LEVEL_<input> that
# is 1 V above VSS when the input is above half VDD and 0 V otherwise. Each
# node is written as a voltage expression in which @<input> stands for that
# level and @VDD for the supply.
proc deck::model {path cell ports inputs nodes} {
    set lines [list ".subckt $cell $ports"]
    foreach input $inputs {
        lappend lines "Blevel_[string tolower $input] LEVEL_$input VSS V = u(v($input,VSS) - v(VDD,VSS)/2)"
    }
    foreach {node expression} $nodes {
        foreach {- name} [regexp -all -inline {@(\w+)} $expression] {
            if {$name ne "VDD" && $name ni $inputs} {
                error "deck: $cell has no input $name"
            }
        }
        set expression [regsub -all {@(\w+)} [string map {@VDD v(VDD,VSS)} $expression] {v(LEVEL_\1,VSS)}]
        lappend lines "B[string tolower $node] $node VSS V = $expression"
    }
    lappend lines .ends ""
    char::write_file $path [join $lines \n]
    return $path
}

# RUNNING A DECK
# As signoff runs it: the models, temperature, seed and vdd of the corner,
# the cells included ahead of the deck, and the deck's title line dropped.
# Cells are given with their ports in order. A cell's extracted netlist is
# used unless the substitutes name another file for it. Returns the deck's
# file name in the folder.
proc deck::prepare {prefix path folder corner cells substitutes} {
    foreach cell [dict keys $substitutes] {
        if {![dict exists $cells $cell]} {
            error "$prefix: $cell is not a cell of [file tail $path]"
        }
    }
    set included {}
    dict for {cell ports} $cells {
        if {[dict exists $substitutes $cell]} {
            set netlist [dict get $substitutes $cell]
        } else {
            set netlist [extracted $prefix $cell]
        }
        set found [char::ports $netlist $cell]
        if {[string toupper [regexp -all -inline {\S+} $found]] ne [join $ports]} {
            error "$prefix: $cell in $netlist has the ports $found"
        }
        lappend included [tcl_file::text $netlist $prefix]
    }

    file delete -force $folder
    file mkdir $folder
    char::write_file [file join $folder .spiceinit] [char::spiceinit]
    char::write_file [file join $folder cells.spice] "[join $included \n]\n"

    set body {}
    foreach line [lrange [split [tcl_file::text $path $prefix] \n] 1 end] {
        if {![string equal -nocase [string trim $line] .end]} {
            lappend body $line
        }
    }
    set vdd ".param vdd=[dict get $corner vdd]"
    set name [file tail $path]
    char::write_file [file join $folder $name] [join [list [char::header $corner "$prefix [file tail $folder]"] \
        $vdd ".include cells.spice" {*}$body $vdd .end ""] \n]
    return $name
}

# ngspice leaves with a non-zero status on some errors. Its first error line
# then names the fault better than Tcl's own message.
proc deck::checked {prefix failed output} {
    variable failure
    if {$failed} {
        foreach line [split $output \n] {
            if {[regexp -nocase $failure [string trim $line]]} {
                error "$prefix: ngspice: [string trim $line]"
            }
        }
        error "$prefix: ngspice: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

proc deck::command {folder name} {
    list sh -c {cd "$1" && exec env OMP_NUM_THREADS=1 ngspice -b "$2" 2>&1} sh $folder $name
}

# A run started ahead is taken from its folder when the same run is asked
# for; the arguments must agree.
proc deck::run {prefix path folder corner cells substitutes} {
    variable ahead
    set key [file normalize $folder]
    if {[info exists ahead($key)]} {
        set arguments [list $prefix $path $corner $cells $substitutes]
        if {[dict get $ahead($key) arguments] ne $arguments} {
            error "$prefix: the run in $folder was started with other arguments"
        }
        return [collect $key]
    }
    set name [prepare $prefix $path $folder $corner $cells $substitutes]
    checked $prefix [catch {exec {*}[command $folder $name]} output] $output
}

# RUNS AHEAD
# Runs that a test file will ask for can be started at its head, at most as
# many at once as the machine has cores, each ngspice on one thread. A run
# that fails to prepare keeps its error for the test that asks for it.
namespace eval deck {
    variable ahead
    variable waiting {}
    variable running 0
    variable workers [exec nproc]
}

proc deck::ahead {prefix path folder corner cells substitutes} {
    variable ahead
    variable waiting
    set key [file normalize $folder]
    set ahead($key) [dict create arguments [list $prefix $path $corner $cells $substitutes] state waiting]
    if {[catch {prepare $prefix $path $folder $corner $cells $substitutes} name]} {
        dict set ahead($key) state done
        dict set ahead($key) error $name
        return
    }
    dict set ahead($key) name $name
    lappend waiting $key
    fill
}

proc deck::fill {} {
    variable ahead
    variable waiting
    variable running
    variable workers
    while {$running < $workers && [llength $waiting]} {
        set waiting [lassign $waiting key]
        start $key
    }
}

proc deck::start {key} {
    variable ahead
    variable running
    variable waiting
    set waiting [lsearch -all -inline -exact -not $waiting $key]
    set channel [open |[concat [command $key [dict get $ahead($key) name]] [list 2>@1]] r]
    dict set ahead($key) channel $channel
    dict set ahead($key) state running
    incr running
}

proc deck::collect {key} {
    variable ahead
    variable running
    set prefix [lindex [dict get $ahead($key) arguments] 0]
    if {[dict get $ahead($key) state] eq "waiting"} {
        start $key
    }
    if {[dict get $ahead($key) state] eq "running"} {
        set channel [dict get $ahead($key) channel]
        set output [read $channel]
        set failed [catch {close $channel} message]
        if {$failed} {
            append output \n$message
        }
        incr running -1
        dict set ahead($key) state done
        dict set ahead($key) output $output
        dict set ahead($key) failed $failed
        fill
    }
    if {[dict exists $ahead($key) error]} {
        error [dict get $ahead($key) error]
    }
    checked $prefix [dict get $ahead($key) failed] [string trimright [dict get $ahead($key) output] \n]
}

# READING A FIGURE
# A figure printed as "name = number" exactly once; any ngspice error or
# failed measure in the output fails the whole run.
proc deck::figure {prefix output name} {
    variable failure
    set found {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase $failure $line]} {
            error "$prefix: ngspice: $line"
        }
        if {[regexp "^${name}\\s*=\\s*(.*)$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "$prefix: no $name in the output"
    }
    if {[llength $found] > 1} {
        error "$prefix: $name is printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "$prefix: $name is not a number: $value"
    }
    return $value
}

# The values of a measure printed once per sample, in order.
proc deck::samples {output name} {
    set values {}
    foreach {- value} [regexp -all -line -inline "^${name}\\s*=\\s*(\\S+)" $output] {
        lappend values $value
    }
    return $values
}
