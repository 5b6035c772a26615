source [file join [file dirname [file dirname [file normalize [info script]]]] tcl_file.tcl]

namespace eval cell {
    variable roles {logic filler tap}
}

# DESCRIPTION
# Reads cells/CELL/CELL.tcl in a safe interpreter and returns a dict with the
# keys name, role, pins (ordered dict of pin -> {direction function}), inputs,
# outputs, probes and precharge. Errors start with "cell:".
proc cell::read {path} {
    variable roles

    set text [tcl_file::text $path cell]
    set parser [interp create -safe]
    foreach command {pin role probe precharge} {
        $parser alias $command ::cell::Declare $command
    }
    variable declared [dict create role {} pins {} probes {} precharge {}]
    tcl_file::evaluate $parser $text $path cell
    interp delete $parser

    set name [file rootname [file tail $path]]
    set role [dict get $declared role]
    if {$role eq ""} {
        set role logic
    }
    set pins [dict get $declared pins]
    set inputs {}
    set outputs {}
    dict for {pin info} $pins {
        if {[dict get $info direction] eq "input"} {
            lappend inputs $pin
        } else {
            lappend outputs $pin
        }
    }

    # CONSISTENCY
    if {$role ne "logic" && [dict size $pins] > 0} {
        error "cell: $path: a $role cell has no logic pins"
    }
    if {$role eq "logic" && [llength $outputs] == 0} {
        error "cell: $path: a logic cell needs an output pin"
    }
    foreach pin $outputs {
        set function [dict get $pins $pin function]
        if {$function eq ""} {
            error "cell: $path: output $pin has no -function"
        }
        if {[catch {parse $function} message]} {
            error "cell: $path: output $pin: $message"
        }
        foreach used [support [parse $function]] {
            if {$used ni $inputs} {
                error "cell: $path: output $pin: $used is not an input pin"
            }
        }
    }
    if {[dict get $declared precharge] ne ""} {
        set precharge [dict get $declared precharge]
        if {[catch {parse $precharge} message]} {
            error "cell: $path: precharge: $message"
        }
        foreach used [support [parse $precharge]] {
            if {$used ni $inputs} {
                error "cell: $path: precharge: $used is not an input pin"
            }
        }
    }

    dict create name $name role $role pins $pins inputs $inputs outputs $outputs \
        probes [dict get $declared probes] precharge [dict get $declared precharge]
}

proc cell::Declare {command args} {
    variable declared
    variable roles

    switch -- $command {
        role {
            if {[llength $args] != 1 || [lindex $args 0] ni $roles} {
                error "role takes one of: $roles"
            }
            if {[dict get $declared role] ne ""} {
                error "role is given twice"
            }
            dict set declared role [lindex $args 0]
        }
        pin {
            if {[llength $args] ni {2 4}} {
                error "usage: pin NAME input|output ?-function EXPRESSION?"
            }
            lassign $args name direction option function
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                error "bad pin name \"$name\""
            }
            if {$name in {VDD VSS}} {
                error "$name is a supply, not a logic pin"
            }
            if {[dict exists $declared pins $name]} {
                error "pin $name is given twice"
            }
            if {$direction ni {input output}} {
                error "pin $name: direction must be input or output"
            }
            if {[llength $args] == 4 && $option ne "-function"} {
                error "pin $name: unknown option $option"
            }
            if {$direction eq "input" && [llength $args] == 4} {
                error "pin $name: an input has no function"
            }
            dict set declared pins $name [dict create direction $direction function $function]
        }
        probe {
            if {[llength $args] == 0} {
                error "probe takes one or more node names"
            }
            foreach node $args {
                if {$node in [dict get $declared probes]} {
                    error "probe $node is given twice"
                }
                dict lappend declared probes $node
            }
        }
        precharge {
            if {[llength $args] != 1} {
                error "precharge takes one expression"
            }
            if {[dict get $declared precharge] ne ""} {
                error "precharge is given twice"
            }
            dict set declared precharge [lindex $args 0]
        }
    }
    return
}

# LIBERTY FUNCTIONS
# Precedence follows Liberty: inversion, then XOR, then AND, then OR, each
# left to right. The tree is {const V}, {pin NAME}, {not X}, {and X Y},
# {xor X Y} or {or X Y}.
proc cell::parse {expression} {
    variable tokens
    variable position 0

    set tokens {}
    set rest $expression
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])(.*)$} $rest -> token rest]} {
            lappend tokens $token
        } else {
            error "cannot read \"$rest\" in function \"$expression\""
        }
    }
    if {[llength $tokens] == 0} {
        error "empty function"
    }
    set tree [ParseOr]
    if {$position < [llength $tokens]} {
        error "unexpected \"[lindex $tokens $position]\" in function \"$expression\""
    }
    return $tree
}

