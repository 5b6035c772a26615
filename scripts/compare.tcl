set here [file dirname [file normalize [info script]]]
source [file join $here char engine.tcl]
source [file join $here char limits.tcl]

namespace eval compare {
    variable cell hb_xor_xnor2_1
    variable kit_cells {sg13g2_xor2_1 sg13g2_xnor2_1}

    # BENCH
    variable slew 0.0966                  ;# ns, 20% to 80%
    variable loads {0.0234 0.0648}        ;# pF
    variable window 10e-9                 ;# s after the ramp, doubled on each settling rerun

    # DRIVER EFFECT
    variable effect_points {{0.0186 0.001} {0.0966 0.0234} {0.3294 0.0648}}   ;# ns, pF
    variable fanouts {1 2 3 4}
    variable effect_share 0.05
    variable effect_floor 2e-12           ;# s

    variable drivers {
        buffer {cell sg13g2_buf_1 input A output X inverting 0}
        inverter {cell hb_inv_1 input A output Y inverting 1}
    }

    # The kit cells' functions, as the kit's Liberty gives them.
    variable kit_functions {
        sg13g2_xor2_1 {inputs {A B} output X function "A^B"}
        sg13g2_xnor2_1 {inputs {A B} output Y function "!(A^B)"}
    }

    variable kit_lef {ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef}
    variable kit_cdl {ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl}

    variable results
}

# CELL VIEWS
proc compare::kit_description {name} {
    variable kit_functions
    if {![dict exists $kit_functions $name]} {
        error "compare: no function known for kit cell $name"
    }
    set entry [dict get $kit_functions $name]
    set pins [dict create]
    foreach input [dict get $entry inputs] {
        dict set pins $input [dict create direction input function {}]
    }
    dict set pins [dict get $entry output] [dict create direction output function [dict get $entry function]]
    dict create name $name role logic pins $pins inputs [dict get $entry inputs] \
        outputs [list [dict get $entry output]] probes {} precharge {}
}

proc compare::kit_file {parts} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "compare: PDK_ROOT is not set"
    }
    file join $env(PDK_ROOT) {*}$parts
}

# Width and height in um of one macro, from its SIZE line.
proc compare::lef_size {path macro} {
    if {![file isfile $path]} {
        error "compare: no LEF $path"
    }
    set text [tcl_file::text $path compare]
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $macro} {
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq "END" && [lindex $words 1] eq $macro} {
            error "compare: $path: MACRO $macro has no SIZE"
        }
        if {[lindex $words 0] ne "SIZE"} {
            continue
        }
        set real {[0-9]+(\.[0-9]+)?}
        if {![regexp "^\\s*SIZE\\s+($real)\\s+BY\\s+($real)\\s*;\\s*\$" $line -> width - height]
                || $width <= 0 || $height <= 0} {
            error "compare: $path line $number: SIZE of $macro is not \"SIZE width BY height ;\": [string trim $line]"
        }
        return [list $width $height]
    }
    if {$inside} {
        error "compare: $path: MACRO $macro is not closed"
    }
    error "compare: $path has no MACRO $macro"
}

# Devices of one subcircuit of a CDL file: M lines.
proc compare::device_count {path cell} {
    set text [regsub -all {\n\+} [tcl_file::text $path compare] " "]
    set inside 0
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$count == 0} {
                error "compare: $path: $cell has no devices"
            }
            return $count
        }
        if {[string match m* $first]} {
            incr count
        }
    }
    error "compare: $path has no complete subcircuit $cell"
}

# Inputs of a cell that reach a drain or source in its netlist, where an
# input passes its driver's current on to internal nodes.
proc compare::passed_pins {path cell inputs} {
    set ports [char::ports $path $cell]
    foreach input $inputs {
        if {$input ni $ports} {
            error "compare: input $input of $cell is not a port in $path"
        }
    }
    set text [regsub -all {\n\+} [tcl_file::text $path compare] " "]
    set inside 0
    set passed {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            set inside [expr {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]}]
            continue
        }
        if {$first in {.ends .end}} {
            break
        }
        if {![regexp {^[mx]} $first] || ![regexp {^sg13_\w+_[np]mos$} [lindex $words 5]]} {
            continue
        }
        foreach node [list [lindex $words 1] [lindex $words 3]] {
            if {$node in $inputs && $node ni $passed} {
                lappend passed $node
            }
        }
    }
    lsort $passed
}

# BENCH
# A bench is a dict of name, corner, netlists (cell -> path), inputs, drive
# (input -> ideal, buffer or inverter), instances and points. An instance
# is a dict of cell, description, copies and loaded: the output pins that
# carry the load, measured on the first copy. Every input of an instance
# is a bench input of the same name.
proc compare::circuit {bench} {
    variable drivers
    set vdd [dict get $bench corner vdd]
    set netlists [dict get $bench netlists]
    set lines {}
    foreach path [lsort -unique [dict values $netlists]] {
        if {![file isfile $path]} {
            error "compare: no extracted netlist $path"
        }
        lappend lines ".include $path"
    }

    # DRIVERS
    foreach input [dict get $bench inputs] {
        set net [string tolower $input]
        lappend lines "vin_$net ${net}_source 0 dc 0 pulse(0 0 0 1p 1p 1 2)"
        set kind [dict get $bench drive $input]
        if {$kind eq "ideal"} {
            lappend lines "vmeter_$net ${net}_source $net 0"
            continue
        }
        if {![dict exists $drivers $kind]} {
            error "compare: unknown driver $kind"
        }
        set driver [dict get $drivers $kind]
        set cell [dict get $driver cell]
        set nodes {}
        foreach port [ports $bench $cell] {
            switch -- $port {
                VDD {lappend nodes ${net}_supply}
                VSS {lappend nodes 0}
                default {
                    if {$port eq [dict get $driver input]} {
                        lappend nodes ${net}_source
                    } elseif {$port eq [dict get $driver output]} {
                        lappend nodes ${net}_driver
                    } else {
                        error "compare: port $port of driver $cell is neither its input nor its output"
                    }
                }
            }
        }
        lappend lines "vdriver_$net ${net}_supply 0 $vdd" "xdriver_$net $nodes $cell" \
            "vmeter_$net ${net}_driver $net 0"
    }

    # CELLS
    set number 0
    foreach instance [dict get $bench instances] {
        incr number
        set cell [dict get $instance cell]
        set description [dict get $instance description]
        lappend lines "vcell$number cell${number}_supply 0 $vdd"
        set ports [ports $bench $cell]
        for {set copy 1} {$copy <= [dict get $instance copies]} {incr copy} {
            set label c${number}_$copy
            set nodes {}
            foreach port $ports {
                if {$port eq "VDD"} {
                    lappend nodes cell${number}_supply
                } elseif {$port eq "VSS"} {
                    lappend nodes 0
                } elseif {$port in [dict get $description inputs]} {
                    if {$port ni [dict get $bench inputs]} {
                        error "compare: input $port of $cell is not an input of bench [dict get $bench name]"
                    }
                    lappend nodes [string tolower $port]
                } elseif {$port in [dict get $description outputs]} {
                    lappend nodes ${label}_[string tolower $port]
                } else {
                    error "compare: port $port of $cell is not in its description"
                }
            }
            lappend lines "x$label $nodes $cell"
            foreach pin [dict get $instance loaded] {
                set node ${label}_[string tolower $pin]
                lappend lines "cload_$node $node 0 1f"
            }
        }
    }
    return $lines
}

proc compare::ports {bench cell} {
    set netlists [dict get $bench netlists]
    if {![dict exists $netlists $cell]} {
        error "compare: bench [dict get $bench name] has no netlist for $cell"
    }
    set path [dict get $netlists $cell]
    if {![file isfile $path]} {
        error "compare: no extracted netlist $path"
    }
    set ports [char::ports $path $cell]
    if {"VDD" ni $ports || "VSS" ni $ports} {
        error "compare: $cell in $path has no VDD or VSS port"
    }
    return $ports
}

# Supplies in the order their charges are printed: the drivers', then the
# cells'.
proc compare::supplies {bench} {
    set names {}
    foreach input [dict get $bench inputs] {
        if {[dict get $bench drive $input] ne "ideal"} {
            lappend names vdriver_[string tolower $input]
        }
    }
    for {set number 1} {$number <= [llength [dict get $bench instances]]} {incr number} {
        lappend names vcell$number
    }
    return $names
}

