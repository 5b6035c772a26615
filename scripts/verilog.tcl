#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] char liberty.tcl]

namespace eval verilog {
    variable tokens {}
    variable position 0
    variable where ""
}

# FUNCTION TRANSLATION
# Each parse step returns a node {kind text}; kind is "atom" for names,
# constants and negations, "operation" for an operator chain.
proc verilog::expression {function inputs context} {
    variable tokens
    variable position
    variable where

    set where "$context: cannot translate \"$function\""
    if {[regexp {[^A-Za-z0-9_!'&*|+^() \t]} $function character]} {
        error "verilog: $where: \"$character\" is not a Liberty operator"
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!'&*|+^()]} $function]
    set position 0
    if {![llength $tokens]} {
        error "verilog: $where: it is empty"
    }
    set node [parse_or $inputs]
    if {$position < [llength $tokens]} {
        error "verilog: $where: unexpected \"[lindex $tokens $position]\""
    }
    lindex $node 1
}

proc verilog::chain {operator operands} {
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    set parts {}
    foreach operand $operands {
        lassign $operand kind text
        lappend parts [expr {$kind eq "operation" ? "($text)" : $text}]
    }
    list operation [join $parts " $operator "]
}

proc verilog::parse_or {inputs} {
    variable tokens
    variable position
    set operands [list [parse_and $inputs]]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        lappend operands [parse_and $inputs]
    }
    chain | $operands
}

proc verilog::parse_and {inputs} {
    variable tokens
    variable position
    set operands [list [parse_xor $inputs]]
    while {[lindex $tokens $position] in {& *}} {
        incr position
        lappend operands [parse_xor $inputs]
    }
    chain & $operands
}

proc verilog::parse_xor {inputs} {
    variable tokens
    variable position
    set operands [list [parse_unary $inputs]]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        lappend operands [parse_unary $inputs]
    }
    chain ^ $operands
}

proc verilog::negate {node} {
    lassign $node kind text
    list atom [expr {$kind eq "operation" ? "~($text)" : "~$text"}]
}

proc verilog::parse_unary {inputs} {
    variable tokens
    variable position
    variable where

    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return [negate [parse_unary $inputs]]
    }
    incr position
    if {$token eq "("} {
        set node [parse_or $inputs]
        if {[lindex $tokens $position] ne ")"} {
            error "verilog: $where: a parenthesis is not closed"
        }
        incr position
    } elseif {$token in {0 1}} {
        set node [list atom 1'b$token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        if {$token ni $inputs} {
            error "verilog: $where: $token is not an input of the cell"
        }
        set node [list atom $token]
    } elseif {$token eq ""} {
        error "verilog: $where: it ends where an operand is due"
    } else {
        error "verilog: $where: \"$token\" stands where an operand is due"
    }

    # Postfix complements bind tighter than any operator.
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set node [negate $node]
    }
    if {[regexp {^[A-Za-z_0-9(!]} [lindex $tokens $position]]} {
        error "verilog: $where: operands side by side are not translated"
    }
    return $node
}

# SPECIFY DELAYS
# Both delays come from the second slew and the second load of the table,
# with the digits the Liberty gives.
proc verilog::delay {arc kind context} {
    if {![dict exists $arc $kind values]} {
        return ""
    }
    set values [dict get $arc $kind values]
    if {[llength $values] < 2 || [llength [lindex $values 1]] < 2} {
        error "verilog: $context: $kind is smaller than 2 by 2"
    }
    set value [lindex $values 1 1]
    if {![regexp {^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "verilog: $context: $kind value \"$value\" is not a Verilog delay"
    }
    return $value
}

# MODULE TEXT
proc verilog::module_text {cell record source} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "verilog: $cell is not a Verilog name"
    }
    foreach group {buses bundles} {
        if {[dict exists $record $group]} {
            error "verilog: $cell has $group, which are not translated"
        }
    }
    set pins {}
    if {[dict exists $record pins]} {
        set pins [dict get $record pins]
    }
    set inputs {}
    set outputs {}
    dict for {pin attributes} $pins {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
            error "verilog: $cell pin $pin is not a Verilog name"
        }
        set direction ""
        if {[dict exists $attributes direction]} {
            set direction [dict get $attributes direction]
        }
        switch -- $direction {
            input { lappend inputs $pin }
            output { lappend outputs $pin }
            default { error "verilog: $cell pin $pin has direction \"$direction\", not input or output" }
        }
    }

    # PORTS
    set lines [list \
        "// Generated by scripts/verilog.tcl from $source. Do not edit." \
        "`timescale 1ns/1ps" \
        "`celldefine" \
        "module $cell ([join [dict keys $pins] {, }]);"]
    dict for {pin attributes} $pins {
        lappend lines "  [dict get $attributes direction] $pin;"
    }

    # FUNCTIONS
    if {[llength $outputs]} {
        lappend lines ""
    }
    foreach pin $outputs {
        if {![dict exists $pins $pin function]} {
            error "verilog: $cell pin $pin: an output with no function"
        }
        set function [dict get $pins $pin function]
        lappend lines "  assign $pin = [expression $function $inputs "$cell pin $pin"];"
    }

    # TIMING PATHS
    set paths {}
    foreach pin $outputs {
        if {![dict exists $pins $pin timing]} {
            continue
        }
        foreach arc [dict get $pins $pin timing] {
            set context "$cell pin $pin"
            if {![dict exists $arc related_pin]} {
                error "verilog: $context: a timing group has no related_pin"
            }
            set related_pins [regexp -all -inline {\S+} [dict get $arc related_pin]]
            set context "$cell pin $pin timing from [join $related_pins { }]"
            if {[dict exists $arc timing_type] && [dict get $arc timing_type] ne "combinational"} {
                error "verilog: $context: timing_type [dict get $arc timing_type] is not translated"
            }
            set rise [delay $arc cell_rise $context]
            set fall [delay $arc cell_fall $context]
            if {$rise eq "" && $fall eq ""} {
                error "verilog: $context: no cell_rise or cell_fall"
            }
            if {$rise eq ""} {
                set rise $fall
            }
            if {$fall eq ""} {
                set fall $rise
            }
            set condition ""
            if {[dict exists $arc when]} {
                set condition "if ([expression [dict get $arc when] $inputs "$context when"]) "
            }
            foreach related $related_pins {
                if {$related ni $inputs} {
                    error "verilog: $context: $related is not an input of the cell"
                }
                lappend paths "    ${condition}($related => $pin) = ($rise, $fall);"
            }
        }
    }
    lappend lines "" "  specify" {*}$paths "  endspecify" "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

# Every module is made before any file is written, so a cell that cannot be
# translated leaves the output folder as it was.
proc verilog::write {liberty_path directory} {
    set library [liberty::read $liberty_path]
    if {![dict exists $library cells] || ![dict size [dict get $library cells]]} {
        error "verilog: $liberty_path has no cells"
    }
    set source [file tail $liberty_path]
    set texts {}
    dict for {cell record} [dict get $library cells] {
        dict set texts $cell [module_text $cell $record $source]
    }
    file mkdir $directory
    dict for {cell text} $texts {
        set channel [open [file join $directory $cell.v] w]
        puts -nonewline $channel $text
        close $channel
    }
    dict keys $texts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/verilog.tcl LIBERTY OUTDIR"
        exit 2
    }
    if {[catch {verilog::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