proc cell::Peek {} {
    variable tokens
    variable position
    lindex $tokens $position
}

proc cell::ParseOr {} {
    variable position
    set tree [ParseAnd]
    while {[Peek] in {| +}} {
        incr position
        set tree [list or $tree [ParseAnd]]
    }
    return $tree
}

proc cell::ParseAnd {} {
    variable position
    set tree [ParseXor]
    while {[Peek] in {& *}} {
        incr position
        set tree [list and $tree [ParseXor]]
    }
    return $tree
}

proc cell::ParseXor {} {
    variable position
    set tree [ParseUnary]
    while {[Peek] eq "^"} {
        incr position
        set tree [list xor $tree [ParseUnary]]
    }
    return $tree
}

proc cell::ParseUnary {} {
    variable tokens
    variable position
    set token [Peek]
    incr position
    if {$token eq "!"} {
        set tree [list not [ParseUnary]]
    } elseif {$token eq "("} {
        set tree [ParseOr]
        if {[Peek] ne ")"} {
            error "missing \")\" in function \"[join $tokens {}]\""
        }
        incr position
    } elseif {$token in {0 1}} {
        set tree [list const $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list pin $token]
    } elseif {$token eq ""} {
        error "function \"[join $tokens { }]\" ends early"
    } else {
        error "unexpected \"$token\" in function \"[join $tokens { }]\""
    }
    while {[Peek] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc cell::support {tree} {
    switch -- [lindex $tree 0] {
        const {return {}}
        pin {return [list [lindex $tree 1]]}
        not {return [support [lindex $tree 1]]}
        default {
            set names [support [lindex $tree 1]]
            foreach name [support [lindex $tree 2]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
            return $names
        }
    }
}

proc cell::evaluate {tree levels} {
    switch -- [lindex $tree 0] {
        const {return [lindex $tree 1]}
        pin {
            set name [lindex $tree 1]
            if {![dict exists $levels $name]} {
                error "cell: no level for $name"
            }
            return [dict get $levels $name]
        }
        not {return [expr {![evaluate [lindex $tree 1] $levels]}]}
        and {return [expr {[evaluate [lindex $tree 1] $levels] && [evaluate [lindex $tree 2] $levels]}]}
        or {return [expr {[evaluate [lindex $tree 1] $levels] || [evaluate [lindex $tree 2] $levels]}]}
        xor {return [expr {[evaluate [lindex $tree 1] $levels] ^ [evaluate [lindex $tree 2] $levels]}]}
    }
}

# STATES AND ARCS
# Every assignment of the given pins, the first pin as the most significant
# bit, each as a dict of pin -> 0 or 1.
proc cell::states {pins} {
    set count [llength $pins]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels [dict create]
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set levels [lindex $pins $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $levels
    }
    return $result
}

# The Liberty "when" of a state, such as "A&!B".
proc cell::when {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    join $terms &
}

# One dict per input and output that the output depends on: related, pin,
# sense and cases. Each case is a dict of edge (of the related input), out
# (the output edge) and side (the levels of every other input). Every other
# input of the cell is part of the side state, in or out of the function,
# because it still sets the internal nodes that the edge passes.
proc cell::arcs {description} {
    set result {}
    set inputs [dict get $description inputs]
    foreach output [dict get $description outputs] {
        set tree [parse [dict get $description pins $output function]]
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            set cases {}
            set senses {}
            foreach side [states $others] {
                set low [evaluate $tree [dict merge $side [list $input 0]]]
                set high [evaluate $tree [dict merge $side [list $input 1]]]
                if {$low == $high} {
                    continue
                }
                if {$high} {
                    lappend senses positive
                    lappend cases [dict create edge rise out rise side $side]
                    lappend cases [dict create edge fall out fall side $side]
                } else {
                    lappend senses negative
                    lappend cases [dict create edge rise out fall side $side]
                    lappend cases [dict create edge fall out rise side $side]
                }
            }
            if {[llength $cases] == 0} {
                continue
            }
            set senses [lsort -unique $senses]
            if {[llength $senses] == 2} {
                set sense non_unate
            } else {
                set sense ${senses}_unate
            }
            lappend result [dict create related $input pin $output sense $sense cases $cases]
        }
    }
    return $result
}

# The cases of the arc from related to pin whose output edge is out, in the
# order that arcs gives them; none where the cell has no such arc.
proc cell::cases {description related pin out} {
    set result {}
    foreach arc [arcs $description] {
        if {[dict get $arc related] ne $related || [dict get $arc pin] ne $pin} {
            continue
        }
        foreach case [dict get $arc cases] {
            if {[dict get $case out] eq $out} {
                lappend result $case
            }
        }
    }
    return $result
}
