source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts char cell.tcl]

proc real_cell {name} {
    global root
    cell::read [file join $root cells $name $name.tcl]
}

proc variant {text} {
    makeFile $text variant.tcl
}

proc describe {text} {
    cell::read [variant $text]
}

proc reads {text} {
    describe $text
    return ok
}

# The parsed function over every state of PINS.
proc table {expression pins} {
    set tree [cell::parse $expression]
    lmap levels [cell::states $pins] {cell::evaluate $tree $levels}
}

# The Tcl expression FORMULA over every state of PINS, the pins bound as
# variables. Tcl ranks ^ below &, so a formula must bracket every XOR.
proc reference {formula pins} {
    set lambda [list $pins [list expr $formula]]
    lmap levels [cell::states $pins] {apply $lambda {*}[dict values $levels]}
}

proc arcs_of {text} {
    cell::arcs [describe $text]
}

proc arc_summary {arcs} {
    lmap arc $arcs {
        list [dict get $arc related] [dict get $arc pin] [dict get $arc sense] \
            [llength [dict get $arc cases]]
    }
}

proc sides_of {arc} {
    lsort -unique [lmap case [dict get $arc cases] {dict get $case side}]
}

# REAL DESCRIPTIONS
test cell-1.1 {the inverter reads back with A in and Y = !A out} -body {
    set d [real_cell hb_inv_1]
    list [dict get $d name] [dict get $d role] [dict get $d inputs] \
        [dict get $d outputs] [dict get $d pins Y function]
} -result {hb_inv_1 logic A Y !A}

test cell-1.2 {the inverter has no probes and no precharge} -body {
    set d [real_cell hb_inv_1]
    list [dict keys $d] [dict get $d probes] [dict get $d precharge]
} -result {{name role pins inputs outputs probes precharge} {} {}}

test cell-1.3 {the inverter pins keep their directions} -body {
    dict get [real_cell hb_inv_1] pins
} -result {A {direction input function {}} Y {direction output function !A}}

test cell-1.4 {the tie cell has HI at 1 and LO at 0 and no inputs} -body {
    set d [real_cell hb_tie]
    list [dict get $d role] [dict get $d inputs] [dict get $d outputs] \
        [dict get $d pins HI function] [dict get $d pins LO function]
} -result {logic {} {HI LO} 1 0}

test cell-1.5 {the tap cell is a tap without pins} -body {
    set d [real_cell hb_tap]
    list [dict get $d name] [dict get $d role] [dict get $d pins] \
        [dict get $d inputs] [dict get $d outputs]
} -result {hb_tap tap {} {} {}}

test cell-1.6 {the filler is a filler without pins} -body {
    set d [real_cell hb_fill_1]
    list [dict get $d name] [dict get $d role] [dict get $d pins] \
        [dict get $d inputs] [dict get $d outputs]
} -result {hb_fill_1 filler {} {} {}}

# VARIANTS THAT READ
test cell-1.7 {inputs and outputs come in the order of the file} -body {
    set d [describe "pin A input\npin B input\npin Y output -function A&B\npin Z output -function A|B"]
    list [dict get $d inputs] [dict get $d outputs]
} -result {{A B} {Y Z}}

test cell-1.8 {inputs and outputs declared the other way round stay so} -body {
    set d [describe "pin B input\npin A input\npin Z output -function A|B\npin Y output -function A&B"]
    list [dict get $d inputs] [dict get $d outputs]
} -result {{B A} {Z Y}}

test cell-1.9 {an explicit logic role is accepted} -body {
    dict get [describe "role logic\npin A input\npin Y output -function !A"] role
} -result logic

test cell-1.10 {probes and a precharge reach the description} -body {
    set d [describe "pin CLK input\npin A input\npin Y output -function A\nprobe x1 dyn\nprecharge !CLK"]
    list [dict get $d probes] [dict get $d precharge]
} -result {{x1 dyn} !CLK}