# The loaded outputs of each instance's first copy, as {node tree} pairs.
proc compare::measured {bench} {
    set pairs {}
    set number 0
    foreach instance [dict get $bench instances] {
        incr number
        foreach pin [dict get $instance loaded] {
            set function [dict get $instance description pins $pin function]
            lappend pairs c${number}_1_[string tolower $pin] [cell::parse $function]
        }
    }
    return $pairs
}

proc compare::load_names {bench} {
    set names {}
    set number 0
    foreach instance [dict get $bench instances] {
        incr number
        for {set copy 1} {$copy <= [dict get $instance copies]} {incr copy} {
            foreach pin [dict get $instance loaded] {
                lappend names cload_c${number}_${copy}_[string tolower $pin]
            }
        }
    }
    return $names
}

# Nodes that must have settled: pins, driver outputs, every output and the
# probes of every copy.
proc compare::watched {bench} {
    set nodes {}
    foreach input [dict get $bench inputs] {
        set net [string tolower $input]
        lappend nodes $net
        if {[dict get $bench drive $input] ne "ideal"} {
            lappend nodes ${net}_driver
        }
    }
    set number 0
    foreach instance [dict get $bench instances] {
        incr number
        for {set copy 1} {$copy <= [dict get $instance copies]} {incr copy} {
            foreach pin [dict get $instance description outputs] {
                lappend nodes c${number}_${copy}_[string tolower $pin]
            }
            foreach probe [dict get $instance description probes] {
                lappend nodes xc${number}_$copy.[string tolower $probe]
            }
        }
    }
    return $nodes
}

# Source levels for the logic levels of some inputs: an inverting driver's
# input takes the complement.
proc compare::source_levels {bench levels} {
    variable drivers
    set sources [dict create]
    dict for {input level} $levels {
        set kind [dict get $bench drive $input]
        if {$kind ne "ideal" && [dict get $drivers $kind inverting]} {
            set level [expr {!$level}]
        }
        dict set sources $input $level
    }
    return $sources
}

proc compare::before {point} {
    dict merge [dict get $point side] [list [dict get $point input] [expr {[dict get $point edge] eq "fall"}]]
}

proc compare::after {point} {
    dict merge [dict get $point side] [list [dict get $point input] [expr {[dict get $point edge] eq "rise"}]]
}

# The edge of an output in a transition: rise, fall or none.
proc compare::output_edge {tree point} {
    set from [cell::evaluate $tree [before $point]]
    set to [cell::evaluate $tree [after $point]]
    if {$from == $to} {
        return none
    }
    expr {$to ? "rise" : "fall"}
}

proc compare::number {value} {
    format %.6g $value
}

proc compare::point {index input edge side slew load} {
    dict create index $index input $input edge $edge side $side slew $slew load $load \
        step [expr {[char::ramp $slew] / $char::ramp_steps}] pass 1 settle 1
}

# Every single-input transition from every input state, at each load.
proc compare::transitions {inputs slew loads} {
    set points {}
    set index 0
    foreach load $loads {
        foreach state [cell::states $inputs] {
            foreach input $inputs {
                set edge [expr {[dict get $state $input] ? "fall" : "rise"}]
                lappend points [point $index $input $edge [dict remove $state $input] $slew $load]
                incr index
            }
        }
    }
    return $points
}

proc compare::end_time {point} {
    variable window
    expr {$char::start_time + [char::ramp [dict get $point slew]] + $window * (1 << ([dict get $point settle] - 1))}
}

