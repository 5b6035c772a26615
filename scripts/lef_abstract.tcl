namespace eval lef_abstract {
    variable metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
}

# Keeps only metal in the pins of a LEF written by Magic. Magic traces a pin
# through its gate contacts, so an input pin also lists the GatPoly it drives.
proc lef_abstract::metal_pins {text} {
    variable metals
    set out {}
    set in_port 0
    set keep 1
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq "PORT"} {
            set in_port 1
            set keep 1
            set metal 0
        } elseif {$first eq "END" && $in_port && [llength $words] == 1} {
            if {!$metal} {
                error "lef: line $number: a PORT has no metal left"
            }
            set in_port 0
            set keep 1
        } elseif {$in_port && $first eq "LAYER"} {
            if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                error "lef: line $number: cannot read \"$line\""
            }
            set keep [expr {[lindex $words 1] in $metals}]
            if {!$keep} {
                continue
            }
            set metal 1
        } elseif {$in_port && $first ni {RECT POLYGON CLASS ""}} {
            error "lef: line $number: cannot read \"$line\""
        }
        if {$in_port && !$keep} {
            continue
        }
        lappend out $line
    }
    if {$in_port} {
        error "lef: a PORT has no END"
    }
    return [join $out \n]
}
