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
# used unless the substitutes name another file for it.
proc deck::run {prefix path folder corner cells substitutes} {
    variable failure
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

    # ngspice leaves with a non-zero status on some errors. Its first error
    # line then names the fault better than Tcl's own message.
    if {[catch {exec sh -c {cd "$1" && exec env OMP_NUM_THREADS=1 ngspice -b "$2" 2>&1} sh $folder $name} output]} {
        foreach line [split $output \n] {
            if {[regexp -nocase $failure [string trim $line]]} {
                error "$prefix: ngspice: [string trim $line]"
            }
        }
        error "$prefix: ngspice: [lindex [split [string trim $output] \n] end]"
    }
    return $output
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