# TRANSITION DECK
# Each point prints, for every measured output, its delay from the
# switching source's 50% point and its 20% to 80% slew (0 where the function
# keeps it, -1 where it does not start or end on its side of 50%); the
# charge of every supply; the integral of v(pin) * i(pin) at every input
# pin; and every watched node at 90% and at 100% of the run. A bench timed
# from the pin (origin pin) measures the delay from the switching pin's own
# 50% point, which lets an inverting driver carry the edge, and prints the
# pin's 20% to 80% slew last.
proc compare::transition_body {job} {
    variable drivers
    set vdd [dict get $job corner vdd]
    set middle [number [expr {$char::delay_level * $vdd}]]
    set corner [dict create corner [dict get $job corner]]
    set from_pin [from_pin $job]
    set lines {}
    foreach point [dict get $job points] {
        set input [dict get $point input]
        set edge [dict get $point edge]
        set kind [dict get $job drive $input]
        set source_edge $edge
        if {$kind ne "ideal" && [dict get $drivers $kind inverting]} {
            if {!$from_pin} {
                error "compare: switching input $input of [dict get $job name] has an inverting driver"
            }
            set source_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
        set source [string tolower $input]_source
        if {$from_pin} {
            set source [string tolower $input]
        }
        set end [end_time $point]
        set late [number [expr {0.9 * $end}]]
        set end [number $end]
        set step [number [dict get $point step]]
        lappend lines {*}[char::side_lines $corner [source_levels $job [dict get $point side]]] \
            {*}[char::pulse_line [dict merge $corner [list input $input]] $source_edge [dict get $point slew]]
        foreach load [load_names $job] {
            lappend lines "alter $load = [number [expr {[dict get $point load] * 1e-12}]]"
        }
        lappend lines "tran $step $end 0 $step"

        set fields {}
        set number 0
        foreach {node tree} [measured $job] {
            set out [output_edge $tree $point]
            if {$out eq "none"} {
                lappend lines "let hb_delay$number = 0" "let hb_slew$number = 0"
            } else {
                lassign [char::thresholds $vdd $out] first last
                lassign [expr {$out eq "rise" ? {< >} : {> <}}] below above
                lappend lines \
                    "let hb_first$number = v($node)\[0\]" \
                    "let hb_final$number = v($node)\[length(time) - 1\]" \
                    "if hb_first$number $below $middle & hb_final$number $above $middle" \
                    "  meas tran hb_delay$number trig v($source) val=$middle [dict get $point edge]=1 targ v($node) val=$middle $out=1" \
                    "  meas tran hb_slew$number trig v($node) val=[number $first] $out=1 targ v($node) val=[number $last] $out=1" \
                    "else" \
                    "  let hb_delay$number = -1" \
                    "  let hb_slew$number = -1" \
                    "end"
            }
            lappend fields "\$&hb_delay$number" "\$&hb_slew$number"
            incr number
        }
        set number 0
        foreach supply [supplies $job] {
            lappend lines "meas tran hb_supply$number integ i($supply) from=0 to=$end"
            lappend fields "\$&hb_supply$number"
            incr number
        }
        set number 0
        foreach pin [dict get $job inputs] {
            set net [string tolower $pin]
            lappend lines "let hb_power$number = v($net) * i(vmeter_$net)" \
                "meas tran hb_flow$number integ hb_power$number from=0 to=$end"
            lappend fields "\$&hb_flow$number"
            incr number
        }
        set number 0
        foreach node [watched $job] {
            lappend lines "meas tran hb_late$number find v($node) at=$late" \
                "let hb_end$number = v($node)\[length(time) - 1\]"
            lappend fields "\$&hb_late$number" "\$&hb_end$number"
            incr number
        }
        if {$from_pin} {
            lassign [char::thresholds $vdd $edge] first last
            lappend lines "meas tran hb_pin_slew trig v($source) val=[number $first] $edge=1 targ v($source) val=[number $last] $edge=1"
            lappend fields "\$&hb_pin_slew"
        }
        lappend lines "echo \"HB transition [dict get $point index] [join $fields]\"" "destroy all"
    }
    join $lines \n
}

proc compare::from_pin {bench} {
    expr {[dict exists $bench origin] && [dict get $bench origin] eq "pin"}
}

proc compare::transition_fields {bench} {
    set outputs [expr {[llength [measured $bench]] / 2}]
    expr {2 * $outputs + [llength [supplies $bench]] + [llength [dict get $bench inputs]] \
        + 2 * [llength [watched $bench]] + [from_pin $bench]}
}

# STATIC DECK
# One operating point for every input state; prints the current of every
# supply and the level of every measured output.
proc compare::static_body {job} {
    set corner [dict create corner [dict get $job corner]]
    set lines {}
    set index 0
    foreach state [cell::states [dict get $job inputs]] {
        lappend lines {*}[char::side_lines $corner [source_levels $job $state]] op
        set fields {}
        foreach supply [supplies $job] {
            lappend fields "\$&i($supply)"
        }
        foreach {node tree} [measured $job] {
            lappend fields "\$&v($node)"
        }
        lappend lines "echo \"HB static $index [join $fields]\"" "destroy all"
        incr index
    }
    join $lines \n
}

# JOBS
proc compare::job {bench kind title fields indices done body} {
    set job [dict merge $bench [dict create kind $kind title $title fields $fields \
        indices $indices done $done description [dict create name [dict get $bench name]]]]
    dict set job text [join [list [char::header [dict get $bench corner] $title] {*}[circuit $job] \
        .control "set noinit" [$body $job] .endc .end ""] \n]
    return $job
}

proc compare::key {bench} {
    return "[dict get $bench name] at [dict get $bench corner name]"
}

proc compare::transition_job {bench points} {
    set bench [dict replace $bench points $points]
    job $bench transition "transitions of [key $bench]" [transition_fields $bench] \
        [lmap point $points {dict get $point index}] [namespace current]::TransitionDone transition_body
}

proc compare::static_job {bench} {
    set count [llength [cell::states [dict get $bench inputs]]]
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    job $bench static "static power of [key $bench]" \
        [expr {[llength [supplies $bench]] + [llength [measured $bench]] / 2}] $indices \
        [namespace current]::StaticDone static_body
}

# RESULTS
# A point runs again with a finer step where a measured output edge spans
# fewer than char::edge_steps steps, and longer where a watched node has not
# settled, within the characteriser's limits on both. An output that has
# settled without switching is an error, except in a bench whose drivers
# may lose against the cell (contested), where it is recorded as stuck with
# the level of every pin.
proc compare::TransitionDone {job found} {
    variable results
    set vdd [dict get $job corner vdd]
    set measured [measured $job]
    set supplies [supplies $job]
    set inputs [dict get $job inputs]
    set watched [watched $job]
    set where [dict get $job title]

    set again {}
    set from_pin [from_pin $job]
    foreach point [dict get $job points] {
        set index [dict get $point index]
        set values [dict get $found $index]
        set step [dict get $point step]
        set at 0
        set delays [dict create]
        set stuck {}
        set short {}
        foreach {node tree} $measured {
            lassign [lrange $values $at [expr {$at + 1}]] delay slew
            incr at 2
            if {[output_edge $tree $point] eq "none"} {
                continue
            }
            if {$delay == -1 && $slew == -1} {
                lappend stuck $node
                continue
            }
            if {$slew <= 0} {
                error "compare: $where point $index: slew $slew at $node"
            }
            dict set delays $node $delay
            if {$slew < $char::edge_steps * $step} {
                lappend short $slew
            }
        }
        set charges [dict create]
        foreach supply $supplies {
            dict set charges $supply [lindex $values $at]
            incr at
        }
        set flows [dict create]
        foreach input $inputs {
            dict set flows $input [lindex $values $at]
            incr at
        }
        set settled 1
        set levels [dict create]
        foreach node $watched {
            lassign [lrange $values $at [expr {$at + 1}]] late end
            incr at 2
            if {abs($end - $late) > $char::settle_share * $vdd} {
                set settled 0
            }
            foreach input $inputs {
                if {$node eq [string tolower $input]} {
                    dict set levels $input $end
                }
            }
        }
        dict for {input level} $levels {
            if {abs($level - ![dict get [after $point] $input] * $vdd) < 0.1 * $vdd} {
                error "compare: $where point $index: pin $input ends at the wrong rail, $level V"
            }
        }
        set pin_slew ""
        if {$from_pin} {
            set pin_slew [lindex $values $at]
            if {$pin_slew <= 0} {
                error "compare: $where point $index: pin slew $pin_slew at [dict get $point input]"
            }
            if {$pin_slew < $char::edge_steps * $step} {
                lappend short $pin_slew
            }
        }

        if {[llength $short]} {
            if {[dict get $point pass] >= $char::passes} {
                error "compare: $where point $index: output edge of [tcl::mathfunc::min {*}$short] s still under $char::edge_steps steps after $char::passes runs"
            }
            dict set point step [expr {[tcl::mathfunc::min {*}$short] / ($char::refine_margin * $char::edge_steps)}]
            dict incr point pass
        }
        if {!$settled} {
            if {[dict get $point settle] >= $char::settle_passes} {
                error "compare: $where point $index: not settled after $char::settle_passes runs"
            }
            dict incr point settle
        }
        if {[llength $short] || !$settled} {
            lappend again $point
            continue
        }
        if {[llength $stuck] && ![dict exists $job contested]} {
            error "compare: $where point $index: [join $stuck {, }] settled without switching"
        }
        dict set results([key $job]) points $index [dict create point $point delays $delays stuck $stuck \
            charges $charges flows $flows levels $levels end [end_time $point] pin_slew $pin_slew]
    }
    if {[llength $again]} {
        return [list [transition_job $job $again]]
    }
    return {}
}

# Static power in W of every input state, the sum over every supply.
proc compare::StaticDone {job found} {
    variable results
    set vdd [dict get $job corner vdd]
    set states [cell::states [dict get $job inputs]]
    set supplies [llength [supplies $job]]
    set powers {}
    dict for {index values} $found {
        set state [lindex $states $index]
        set power 0.0
        foreach current [lrange $values 0 [expr {$supplies - 1}]] {
            set power [expr {$power - $vdd * $current}]
        }
        foreach {node tree} [measured $job] level [lrange $values $supplies end] {
            set expected [cell::evaluate $tree $state]
            if {abs($level - $expected * $vdd) > 0.1 * $vdd} {
                error "compare: [key $job] state {$state}: $node is at $level V"
            }
        }
        lappend powers $power
    }
    dict set results([key $job]) static $powers
    return {}
}

# FIGURES
# Energy of a transition in J: the charge drawn from every supply at VDD,
# less the static power of the state before the input's 50% point and of
# the state after it. Charges in C, powers in W, times in s.
proc compare::transition_energy {vdd charges before after middle end} {
    set drawn 0.0
    foreach charge $charges {
        set drawn [expr {$drawn - $vdd * $charge}]
    }
    expr {$drawn - $before * $middle - $after * ($end - $middle)}
}

proc compare::state_code {inputs levels} {
    set code 0
    foreach input $inputs {
        set code [expr {2 * $code + [dict get $levels $input]}]
    }
    return $code
}

proc compare::mean {values} {
    if {[llength $values] == 0} {
        error "compare: no values to average"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc compare::largest {values} {
    if {[llength $values] == 0} {
        error "compare: no values to pick from"
    }
    tcl::mathfunc::max {*}$values
}

# Per transition at one load: energy in J, what entered through the pins in
# J, and the delay of every measured output that switched in s.
proc compare::transition_figures {bench load} {
    variable results
    set key [key $bench]
    if {![info exists results($key)] || ![dict exists $results($key) static]} {
        error "compare: no results for $key"
    }
    set vdd [dict get $bench corner vdd]
    set inputs [dict get $bench inputs]
    set static [dict get $results($key) static]
    set energies {}
    set flows {}
    set delays {}
    foreach point [dict get $bench points] {
        if {[dict get $point load] != $load} {
            continue
        }
        set index [dict get $point index]
        if {![dict exists $results($key) points $index]} {
            error "compare: $key has no result for point $index"
        }
        set result [dict get $results($key) points $index]
        set middle [expr {$char::start_time + 0.5 * [char::ramp [dict get $point slew]]}]
        lappend energies [transition_energy $vdd [dict values [dict get $result charges]] \
            [lindex $static [state_code $inputs [before $point]]] \
            [lindex $static [state_code $inputs [after $point]]] \
            $middle [dict get $result end]]
        lappend flows [tcl::mathop::+ {*}[dict values [dict get $result flows]]]
        lappend delays {*}[dict values [dict get $result delays]]
    }
    if {[llength $energies] == 0} {
        error "compare: $key has no transition at $load pF"
    }
    dict create energies $energies flows $flows delays $delays
}

proc compare::summary {figures} {
    dict create \
        energy_mean [mean [dict get $figures energies]] energy_largest [largest [dict get $figures energies]] \
        flow_mean [mean [dict get $figures flows]] flow_largest [largest [dict get $figures flows]] \
        delay_worst [largest [dict get $figures delays]] delay_mean [mean [dict get $figures delays]]
}

# DRIVER EFFECT
# An added delay is absorbed where it stays within effect_share of the
# ideal-source delay or effect_floor, whichever is larger: the tolerance
# between a Liberty table and signoff's own simulation.
proc compare::effect_limit {delay} {
    variable effect_share
    variable effect_floor
    expr {max($effect_share * $delay, $effect_floor)}
}

proc compare::absorbed {delay difference} {
    expr {$difference <= [effect_limit $delay]}
}

# Rows are dicts with delay and difference; returns the row whose
# difference takes the largest share of its limit, the first on a tie.
proc compare::worst_effect {rows} {
    if {[llength $rows] == 0} {
        error "compare: no driver effect to judge"
    }
    set worst ""
    foreach row $rows {
        set share [expr {[dict get $row difference] / [effect_limit [dict get $row delay]]}]
        if {$worst eq "" || $share > $best} {
            set worst $row
            set best $share
        }
    }
    return $worst
}

# Benches of one cell at one corner. Every arc that has a passed side input
# or a passed switching input gets a bench with ideal sources. An arc with a
# passed side input also gets one with the passed side inputs on inverter
# drivers for each number of copies (role side), and an arc from a passed
# input one with the switching input on an inverter driver, timed from the
# pin (role switching).
proc compare::effect_benches {description corner netlists passed} {
    variable effect_points
    variable fanouts
    set name [dict get $description name]
    set inputs [dict get $description inputs]
    set benches {}
    foreach arc [cell::arcs $description] {
        set related [dict get $arc related]
        set pin [dict get $arc pin]
        set statics_passed {}
        foreach input $inputs {
            if {$input ne $related && $input in $passed} {
                lappend statics_passed $input
            }
        }
        set switching_passed [expr {$related in $passed}]
        if {[llength $statics_passed] == 0 && !$switching_passed} {
            continue
        }
        set points {}
        set index 0
        foreach case [dict get $arc cases] {
            foreach pair $effect_points {
                lassign $pair slew load
                lappend points [point $index $related [dict get $case edge] [dict get $case side] $slew $load]
                incr index
            }
        }
        set variants [list ideal ideal 1 {}]
        foreach copies $fanouts {
            if {[llength $statics_passed]} {
                lappend variants side inverter $copies $statics_passed
            }
            if {$switching_passed} {
                lappend variants switching inverter $copies [list $related]
            }
        }
        foreach {role kind copies driven} $variants {
            set drive [dict create]
            foreach input $inputs {
                dict set drive $input [expr {$input in $driven ? $kind : "ideal"}]
            }
            set bench [dict create name "$name $related>$pin $role $kind x$copies" \
                corner $corner netlists $netlists inputs $inputs drive $drive \
                instances [list [dict create cell $name description $description copies $copies loaded [list $pin]]] \
                points $points arc $arc role $role copies $copies driven $driven]
            if {$role eq "switching"} {
                dict set bench origin pin
            }
            if {$kind ne "ideal"} {
                dict set bench contested 1
            }
            lappend benches $bench
        }
    }
    return $benches
}

# For every point of every switching bench, the same case from an ideal
# ramp whose 20% to 80% slew is the one that the inverter gave the pin, on
# one copy of the cell (role reference).
proc compare::reference_benches {benches} {
    set references {}
    foreach bench $benches {
        if {[dict get $bench role] ne "switching"} {
            continue
        }
        set points {}
        foreach point [dict get $bench points] {
            set index [dict get $point index]
            set pin_slew [dict get [bench_result $bench $index] pin_slew]
            if {![string is double -strict $pin_slew] || $pin_slew <= 0} {
                error "compare: [key $bench] point $index has no pin slew"
            }
            lappend points [point $index [dict get $point input] [dict get $point edge] [dict get $point side] \
                [number [expr {$pin_slew * 1e9}]] [dict get $point load]]
        }
        set arc [dict get $bench arc]
        set drive [dict map {input kind} [dict get $bench drive] {set kind ideal}]
        set instances [lmap instance [dict get $bench instances] {dict replace $instance copies 1}]
        lappend references [dict replace [dict remove $bench contested] \
            name "[dict get [lindex $instances 0] cell] [dict get $arc related]>[dict get $arc pin] reference ideal x[dict get $bench copies]" \
            drive $drive instances $instances points $points role reference driven {}]
    }
    return $references
}

proc compare::arc_key {bench {role ""}} {
    if {$role eq ""} {
        set role [dict get $bench role]
    }
    list $role [dict get $bench arc related] [dict get $bench arc pin] [dict get $bench corner name] [dict get $bench copies]
}

proc compare::bench_result {bench index} {
    variable results
    set key [key $bench]
    if {![info exists results($key)] || ![dict exists $results($key) points $index]} {
        error "compare: $key has no result for point $index"
    }
    dict get $results($key) points $index
}

# One row per role, arc, case, point and number of copies on the inverter.
# A side row holds the ideal delay, the delay with the inverters, their
# difference, and the energy that the ideal sources of the passed side
# inputs delivered. A switching row holds the delay from the pin with the
# inverter, the ideal delay at the pin's slew as its reference, the ideal
# delay at the table's slew, the pin's slew, and the energy that the
# switching input's ideal source delivered at the table's slew.
proc compare::effect_rows {benches} {
    set found [dict create]
    foreach bench $benches {
        dict set found [arc_key $bench] $bench
    }
    set rows {}
    foreach bench $benches {
        set role [dict get $bench role]
        if {$role ni {side switching}} {
            continue
        }
        set arc [dict get $bench arc]
        set ideal_key [arc_key [dict replace $bench copies 1] ideal]
        if {![dict exists $found $ideal_key]} {
            error "compare: no ideal-source bench beside [key $bench]"
        }
        set ideal [dict get $found $ideal_key]
        if {$role eq "switching"} {
            set reference_key [arc_key $bench reference]
            if {![dict exists $found $reference_key]} {
                error "compare: no reference bench beside [key $bench]"
            }
            set reference [dict get $found $reference_key]
        }
        lassign [measured $bench] node tree
        foreach point [dict get $bench points] {
            set index [dict get $point index]
            set result [bench_result $bench $index]
            set ideal_result [bench_result $ideal $index]
            set nominal [dict get $ideal_result delays $node]
            set row [dict create role $role corner [dict get $bench corner name] corner_vdd [dict get $bench corner vdd] \
                related [dict get $arc related] edge [dict get $point edge] \
                pin [dict get $arc pin] out [output_edge $tree $point] side [dict get $point side] \
                slew [dict get $point slew] load [dict get $point load] copies [dict get $bench copies]]
            set energy 0.0
            set levels [dict create]
            foreach input [dict get $bench driven] {
                set energy [expr {$energy + [dict get $ideal_result flows $input]}]
                dict set levels $input [dict get $result levels $input]
            }
            if {$role eq "switching"} {
                set delay [dict get [bench_result $reference $index] delays $node]
                dict set row nominal $nominal
                dict set row pin_slew [dict get $result pin_slew]
            } else {
                set delay $nominal
            }
            if {$node in [dict get $result stuck]} {
                set driven Inf
            } else {
                set driven [dict get $result delays $node]
            }
            lappend rows [dict merge $row [dict create delay $delay driven $driven \
                difference [expr {$driven - $delay}] energy $energy levels $levels]]
        }
    }
    unreachable $rows
}

# A case whose starting state is entered only by edges that fail cannot
# start there in the block, though the operating point may find the working
# state, so it fails too. An edge fails where any of its outputs does, and
# marking one case can close another state, so the marking repeats.
proc compare::unreachable {rows} {
    while 1 {
        set edges [dict create]
        foreach row $rows {
            set key [list {*}[Group $row] [dict get $row related] [dict get $row edge] [dict get $row side]]
            set works [expr {[dict get $row driven] != Inf}]
            if {[dict exists $edges $key]} {
                set works [expr {$works && [dict get $edges $key works]}]
            }
            dict set edges $key [dict create works $works state [list {*}[Group $row] [State [after [Edge $row]]]]]
        }
        set entered [dict create]
        dict for {key edge} $edges {
            set state [dict get $edge state]
            set works [dict get $edge works]
            if {[dict exists $entered $state]} {
                set works [expr {$works || [dict get $entered $state]}]
            }
            dict set entered $state $works
        }
        set changed 0
        set marked {}
        foreach row $rows {
            set start [list {*}[Group $row] [State [before [Edge $row]]]]
            if {[dict get $row driven] != Inf && [dict exists $entered $start] && ![dict get $entered $start]} {
                dict set row driven Inf
                dict set row difference Inf
                dict set row unreached 1
                set changed 1
            }
            lappend marked $row
        }
        set rows $marked
        if {!$changed} {
            return $rows
        }
    }
}

proc compare::Edge {row} {
    dict create input [dict get $row related] edge [dict get $row edge] side [dict get $row side]
}

proc compare::Group {row} {
    list [dict get $row role] [dict get $row corner] [dict get $row copies] [dict get $row slew] [dict get $row load]
}

proc compare::State {levels} {
    lsort -stride 2 -index 0 $levels
}

# RUN
# The references of the switching benches, which need their pin slews,
# run after them.
proc compare::run_references {benches workers work} {
    set references [reference_benches $benches]
    if {[llength $references]} {
        run $references {} $workers $work 0
    }
    return $references
}

# A run that is not fresh keeps the results of the runs before it.
proc compare::run {benches static workers work {fresh 1}} {
    variable results
    if {$fresh} {
        array unset results
    }
    set jobs {}
    foreach bench $benches {
        set results([key $bench]) [dict create points {}]
        lappend jobs [transition_job $bench [dict get $bench points]]
    }
    foreach bench $static {
        lappend jobs [static_job $bench]
    }
    file delete -force $work
    file mkdir $work
    char::run_pool $jobs $workers $work
}

# The commit of the working tree, marked where anything but the given
# generated files differs from it.
proc compare::revision {generated} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        error "compare: no git commit: $commit"
    }
    if {[catch {exec git rev-parse --show-toplevel} top]} {
        error "compare: no git work tree: $top"
    }
    set pathspec [list .]
    foreach path $generated {
        set path [file normalize $path]
        if {[string first [file normalize $top]/ $path] == 0} {
            lappend pathspec ":(exclude)$path"
        }
    }
    if {[catch {exec git status --porcelain -- {*}$pathspec} changes]} {
        error "compare: git status failed: $changes"
    }
    if {[string trim $changes] ne ""} {
        append commit " + local changes"
    }
    return $commit
}

# DOCUMENTS
proc compare::femto {joules} {
    format %.1f [expr {$joules * 1e15}]
}

proc compare::pico {seconds} {
    format %.0f [expr {$seconds * 1e12}]
}

proc compare::corner_label {corner} {
    format "%s, %.2f V, %s C" [dict get $corner name] [dict get $corner vdd] [dict get $corner temp]
}

proc compare::side_text {side} {
    set terms {}
    dict for {pin level} $side {
        lappend terms "$pin = $level"
    }
    join $terms ", "
}

proc compare::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

# The text between one cell's driver-effect markers of a hand-written file
# is replaced, and nothing else.
proc compare::markers {cell} {
    list "<!-- driver effect of $cell: generated by scripts/compare.tcl, do not edit by hand -->" \
        "<!-- end of the driver effect of $cell -->"
}

proc compare::replace_section {text cell section} {
    lassign [markers $cell] section_start section_end
    set first [string first $section_start $text]
    set last [string first $section_end $text]
    if {$first < 0 || $last < 0} {
        error "compare: the driver-effect markers of $cell are missing"
    }
    if {[string first $section_start $text [expr {$first + 1}]] >= 0
            || [string first $section_end $text [expr {$last + 1}]] >= 0} {
        error "compare: a driver-effect marker of $cell is given twice"
    }
    if {$last < $first} {
        error "compare: the driver-effect markers of $cell are out of order"
    }
    set head [string range $text 0 [expr {$first + [string length $section_start] - 1}]]
    set tail [string range $text $last end]
    return "$head\n$section\n$tail"
}

# One sentence on the driver effect for the comparison: the worst added
# delay with one cell on the inverter, and the fewest cells with which an
# output fails.
proc compare::effect_summary {rows} {
    variable fanouts
    if {[llength $rows] == 0} {
        return "No input of our cell feeds pass-device diffusion, so a real driver sees only gate load. `doc/cells.md` says so in place of the per-arc driver effect."
    }
    set single [worst_effect [lmap row $rows {
        if {[dict get $row copies] != [lindex $fanouts 0]} continue
        set row
    }]]
    set fewest ""
    foreach row $rows {
        if {[dict get $row driven] == Inf && ($fewest eq "" || [dict get $row copies] < $fewest)} {
            set fewest [dict get $row copies]
        }
    }
    if {[dict get $single driven] == Inf} {
        set text "Driven from an extracted `hb_inv_1`, a passed input makes the output fail even with one cell on the driver"
    } else {
        set text "Driven from an extracted `hb_inv_1`, a passed input adds up to [difference_text $single] ps ([format %+.1f [expr {100.0 * [dict get $single difference] / [dict get $single delay]}]]%) to an arc with one cell on the driver"
        if {$fewest ne ""} {
            append text ", and with $fewest or more cells on one driver the cells hold the pin between the rails and the output fails"
        }
    }
    return "$text. `doc/cells.md` gives every arc."
}

proc compare::pins_text {passed} {
    if {[llength $passed]} {
        return "[join $passed { and }] of our cell feed pass-device diffusion, so this is energy that the buffers deliver into the cell's internal nodes. The kit cells' pins feed gates only, so for them it is the energy of the gate charge, which a falling pin gives back, and its mean is close to zero."
    }
    return "The pins of our cell and of the kit's feed gates only, so this is the energy of the gate charge, which a falling pin gives back, and its mean is close to zero."
}

proc compare::liberty_text {passed} {
    if {[llength $passed]} {
        return "The Liberty of our cell is characterised from ideal sources, as signoff simulates it, and its internal power is the cell's own supply energy. It leaves out what a real driver's resistance adds to an arc that charges a node through a passed input, and the energy that enters through the pins. Both are in the figures above, which is why they are taken from the buffer's input and summed over every supply. `doc/cells.md` gives the delay part per arc."
    }
    return "The Liberty of our cell is characterised from ideal sources, as signoff simulates it, and its internal power is the cell's own supply energy. Its pins load a driver with gate charge only, which the Liberty's pin capacitance gives, so a timing or power tool needs nothing beyond the Liberty for it. The figures above are taken from the buffer's input and summed over every supply, as for every cell."
}

proc compare::comparison_text {run figures effect} {
    variable cell
    variable kit_cells
    variable slew
    variable loads
    set lines [list "<!-- Generated by scripts/compare.tcl; edit the script and run it again, not this file. -->" \
        "# Comparison with the kit" "" \
        "`$cell` gives XOR and XNOR of A and B in one cell. The kit needs two cells for the pair, `[lindex $kit_cells 0]` and `[lindex $kit_cells 1]`, so we compare our cell with each of them and with both together. Every figure below comes from `[dict get $run command]` at commit `[dict get $run commit]`." \
        "" "## Area" ""]

    # AREA
    set rows {}
    set ours [dict get $figures area $cell]
    set our_area [expr {[lindex $ours 0] * [lindex $ours 1]}]
    lappend rows [list "`$cell`" {*}[lmap size $ours {format %.2f $size}] [format %.2f $our_area] ""]
    set pair 0.0
    foreach kit $kit_cells {
        lassign [dict get $figures area $kit] width height
        set area [expr {$width * $height}]
        set pair [expr {$pair + $area}]
        lappend rows [list "`$kit`" [format %.2f $width] [format %.2f $height] [format %.2f $area] [format %.2f [expr {$our_area / $area}]]]
    }
    lappend rows [list "both kit cells" "" "" [format %.2f $pair] [format %.2f [expr {$our_area / $pair}]]]
    lappend lines [table {cell "width (um)" "height (um)" "area (um²)" "ours over it"} $rows] "" \
        "Widths and heights are the SIZE lines of `lef/$cell.lef` and of the kit's `sg13g2_stdcell.lef`." \
        "" "## Transistor count" ""

    # DEVICES
    set rows [list [list "`$cell`" [dict get $figures devices $cell] "no count for the gate alone"]]
    set total 0
    foreach kit $kit_cells {
        set count [dict get $figures devices $kit]
        incr total $count
        lappend rows [list "`$kit`" $count ""]
    }
    lappend rows [list "both kit cells" $total ""]
    lappend lines [table {cell "devices in the CDL" thesis} $rows] "" \
        "The thesis (\"64 x 64 Bit Multiplier Using Pass Logic\", Appendix, XOR-XNOR Combination Gate) gives the gate as the pass-logic expressions XOR = A'(B) + B'(A) + AB(0) and XNOR = A(B) + B(A) + A'B'(1). Its figure of the circuit did not survive the text extraction, and the text states no transistor count for the gate alone. Our reading is the feedback form of those expressions, which has six devices: four pass devices and two feedback devices. Our CDL adds an output inverter to each of the two nodes[expr {[llength [dict get $figures passed]] ? "" : " and an inverter on each input, which drives the pass network"}]." \
        "" "## Energy and delay" "" \
        "Every cell is simulated in ngspice on its extracted netlist, with the same bench for ours and the kit's:" "" \
        "- Each input pin is driven by its own extracted `sg13g2_buf_1` on a supply of its own. The buffer's input is an ideal ramp of $slew ns (20% to 80%) or a DC level, and a 0 V source between buffer and pin meters what enters the pin." \
        "- The cell has its own supply. The loaded outputs carry [join [lmap load $loads {format "%g fF" [expr {$load * 1e3}]}] { or }], and the other outputs are unloaded." \
        "- Every single-input transition from every input state runs, eight for two inputs, at every corner." \
        "- The energy of a transition is what every supply (both buffers and the cell) delivers until every node has settled, less the static power of the input states before and after the edge. The ideal ramps at the buffer inputs are not counted, because every bench has the same buffers." \
        "- \"Through the pins\" is the integral of v(pin) times i(pin), summed over both pins. [pins_text [dict get $figures passed]]" \
        "- The delay runs from the buffer's input at 50% to the output at 50%, so it holds the buffer's own delay, which is alike for every cell. Worst and mean are over every transition that switches a loaded output."

    # BENCH TABLES
    set header {cell corner "energy, mean (fJ)" "energy, largest (fJ)" "through the pins, mean (fJ)" "through the pins, largest (fJ)" "delay, worst (ps)" "delay, mean (ps)"}
    foreach comparison [dict get $figures comparisons] {
        lappend lines "" "### [dict get $comparison title]"
        foreach load $loads {
            set rows {}
            foreach entry [dict get $comparison entries] {
                foreach corner [dict get $figures corners] {
                    set summary [dict get $entry summaries [dict get $corner name] $load]
                    lappend rows [list [dict get $entry label] [dict get $corner name] \
                        [femto [dict get $summary energy_mean]] [femto [dict get $summary energy_largest]] \
                        [femto [dict get $summary flow_mean]] [femto [dict get $summary flow_largest]] \
                        [pico [dict get $summary delay_worst]] [pico [dict get $summary delay_mean]]]
                }
            }
            lappend lines "" "At [format %g [expr {$load * 1e3}]] fF:" "" [table $header $rows]
        }
    }

    # MEANING
    set both [lindex [dict get $figures comparisons] end]
    lassign [dict get $both entries] our_entry kit_entry
    set typical [dict get [lindex [dict get $figures corners] 0] name]
    set load [lindex $loads 0]
    set ours [dict get $our_entry summaries $typical $load]
    set kits [dict get $kit_entry summaries $typical $load]
    set energy_ratio [expr {[dict get $ours energy_mean] / [dict get $kits energy_mean]}]
    set delay_ratio [expr {[dict get $ours delay_worst] / [dict get $kits delay_worst]}]
    set share [expr {100.0 * [dict get $ours flow_mean] / [dict get $ours energy_mean]}]
    set furthest ""
    foreach corner [dict get $figures corners] {
        set name [dict get $corner name]
        set ratio [expr {[dict get $our_entry summaries $name $load delay_worst] / [dict get $kit_entry summaries $name $load delay_worst]}]
        if {$furthest eq "" || $ratio > $furthest_ratio} {
            set furthest $name
            set furthest_ratio $ratio
        }
    }
    lappend lines "" "## What the figures mean" "" \
        "- With both outputs loaded at $typical and [format %g [expr {$load * 1e3}]] fF, our cell takes [format %.2f $energy_ratio] times the mean energy of the two kit cells together, and its worst delay is [format %.2f $delay_ratio] times theirs. Of our mean energy, [format %.0f $share]% enters through the pins[expr {[llength [dict get $figures passed]] ? ", drawn from the buffers' supplies and not from the cell's" : ", as gate charge"}]." \
        "- Our worst delay is furthest from the kit's at $furthest, [format %.1f $furthest_ratio] times theirs with both outputs loaded." \
        "- [effect_summary $effect]" \
        "- [liberty_text [dict get $figures passed]]" \
        ""
    join $lines \n
}

# The case of a row, alike for every number of cells on the inverter.
proc compare::effect_case {row} {
    lmap field {role corner related edge pin out side slew load} {dict get $row $field}
}

# Picoseconds of a difference, or "fails" where the output did not switch.
proc compare::difference_text {row} {
    if {[dict get $row driven] == Inf} {
        return fails
    }
    format %+.1f [expr {[dict get $row difference] * 1e12}]
}

proc compare::cell_count {copies} {
    expr {$copies == 1 ? "one cell" : "$copies cells"}
}

proc compare::names_text {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc compare::effect_where {row {cells 1}} {
    set text "[dict get $row related] to [dict get $row pin] [dict get $row out]"
    if {[dict size [dict get $row side]]} {
        append text " with [side_text [dict get $row side]]"
    }
    append text " at [dict get $row corner], [dict get $row slew] ns and [dict get $row load] pF"
    if {$cells} {
        append text ", with [cell_count [dict get $row copies]] on the inverter"
    }
    return $text
}

# The verdict on the rows of one role. The worst case over every number of
# cells decides; the worst with one cell is quoted as well, since a failure
# with more cells gives no delay. The pins named are the inverter-driven
# pins of the rows past their limit, in the order of inputs.
proc compare::effect_verdict {rows inputs} {
    variable fanouts
    set worst [worst_effect $rows]
    set single [worst_effect [lmap row $rows {
        if {[dict get $row copies] != [lindex $fanouts 0]} continue
        set row
    }]]
    set sentences {}
    if {[dict get $worst driven] == Inf} {
        set counts {}
        foreach copies $fanouts {
            set failed 0
            set total 0
            foreach row $rows {
                if {[dict get $row copies] == $copies} {
                    incr total
                    incr failed [expr {[dict get $row driven] == Inf}]
                }
            }
            if {$failed == $total} {
                lappend counts "all $total cases with [cell_count $copies] on the inverter"
            } elseif {$failed} {
                lappend counts "$failed of the $total cases with [cell_count $copies] on the inverter"
            }
        }
        set held {}
        foreach row $rows {
            if {[dict get $row driven] != Inf} {
                continue
            }
            dict for {pin level} [dict get $row levels] {
                if {min($level, [dict get $row corner_vdd] - $level) > 0.1 * [dict get $row corner_vdd]} {
                    lappend held [format "%s at %.2f V" $pin $level]
                }
            }
            if {[llength $held]} {
                set example $row
                break
            }
        }
        set sentence "The output does not reach its level before or after the edge (\"fails\" below) in [join $counts { and in }], because the cells hold a driven pin between the rails against the inverter"
        if {[llength $held]} {
            append sentence ", as in [effect_where $example] ([join $held {, }])"
        }
        lappend sentences "$sentence."
        set unreached [llength [lsearch -all -exact [lmap row $rows {dict exists $row unreached}] 1]]
        if {$unreached} {
            lappend sentences "Of these, $unreached start from an operating point in which the cells work, but every edge into that state fails, so in the block they start from the failing state."
        }
    }
    if {[dict get $single driven] != Inf} {
        set percent [expr {100.0 * [dict get $single difference] / [dict get $single delay]}]
        lappend sentences "With [cell_count [dict get $single copies]] on the inverter the worst effect is [difference_text $single] ps on [format %.1f [expr {[dict get $single delay] * 1e12}]] ps ([format %+.1f $percent]%), on [effect_where $single 0], against a limit of [format %.1f [expr {[effect_limit [dict get $single delay]] * 1e12}]] ps there."
    }
    if {[dict get $worst driven] != Inf && $worst ne $single} {
        set percent [expr {100.0 * [dict get $worst difference] / [dict get $worst delay]}]
        lappend sentences "With [cell_count [dict get $worst copies]] on the inverter it is [difference_text $worst] ps on [format %.1f [expr {[dict get $worst delay] * 1e12}]] ps ([format %+.1f $percent]%), on [effect_where $worst 0], against a limit of [format %.1f [expr {[effect_limit [dict get $worst delay]] * 1e12}]] ps."
    }
    set over {}
    set all {}
    foreach row $rows {
        set past [expr {[dict get $row driven] == Inf || ![absorbed [dict get $row delay] [dict get $row difference]]}]
        foreach pin [dict keys [dict get $row levels]] {
            dict set all $pin 1
            if {$past} {
                dict set over $pin 1
            }
        }
    }
    set order [input_order $inputs]
    if {[dict size $over]} {
        set pins [lsort -command $order [dict keys $over]]
        lappend sentences "The block cannot absorb this driver effect, and [names_text $pins] must be buffered inside the cell."
    } else {
        set pins [lsort -command $order [dict keys $all]]
        lappend sentences "The block can absorb this driver effect, and [names_text $pins] [expr {[llength $pins] == 1 ? "needs" : "need"}] no buffer inside the cell for it."
    }
    join $sentences " "
}

proc compare::input_order {inputs} {
    list apply {{inputs first second} {
        expr {[lsearch -exact $inputs $first] - [lsearch -exact $inputs $second]}
    }} $inputs
}

proc compare::effect_text {run description passed rows corners} {
    variable fanouts
    set cell [dict get $description name]
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set netlist [expr {[dict exists $run netlist] ? [dict get $run netlist] : "its extracted netlist"}]
    set most [lindex $fanouts end]
    set lines [list "Figures from `[dict get $run command]` at commit `[dict get $run commit]`." ""]
    if {[llength $passed] == 0} {
        if {[llength $rows]} {
            error "compare: driver-effect rows for $cell, which has no passed input"
        }
        lappend lines "No input of `$cell` feeds pass-device diffusion in $netlist: each pin reaches only gates, so a real driver sees the gate load that the Liberty's pin capacitance gives, and there is no driver effect to measure."
        return [join $lines \n]
    }

    # METHOD
    set roles [dict create side {} switching {}]
    foreach row $rows {
        dict lappend roles [dict get $row role] $row
    }
    if {[llength [dict get $roles side]] + [llength [dict get $roles switching]] == 0} {
        error "compare: no driver-effect rows for $cell, whose [names_text $passed] [expr {[llength $passed] == 1 ? "feeds" : "feed"}] pass-device diffusion"
    }
    set passed [lsort -command [input_order $inputs] $passed]
    set intro "[names_text $passed] of `$cell` [expr {[llength $passed] == 1 ? "feeds" : "feed"}] pass-device diffusion in $netlist. The Liberty drives every pin from an ideal source. Below, an extracted `hb_inv_1` drives the passed pins instead"
    if {[llength [dict get $roles side]] && [llength [dict get $roles switching]]} {
        append intro ", where they are side inputs of an arc and where they are its switching pin."
    } elseif {[llength [dict get $roles side]]} {
        append intro " where they are side inputs of an arc."
    } else {
        append intro " where they are the switching pin of an arc."
    }
    if {[llength $outputs] == 1} {
        append intro " `[lindex $outputs 0]` carries the load of the row."
    } else {
        append intro " The arc's output carries the load of the row, and the other [expr {[llength $outputs] == 2 ? "output is" : "outputs are"}] unloaded."
    }
    append intro " In the columns for more cells the inverter drives that pin of that many copies of the cell, whose other pins share their sources, up to the $most inputs that a driver in the block carries."
    lappend lines $intro "" \
        "We count a driver effect as absorbed by the block where the added delay stays within [format %.0f [expr {$compare::effect_share * 100}]]% of the ideal-source delay or [format %.0f [expr {$compare::effect_floor * 1e12}]] ps, whichever is larger, which is the tolerance that signoff allows between a Liberty table and its own simulation."

    # PASSED SIDE PINS
    set side_rows [dict get $roles side]
    if {[llength $side_rows]} {
        set several 0
        foreach row $side_rows {
            if {[dict size [dict get $row levels]] > 1} {
                set several 1
            }
        }
        set text "For every arc and sensitising side state the switching pin is an ideal ramp, as in the Liberty. The passed side pins are driven either by ideal DC sources or each by its own extracted `hb_inv_1` whose input is held at the complement."
        if {$several} {
            append text " The inverters drive every passed side pin of an arc at once, so a row does not tell which of them causes its effect."
        }
        append text " The source energy is what the ideal sources of the passed side pins deliver until every node has settled (the integral of V times i), summed over those pins. [effect_verdict $side_rows $inputs]"
        lappend lines "" "#### Passed side pins" "" $text
        set header [list arc output side "slew (ns)" "load (pF)" "ideal (ps)" "hb_inv_1 (ps)" "difference (ps)" "difference (%)"]
        lappend lines {*}[effect_tables $side_rows $corners $header {}]
    }

    # PASSED SWITCHING PINS
    set switching_rows [dict get $roles switching]
    if {[llength $switching_rows]} {
        set related {}
        foreach row $switching_rows {
            if {[dict get $row related] ni $related} {
                lappend related [dict get $row related]
            }
        }
        set related [lsort -command [input_order $inputs] $related]
        set text "For the arcs from [names_text $related] the switching pin is driven by an extracted `hb_inv_1` whose input is an ideal ramp of the row's slew with the opposite edge, and the side pins are ideal DC sources. The delay runs from the pin's own 50% point, which is the inverter's output, to the output's 50% point. The inverter gives the pin an edge of its own (\"pin slew\", 20% to 80%, with one cell), and a timing tool reads the Liberty at that slew. The reference is therefore the same case from an ideal ramp of the pin's slew (\"ideal, pin's slew\"), and every difference is taken against the reference with the same number of cells. The delay from an ideal ramp of the row's slew, which is what the Liberty gives for the row, is shown beside it (\"ideal, row's slew\"). The source energy is what the ideal ramp of the row's slew delivers into the pin until every node has settled. [effect_verdict $switching_rows $inputs]"
        lappend lines "" "#### Passed switching pins" "" $text
        set header [list arc output side "slew (ns)" "load (pF)" "pin slew (ns)" "ideal, row's slew (ps)" "ideal, pin's slew (ps)" "hb_inv_1 (ps)" "difference (ps)" "difference (%)"]
        lappend lines {*}[effect_tables $switching_rows $corners $header {pin_slew nominal}]
    }
    join $lines \n
}

# One table per corner of the one-cell rows of one role, with the difference
# for each further number of cells beside each row. Extra names the fields
# shown before the delays: pin_slew and nominal.
proc compare::effect_tables {rows corners header extra} {
    variable fanouts
    set others [lrange $fanouts 1 end]
    set many [dict create]
    foreach row $rows {
        dict set many [dict get $row copies] [effect_case $row] $row
    }
    foreach copies $others {
        lappend header "[cell_count $copies], difference (ps)"
    }
    lappend header "source energy (fJ)"
    set lines {}
    foreach corner $corners {
        set table_rows {}
        foreach row $rows {
            if {[dict get $row corner] ne [dict get $corner name] || [dict get $row copies] != [lindex $fanouts 0]} {
                continue
            }
            if {[dict get $row driven] == Inf} {
                set driven fails
                set percent ""
            } else {
                set driven [format %.1f [expr {[dict get $row driven] * 1e12}]]
                set percent [format %+.1f [expr {100.0 * [dict get $row difference] / [dict get $row delay]}]]
            }
            set side [side_text [dict get $row side]]
            set line [list "[dict get $row related] to [dict get $row pin]" [dict get $row out] \
                [expr {$side eq "" ? "none" : $side}] [dict get $row slew] [dict get $row load]]
            if {"pin_slew" in $extra} {
                lappend line [format %.4f [expr {[dict get $row pin_slew] * 1e9}]]
            }
            if {"nominal" in $extra} {
                lappend line [format %.1f [expr {[dict get $row nominal] * 1e12}]]
            }
            lappend line [format %.1f [expr {[dict get $row delay] * 1e12}]] $driven [difference_text $row] $percent
            foreach copies $others {
                if {![dict exists $many $copies [effect_case $row]]} {
                    error "compare: no [cell_count $copies] result beside [dict get $row related] to [dict get $row pin] at [dict get $row corner]"
                }
                lappend line [difference_text [dict get $many $copies [effect_case $row]]]
            }
            lappend table_rows [list {*}$line [femto [dict get $row energy]]]
        }
        if {[llength $table_rows]} {
            lappend lines "" "At [corner_label $corner]:" "" [table $header $table_rows]
        }
    }
    return $lines
}

# RUNS
proc compare::netlist_text {cell overrides} {
    if {[dict exists $overrides $cell]} {
        return "the netlist that the command names for it"
    }
    return "its extracted netlist"
}

# The driver-effect section of one cell: its benches at every corner, their
# references, and the text between the cell's markers. Paths are relative
# to the repository.
proc compare::effect_command {command cell overrides limits_file work cells_path jobs} {
    set corners [limits::corners $limits_file]
    set description [cell::read [file join cells $cell $cell.tcl]]
    set netlists [dict create]
    foreach name [list $cell hb_inv_1] {
        dict set netlists $name [file normalize [file join build extracted $name.spice]]
    }
    set netlists [dict merge $netlists $overrides]
    replace_section [tcl_file::text $cells_path compare] $cell ""
    set commit [revision [list $cells_path]]
    set passed [passed_pins [dict get $netlists $cell] $cell [dict get $description inputs]]

    set benches {}
    foreach corner $corners {
        lappend benches {*}[effect_benches $description $corner $netlists $passed]
    }
    set rows {}
    if {[llength $benches]} {
        set started [clock milliseconds]
        run $benches {} $jobs $work
        set references [run_references $benches $jobs [file join $work references]]
        puts "compare: [llength $benches] driver-effect benches and [llength $references] references in [expr {([clock milliseconds] - $started) / 1000.0}] s"
        set rows [effect_rows [concat $benches $references]]
    }

    # Read the document again, because another cell's run may have written
    # its own section meanwhile.
    set run [dict create command $command commit $commit netlist [netlist_text $cell $overrides]]
    set cells_text [tcl_file::text $cells_path compare]
    char::write_file $cells_path [replace_section $cells_text $cell [effect_text $run $description $passed $rows $corners]]
    puts "compare: wrote the driver-effect section of $cell in $cells_path"
}

# COMMAND
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc usage {} {
        puts stderr "usage: tclsh scripts/compare.tcl ?-jobs N? ?-netlist CELL=PATH? LIMITS WORKDIR COMPARISON_MD CELLS_MD"
        puts stderr "       tclsh scripts/compare.tcl -effect CELL ?-jobs N? ?-netlist CELL=PATH? LIMITS WORKDIR CELLS_MD"
        exit 2
    }
    set command "tclsh scripts/compare.tcl $argv"
    set jobs [exec nproc]
    set overrides [dict create]
    set effect_cell ""
    while {[string match -* [lindex $argv 0]]} {
        if {[llength $argv] < 2} {
            usage
        }
        set argv [lassign $argv option value]
        switch -- $option {
            -jobs {set jobs $value}
            -netlist {
                if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $value -> name path]} {
                    usage
                }
                dict set overrides $name [file normalize $path]
            }
            -effect {
                if {![regexp {^[A-Za-z0-9_]+$} $value]} {
                    usage
                }
                set effect_cell $value
            }
            default usage
        }
    }
    if {[llength $argv] != ($effect_cell eq "" ? 4 : 3) || ![string is integer -strict $jobs] || $jobs < 1} {
        usage
    }

    if {$effect_cell ne ""} {
        lassign $argv limits_file work cells_path
        if {[catch {compare::effect_command $command $effect_cell $overrides $limits_file $work $cells_path $jobs} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }

    lassign $argv limits_file work comparison_path cells_path

    if {[catch {
        set cell $compare::cell
        set corners [limits::corners $limits_file]
        set description [cell::read [file join cells $cell $cell.tcl]]
        set netlists [dict create]
        foreach name [list $cell {*}$compare::kit_cells sg13g2_buf_1 hb_inv_1] {
            dict set netlists $name [file normalize [file join build extracted $name.spice]]
        }
        set netlists [dict merge $netlists $overrides]
        compare::replace_section [tcl_file::text $cells_path compare] $cell ""
        set commit [compare::revision [list $comparison_path $cells_path]]

        # VIEWS
        set figures [dict create corners $corners]
        dict set figures area $cell [compare::lef_size [file join lef $cell.lef] $cell]
        dict set figures devices $cell [compare::device_count [file join cells $cell $cell.cdl] $cell]
        foreach kit $compare::kit_cells {
            dict set figures area $kit [compare::lef_size [compare::kit_file $compare::kit_lef] $kit]
            dict set figures devices $kit [compare::device_count [compare::kit_file $compare::kit_cdl] $kit]
        }
        set passed [compare::passed_pins [dict get $netlists $cell] $cell [dict get $description inputs]]
        dict set figures passed $passed
        foreach kit $compare::kit_cells {
            if {[llength [compare::passed_pins [dict get $netlists $kit] $kit [dict get [compare::kit_description $kit] inputs]]]} {
                error "compare: kit cell $kit has passed inputs, and the text says it has none"
            }
        }

        # BENCHES
        set points [compare::transitions {A B} $compare::slew $compare::loads]
        set ours [dict create cell $cell description $description copies 1]
        set kit [dict create copies 1]
        set xor [lindex $compare::kit_cells 0]
        set xnor [lindex $compare::kit_cells 1]
        set layouts [list \
            "Z loaded, against $xor" [list [dict merge $ours {loaded Z}]] \
                [list [dict merge $kit [dict create cell $xor description [compare::kit_description $xor] loaded X]]] \
            "ZN loaded, against $xnor" [list [dict merge $ours {loaded ZN}]] \
                [list [dict merge $kit [dict create cell $xnor description [compare::kit_description $xnor] loaded Y]]] \
            "Both outputs loaded, against $xor and $xnor on the same buffers" [list [dict merge $ours {loaded {Z ZN}}]] \
                [list [dict merge $kit [dict create cell $xor description [compare::kit_description $xor] loaded X]] \
                      [dict merge $kit [dict create cell $xnor description [compare::kit_description $xnor] loaded Y]]]]
        set benches {}
        set comparisons {}
        foreach {title our_instances kit_instances} $layouts {
            set entries {}
            foreach label [list "`$cell`" [join [lmap instance $kit_instances {format "`%s`" [dict get $instance cell]}] " + "]] \
                    instances [list $our_instances $kit_instances] {
                set entry [dict create label $label benches {}]
                foreach corner $corners {
                    set bench [dict create name "$label, $title" corner $corner netlists $netlists \
                        inputs {A B} drive {A buffer B buffer} instances $instances points $points]
                    lappend benches $bench
                    dict lappend entry benches $bench
                }
                lappend entries $entry
            }
            lappend comparisons [dict create title $title entries $entries]
        }
        set effect {}
        foreach corner $corners {
            lappend effect {*}[compare::effect_benches $description $corner $netlists $passed]
        }

        # SIMULATION
        set started [clock milliseconds]
        compare::run [concat $benches $effect] $benches $jobs $work
        set references [compare::run_references $effect $jobs [file join $work references]]
        puts "compare: [llength $benches] benches, [llength $effect] driver-effect benches and [llength $references] references in [expr {([clock milliseconds] - $started) / 1000.0}] s"

        # FIGURES
        set filled {}
        foreach comparison $comparisons {
            set entries {}
            foreach entry [dict get $comparison entries] {
                set summaries [dict create]
                foreach bench [dict get $entry benches] {
                    foreach load $compare::loads {
                        dict set summaries [dict get $bench corner name] $load \
                            [compare::summary [compare::transition_figures $bench $load]]
                    }
                }
                lappend entries [dict replace $entry summaries $summaries]
            }
            lappend filled [dict replace $comparison entries $entries]
        }
        dict set figures comparisons $filled
        set rows [compare::effect_rows [concat $effect $references]]

        # DOCUMENTS
        set cells_text [tcl_file::text $cells_path compare]
        set run [dict create command $command commit $commit \
            netlist [compare::netlist_text $cell $overrides]]
        char::write_file $comparison_path [compare::comparison_text $run $figures $rows]
        char::write_file $cells_path [compare::replace_section $cells_text $cell \
            [compare::effect_text $run $description $passed $rows $corners]]
        puts "compare: wrote $comparison_path and the driver-effect section of $cells_path"
    } message]} {
        puts stderr $message
        exit 1
    }
}