test cell-1.11 {the name comes from the file} -body {
    dict get [describe "pin A input\npin Y output -function !A"] name
} -result variant

# FILE ERRORS
test cell-2.1 {a missing file fails} -body {
    cell::read [file join [temporaryDirectory] nofile.tcl]
} -returnCodes error -match glob -result {cell: cannot read *nofile.tcl}

test cell-2.2 {a folder in place of the file fails} -setup {
    set folder [makeDirectory cell_folder]
} -body {
    cell::read $folder
} -returnCodes error -match glob -result {cell: cannot read *cell_folder} -cleanup {
    removeDirectory cell_folder
}

test cell-2.3 {an unknown command fails and names its line} -body {
    reads "pin A input\npins B input\npin Y output -function !A"
} -returnCodes error -match glob -result {cell: *variant.tcl line 2: invalid command name "pins"}

test cell-2.4 {an unbalanced brace fails and names the line it opens on} -body {
    reads "pin A input\npin Y output -function \{!A\npin B input"
} -returnCodes error -match glob -result {cell: *variant.tcl line 2: missing close-brace}

test cell-2.5 {an unbalanced quote fails and names its line} -body {
    reads "pin A input\n\npin Y output -function \"!A\n"
} -returnCodes error -match glob -result {cell: *variant.tcl line 3: missing "}

test cell-2.6 {an error inside a proc names the line of the file} -body {
    reads "pin A input\nproc fail {} {\n    error broken\n}\nfail\npin Y output -function !A"
} -returnCodes error -match glob -result {cell: *variant.tcl line 5: broken}

test cell-2.7 {a command the safe interpreter hides fails} -body {
    reads "pin A input\npin Y output -function \[exec hostname\]"
} -returnCodes error -match glob -result {cell: * line 2: invalid command name "exec"}

# PIN ERRORS
test cell-3.1 {a pin given twice fails on its second line} -body {
    reads "pin A input\npin Y output -function !A\npin A input"
} -returnCodes error -match glob -result {cell: * line 3: pin A is given twice}

test cell-3.2 {an output given again as an input fails} -body {
    reads "pin Y output -function !A\npin A input\npin Y input"
} -returnCodes error -match glob -result {cell: * line 3: pin Y is given twice}

test cell-3.3 {a bad direction fails} -body {
    reads "pin A inout\npin Y output -function !A"
} -returnCodes error -match glob -result {cell: * line 1: pin A: direction must be input or output}

test cell-3.4 {a direction in the wrong case fails} -body {
    reads "pin A input\npin Y Output -function !A"
} -returnCodes error -match glob -result {cell: * line 2: pin Y: direction must be input or output}

test cell-3.5 {an input with a function fails} -body {
    reads "pin A input -function B\npin B input\npin Y output -function !A"
} -returnCodes error -match glob -result {cell: * line 1: pin A: an input has no function}

test cell-3.6 {an unknown option fails} -body {
    reads "pin A input\npin Y output -func !A"
} -returnCodes error -match glob -result {cell: * line 2: pin Y: unknown option -func}

test cell-3.7 {an option without its value fails} -body {
    reads "pin A input\npin Y output -function"
} -returnCodes error -match glob -result {cell: * line 2: usage: pin NAME *}

test cell-3.8 {a pin name starting with a digit fails} -body {
    reads "pin 1A input\npin Y output -function !A"
} -returnCodes error -match glob -result {cell: * line 1: bad pin name "1A"}

test cell-3.9 {an output with no function fails} -body {
    reads "pin A input\npin Y output"
} -returnCodes error -match glob -result {cell: *: output Y has no -function}

test cell-3.10 {an output with an empty function fails} -body {
    reads "pin A input\npin Y output -function {}"
} -returnCodes error -match glob -result {cell: *: output Y has no -function}

test cell-3.11 {a function naming an undeclared pin fails} -body {
    reads "pin A input\npin Y output -function A&B"
} -returnCodes error -match glob -result {cell: *: output Y: B is not an input pin}

test cell-3.12 {a function naming another output fails} -body {
    reads "pin A input\npin Y output -function !A\npin Z output -function !Y"
} -returnCodes error -match glob -result {cell: *: output Z: Y is not an input pin}

test cell-3.13 {a malformed function fails under its output} -body {
    reads "pin A input\npin Y output -function A&"
} -returnCodes error -match glob -result {cell: *: output Y: function * ends early}

test cell-3.14 {VDD as a pin fails} -body {
    reads "pin A input\npin VDD input\npin Y output -function !A"
} -returnCodes error -match glob -result {cell: * line 2: VDD is a supply, not a logic pin}

test cell-3.15 {VSS as a pin fails} -body {
    reads "pin A input\npin Y output -function !A\npin VSS output -function 0"
} -returnCodes error -match glob -result {cell: * line 3: VSS is a supply, not a logic pin}

# ROLE ERRORS
test cell-4.1 {a role given twice fails} -body {
    reads "role tap\nrole filler"
} -returnCodes error -match glob -result {cell: * line 2: role is given twice}

test cell-4.2 {the same role given twice in the other order fails} -body {
    reads "role filler\nrole tap"
} -returnCodes error -match glob -result {cell: * line 2: role is given twice}

test cell-4.3 {an unknown role fails} -body {
    reads "role tapcell"
} -returnCodes error -match glob -result {cell: * line 1: role takes one of: logic filler tap}

test cell-4.4 {a role of two words fails} -body {
    reads "role tap filler"
} -returnCodes error -match glob -result {cell: * line 1: role takes one of: *}

test cell-4.5 {a tap with pins fails} -body {
    reads "role tap\npin A input"
} -returnCodes error -match glob -result {cell: *: a tap cell has no logic pins}

test cell-4.6 {a filler with pins fails} -body {
    reads "pin Y output -function 1\nrole filler"
} -returnCodes error -match glob -result {cell: *: a filler cell has no logic pins}

test cell-4.7 {a logic cell with inputs only fails} -body {
    reads "pin A input\npin B input"
} -returnCodes error -match glob -result {cell: *: a logic cell needs an output pin}

test cell-4.8 {an empty description is a logic cell without outputs} -body {
    reads ""
} -returnCodes error -match glob -result {cell: *: a logic cell needs an output pin}

# PRECHARGE AND PROBES
test cell-5.1 {a precharge naming an undeclared pin fails} -body {
    reads "pin A input\npin Y output -function !A\nprecharge !CLK"
} -returnCodes error -match glob -result {cell: *: precharge: CLK is not an input pin}

test cell-5.2 {a precharge naming an output fails} -body {
    reads "pin A input\npin Y output -function !A\nprecharge Y"
} -returnCodes error -match glob -result {cell: *: precharge: Y is not an input pin}

test cell-5.3 {a malformed precharge fails} -body {
    reads "pin A input\npin Y output -function !A\nprecharge (A"
} -returnCodes error -match glob -result {cell: *: precharge: missing ")"*}

test cell-5.5 {a precharge given twice fails} -body {
    reads "pin CLK input\npin A input\npin Y output -function A\nprecharge !CLK\nprecharge CLK"
} -returnCodes error -match glob -result {cell: * line 5: precharge is given twice}

test cell-5.4 {a probe given twice fails} -body {
    reads "pin A input\npin Y output -function !A\nprobe x1\nprobe x2 x1"
} -returnCodes error -match glob -result {cell: * line 4: probe x1 is given twice}

# TREES
test cell-6.1 {a pin, a constant and an inversion} -body {
    lmap expression {A 1 0 !A A'} {cell::parse $expression}
} -result {{pin A} {const 1} {const 0} {not {pin A}} {not {pin A}}}

test cell-6.2 {& binds tighter than |} -body {
    cell::parse {A|B&C}
} -result {or {pin A} {and {pin B} {pin C}}}

test cell-6.3 {^ binds tighter than &} -body {
    cell::parse {A&B^C}
} -result {and {pin A} {xor {pin B} {pin C}}}

test cell-6.4 {! binds tighter than ^} -body {
    cell::parse {!A^B}
} -result {xor {not {pin A}} {pin B}}

test cell-6.5 {* and + stand for & and |} -body {
    cell::parse {A*B+C}
} -result {or {and {pin A} {pin B}} {pin C}}

test cell-6.6 {operators of one rank group left to right} -body {
    lmap expression {A&B&C A|B|C A^B^C} {cell::parse $expression}
} -result {{and {and {pin A} {pin B}} {pin C}} {or {or {pin A} {pin B}} {pin C}} {xor {xor {pin A} {pin B}} {pin C}}}

test cell-6.7 {a postfix inversion applies to a bracket} -body {
    cell::parse {(A|B)'}
} -result {not {or {pin A} {pin B}}}

test cell-6.8 {spaces between tokens are ignored} -body {
    cell::parse { ( A | B ) & C }
} -result {and {or {pin A} {pin B}} {pin C}}

# PRECEDENCE BY TRUTH TABLE
test cell-7.1 {A|B&C is A|(B&C)} -body {
    table {A|B&C} {A B C}
} -result [reference {$A || ($B && $C)} {A B C}]

test cell-7.2 {B&C|A, written the other way round, is (B&C)|A} -body {
    table {B&C|A} {A B C}
} -result [reference {($B && $C) || $A} {A B C}]

test cell-7.3 {A|B&C is not (A|B)&C} -body {
    expr {[table {A|B&C} {A B C}] eq [reference {($A || $B) && $C} {A B C}]}
} -result 0

test cell-7.4 {A&B^C is A&(B^C)} -body {
    table {A&B^C} {A B C}
} -result [reference {$A && ($B ^ $C)} {A B C}]

test cell-7.5 {B^C&A, written the other way round, is (B^C)&A} -body {
    table {B^C&A} {A B C}
} -result [reference {($B ^ $C) && $A} {A B C}]

test cell-7.6 {A&B^C is not (A&B)^C} -body {
    expr {[table {A&B^C} {A B C}] eq [reference {($A && $B) ^ $C} {A B C}]}
} -result 0

test cell-7.7 {!A^B is (!A)^B} -body {
    table {!A^B} {A B}
} -result [reference {(!$A) ^ $B} {A B}]

test cell-7.8 {B^!A, written the other way round, is B^(!A)} -body {
    table {B^!A} {A B}
} -result [reference {$B ^ (!$A)} {A B}]

test cell-7.9 {!A&B is not !(A&B)} -body {
    expr {[table {!A&B} {A B}] eq [reference {!($A && $B)} {A B}]}
} -result 0

test cell-7.10 {A' is !A} -body {
    table {A'} {A}
} -result [reference {!$A} {A}]

test cell-7.11 {A'&B inverts A only} -body {
    table {A'&B} {A B}
} -result [reference {(!$A) && $B} {A B}]

test cell-7.12 {B&A' inverts A only} -body {
    table {B&A'} {A B}
} -result [reference {$B && (!$A)} {A B}]

test cell-7.13 {(A|B)&C is (A|B)&C} -body {
    table {(A|B)&C} {A B C}
} -result [reference {($A || $B) && $C} {A B C}]

test cell-7.14 {C&(A|B), written the other way round, is C&(A|B)} -body {
    table {C&(A|B)} {A B C}
} -result [reference {$C && ($A || $B)} {A B C}]

test cell-7.15 {constants evaluate to themselves} -body {
    list [table 1 {A}] [table 0 {A}] [table {A|1} {A}] [table {A&0} {A}]
} -result {{1 1} {0 0} {1 1} {0 0}}

# MALFORMED FUNCTIONS
test cell-8.1 {a trailing operator fails} -body {
    cell::parse {A&}
} -returnCodes error -match glob -result {function * ends early}

test cell-8.2 {an unclosed bracket fails} -body {
    cell::parse {(A}
} -returnCodes error -match glob -result {missing ")" in function *}

test cell-8.3 {two pins without an operator fail} -body {
    cell::parse {A B}
} -returnCodes error -match glob -result {unexpected "B" in function *}

test cell-8.4 {a stray closing bracket fails} -body {
    cell::parse {A)}
} -returnCodes error -match glob -result {unexpected ")" in function *}

test cell-8.5 {a leading operator fails} -body {
    cell::parse {&A}
} -returnCodes error -match glob -result {unexpected "&" in function *}

test cell-8.6 {an empty function fails} -body {
    cell::parse {}
} -returnCodes error -result {empty function}

test cell-8.7 {a function of spaces only fails} -body {
    cell::parse {   }
} -returnCodes error -result {empty function}

test cell-8.8 {an unknown character fails} -body {
    cell::parse {A$}
} -returnCodes error -match glob -result {cannot read "$" in function *}

test cell-8.9 {a doubled operator fails} -body {
    cell::parse {A^^B}
} -returnCodes error -match glob -result {unexpected "^" in function *}

test cell-8.10 {an empty bracket fails} -body {
    cell::parse {()}
} -returnCodes error -match glob -result {unexpected ")" in function *}

test cell-8.11 {a lone postfix inversion fails} -body {
    cell::parse {'A}
} -returnCodes error -match glob -result {unexpected "'" in function *}

# SUPPORT AND EVALUATION
test cell-9.1 {support lists each pin once in the order it first appears} -body {
    cell::support [cell::parse {A&B|!A&C}]
} -result {A B C}

test cell-9.2 {support keeps the order the other way round} -body {
    cell::support [cell::parse {C|B&!C&A}]
} -result {C B A}

test cell-9.3 {a constant has no support} -body {
    cell::support [cell::parse {1}]
} -result {}

test cell-9.4 {a level missing for a pin of the tree fails} -body {
    cell::evaluate [cell::parse {A&B}] {A 1}
} -returnCodes error -result {cell: no level for B}

# STATES
test cell-10.1 {no pins give one empty state} -body {
    set states [cell::states {}]
    list [llength $states] $states
} -result {1 {{}}}

test cell-10.2 {one pin gives 0 then 1} -body {
    cell::states {A}
} -result {{A 0} {A 1}}

test cell-10.3 {three pins give eight states, the first pin most significant} -body {
    cell::states {A B C}
} -result {{A 0 B 0 C 0} {A 0 B 0 C 1} {A 0 B 1 C 0} {A 0 B 1 C 1} {A 1 B 0 C 0} {A 1 B 0 C 1} {A 1 B 1 C 0} {A 1 B 1 C 1}}

test cell-10.4 {the pins the other way round give states in that order} -body {
    cell::states {C B A}
} -result {{C 0 B 0 A 0} {C 0 B 0 A 1} {C 0 B 1 A 0} {C 0 B 1 A 1} {C 1 B 0 A 0} {C 1 B 0 A 1} {C 1 B 1 A 0} {C 1 B 1 A 1}}

test cell-10.5 {every state of three pins is distinct} -body {
    llength [lsort -unique [cell::states {A B C}]]
} -result 8

# WHEN STRINGS
test cell-11.1 {a high pin stands plain and a low pin inverted} -body {
    list [cell::when {A 1 B 0}] [cell::when {A 0 B 1}]
} -result {A&!B !A&B}

test cell-11.2 {the terms keep the order of the state} -body {
    cell::when {B 0 A 1}
} -result {!B&A}

test cell-11.3 {one pin and no pins} -body {
    list [cell::when {A 1}] [cell::when {A 0}] [cell::when {}]
} -result {A !A {}}

# ARCS OF ONE INPUT
test cell-12.1 {the inverter gives one negative unate arc with two cases} -body {
    cell::arcs [real_cell hb_inv_1]
} -result {{related A pin Y sense negative_unate cases {{edge rise out fall side {}} {edge fall out rise side {}}}}}

test cell-12.2 {a buffer gives one positive unate arc} -body {
    arcs_of "pin A input\npin Y output -function A"
} -result {{related A pin Y sense positive_unate cases {{edge rise out rise side {}} {edge fall out fall side {}}}}}

# XOR
test cell-13.1 {a two-input XOR gives two non unate arcs of four cases} -body {
    arc_summary [arcs_of "pin A input\npin B input\npin Y output -function A^B"]
} -result {{A Y non_unate 4} {B Y non_unate 4}}

test cell-13.2 {the XOR output follows A at B = 0 and opposes it at B = 1} -body {
    dict get [lindex [arcs_of "pin A input\npin B input\npin Y output -function A^B"] 0] cases
} -result {{edge rise out rise side {B 0}} {edge fall out fall side {B 0}} {edge rise out fall side {B 1}} {edge fall out rise side {B 1}}}

test cell-13.3 {the XOR output follows B at A = 0 and opposes it at A = 1} -body {
    dict get [lindex [arcs_of "pin A input\npin B input\npin Y output -function A^B"] 1] cases
} -result {{edge rise out rise side {A 0}} {edge fall out fall side {A 0}} {edge rise out fall side {A 1}} {edge fall out rise side {A 1}}}

test cell-13.4 {an XOR with B declared first gives the arc of B first} -body {
    set arcs [arcs_of "pin B input\npin A input\npin Y output -function A^B"]
    list [arc_summary $arcs] [dict get [lindex $arcs 0] cases]
} -result {{{B Y non_unate 4} {A Y non_unate 4}} {{edge rise out rise side {A 0}} {edge fall out fall side {A 0}} {edge rise out fall side {A 1}} {edge fall out rise side {A 1}}}}

test cell-13.5 {an XNOR opposes A at B = 0 and follows it at B = 1} -body {
    dict get [lindex [arcs_of "pin A input\npin B input\npin Y output -function !(A^B)"] 0] cases
} -result {{edge rise out fall side {B 0}} {edge fall out rise side {B 0}} {edge rise out rise side {B 1}} {edge fall out fall side {B 1}}}

# AND AND OR
test cell-14.1 {an AND2 gives positive unate arcs with the other input at 1} -body {
    arcs_of "pin A input\npin B input\npin Y output -function A&B"
} -result {{related A pin Y sense positive_unate cases {{edge rise out rise side {B 1}} {edge fall out fall side {B 1}}}} {related B pin Y sense positive_unate cases {{edge rise out rise side {A 1}} {edge fall out fall side {A 1}}}}}

test cell-14.2 {an OR2 holds the other input at 0 instead} -body {
    lmap arc [arcs_of "pin A input\npin B input\npin Y output -function A|B"] {sides_of $arc}
} -result {{{B 0}} {{A 0}}}

test cell-14.3 {a NAND2 gives negative unate arcs with the other input at 1} -body {
    set arcs [arcs_of "pin A input\npin B input\npin Y output -function !(A&B)"]
    list [arc_summary $arcs] [lmap arc $arcs {sides_of $arc}]
} -result {{{A Y negative_unate 2} {B Y negative_unate 2}} {{{B 1}} {{A 1}}}}

# INPUTS OUTSIDE A FUNCTION
test cell-15.1 {an input outside the function gives no arc to that output} -body {
    arc_summary [arcs_of "pin A input\npin B input\npin C input\npin Z output -function A&B"]
} -result {{A Z positive_unate 4} {B Z positive_unate 4}}

test cell-15.2 {an input outside the function still sets the side states} -body {
    set arcs [arcs_of "pin A input\npin B input\npin C input\npin Z output -function A&B"]
    lmap arc $arcs {sides_of $arc}
} -result {{{B 1 C 0} {B 1 C 1}} {{A 1 C 0} {A 1 C 1}}}

test cell-15.3 {with C declared first the side states lead with C} -body {
    set arcs [arcs_of "pin C input\npin A input\npin B input\npin Z output -function A&B"]
    list [arc_summary $arcs] [lmap arc $arcs {sides_of $arc}]
} -result {{{A Z positive_unate 4} {B Z positive_unate 4}} {{{C 0 B 1} {C 1 B 1}} {{C 0 A 1} {C 1 A 1}}}}

# SEVERAL OUTPUTS
test cell-16.1 {a two-output cell gives arcs for each output in file order} -body {
    arc_summary [arcs_of "pin A input\npin B input\npin Y output -function !A\npin Z output -function A&B"]
} -result {{A Y negative_unate 4} {A Z positive_unate 2} {B Z positive_unate 2}}

test cell-16.2 {the outputs declared the other way round give Z first} -body {
    arc_summary [arcs_of "pin A input\npin B input\npin Z output -function A&B\npin Y output -function !A"]
} -result {{A Z positive_unate 2} {B Z positive_unate 2} {A Y negative_unate 4}}

test cell-16.3 {the tie cell gives no arcs} -body {
    cell::arcs [real_cell hb_tie]
} -result {}

test cell-16.4 {a constant output beside a logic output gives no arc} -body {
    arc_summary [arcs_of "pin A input\npin Y output -function !A\npin HI output -function 1"]
} -result {{A Y negative_unate 2}}

test cell-16.5 {an output that cancels its input gives no arc} -body {
    arcs_of "pin A input\npin Y output -function A&!A\npin Z output -function A|A'"
} -result {}

# MUX2
test cell-17.1 {a mux2 gives positive data arcs and a non unate select arc} -body {
    arc_summary [arcs_of "pin A0 input\npin A1 input\npin S input\npin Y output -function (S&A1)|(!S&A0)"]
} -result {{A0 Y positive_unate 4} {A1 Y positive_unate 4} {S Y non_unate 4}}

test cell-17.2 {the select arc runs only where A0 and A1 differ} -body {
    dict get [lindex [arcs_of "pin A0 input\npin A1 input\npin S input\npin Y output -function (S&A1)|(!S&A0)"] 2] cases
} -result {{edge rise out rise side {A0 0 A1 1}} {edge fall out fall side {A0 0 A1 1}} {edge rise out fall side {A0 1 A1 0}} {edge fall out rise side {A0 1 A1 0}}}

test cell-17.3 {the select arc with A1 declared before A0} -body {
    set arcs [arcs_of "pin S input\npin A1 input\npin A0 input\npin Y output -function (S&A1)|(!S&A0)"]
    list [lindex [arc_summary $arcs] 0] [dict get [lindex $arcs 0] cases]
} -result {{S Y non_unate 4} {{edge rise out fall side {A1 0 A0 1}} {edge fall out rise side {A1 0 A0 1}} {edge rise out rise side {A1 1 A0 0}} {edge fall out fall side {A1 1 A0 0}}}}

test cell-17.4 {each data arc runs only where the select picks it} -body {
    lmap arc [lrange [arcs_of "pin A0 input\npin A1 input\npin S input\npin Y output -function (S&A1)|(!S&A0)"] 0 1] {sides_of $arc}
} -result {{{A1 0 S 0} {A1 1 S 0}} {{A0 0 S 1} {A0 1 S 1}}}

test cell-18.1 {the cases of one output edge of one arc, and none for an arc the cell lacks} -body {
    set xor [real_cell hb_xor_xnor2_1]
    list [cell::cases $xor A Z fall] [cell::cases $xor A Z garbled] [cell::cases $xor Z A fall]
} -result {{{edge fall out fall side {B 0}} {edge rise out fall side {B 1}}} {} {}}

cleanupTests
