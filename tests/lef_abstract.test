source [file join [file dirname [info script]] common.tcl]
source [file join $root scripts lef_abstract.tcl]

set written_lef [file join $root tests cases hb_inv_1.lef]
set raw_lef [file join $root tests cases hb_inv_1_magic.lef]

# Magic's own output carries no header line; lef.tcl adds it.
proc without_header {text} {
    string range $text [expr {[string first \n $text] + 1}] end
}

proc replace_line {text old new} {
    set at [string first $old $text]
    if {$at < 0} {
        error "no \"$old\" in the text"
    }
    string replace $text $at [expr {$at + [string length $old] - 1}] $new
}

# GATPOLY IN PINS
test lef_abstract-1.1 {the GatPoly of pin A is dropped and its Metal1 kept} -body {
    set pins [lef_abstract::metal_pins [read_bytes $raw_lef]]
    list [string match *GatPoly* $pins] [regexp -line {^        RECT 0.095 1.115 0.460 1.405 ;$} $pins]
} -result {0 1}

test lef_abstract-1.2 {the raw Magic LEF gives the written LEF less its header} -body {
    expr {[lef_abstract::metal_pins [read_bytes $raw_lef]] eq [without_header [read_bytes $written_lef]]}
} -result 1

test lef_abstract-1.3 {a LEF with no GatPoly is unchanged} -body {
    set text [read_bytes $written_lef]
    expr {[lef_abstract::metal_pins $text] eq $text}
} -result 1

test lef_abstract-1.4 {GatPoly outside a PORT is left alone} -body {
    set text "OBS\n  LAYER GatPoly ;\n    RECT 0.825 0.090 0.955 2.850 ;\nEND\n"
    expr {[lef_abstract::metal_pins $text] eq $text}
} -result 1

test lef_abstract-1.5 {a PORT left with no metal fails} -body {
    set text [read_bytes $raw_lef]
    set text [replace_line $text "      LAYER Metal1 ;\n        RECT 0.095 1.115 0.460 1.405 ;\n" ""]
    lef_abstract::metal_pins $text
} -returnCodes error -match glob -result {lef: line * a PORT has no metal left}

# UNREADABLE PORTS
test lef_abstract-2.1 {an unreadable line inside a PORT fails and names it} -body {
    set text [read_bytes $raw_lef]
    set text [replace_line $text "        RECT 0.825 2.670 0.955 2.850 ;" "        0.825 2.670 0.955 2.850 ;"]
    lef_abstract::metal_pins $text
} -returnCodes error -result {lef: line 21: cannot read "        0.825 2.670 0.955 2.850 ;"}

test lef_abstract-2.2 {a PORT with no END at the end of the file fails} -body {
    set text [read_bytes $raw_lef]
    set text [string range $text 0 [expr {[string first "    END\n  END A" $text] - 1}]]
    lef_abstract::metal_pins $text
} -returnCodes error -result {lef: a PORT has no END}

test lef_abstract-2.3 {a PORT whose END is lost before the pin end fails} -body {
    set text [replace_line [read_bytes $raw_lef] "    END\n  END A" "  END A"]
    lef_abstract::metal_pins $text
} -returnCodes error -result {lef: line 24: cannot read "  END A"}

test lef_abstract-2.4 {a LAYER line with extra words fails} -body {
    set text [replace_line [read_bytes $raw_lef] "      LAYER Metal1 ;" "      LAYER Metal1 SPACING 0.18 ;"]
    lef_abstract::metal_pins $text
} -returnCodes error -result {lef: line 22: cannot read "      LAYER Metal1 SPACING 0.18 ;"}

test lef_abstract-2.5 {a LAYER line with no semicolon fails} -body {
    set text [replace_line [read_bytes $raw_lef] "      LAYER GatPoly ;" "      LAYER GatPoly"]
    lef_abstract::metal_pins $text
} -returnCodes error -result {lef: line 17: cannot read "      LAYER GatPoly"}

cleanupTests
