source [file join [file dirname [info script]] common.tcl]
source [file join $root scripts template_reader.tcl]

set real_template [file join $root tech template.tcl]

# Writes a copy of the real template with the "set NAME ..." line replaced by
# LINE, which may be empty or span lines, and returns its path.
proc template_line {name line} {
    global real_template
    set text [read_bytes $real_template]
    set pattern "(?n)^set [regsub -all {\W} $name {\\&}]\\s.*$"
    set replacement [string map {\\ \\\\ & \\&} $line]
    if {[regsub -all $pattern $text $replacement text] != 1} {
        error "no single line sets $name in $real_template"
    }
    return [makeFile $text variant.tcl]
}

proc template_with {name value} {
    template_line $name [list set $name $value]
}

proc line_of {name} {
    global real_template
    set lines [split [read_bytes $real_template] \n]
    expr {[lsearch -regexp $lines "^set [regsub -all {\W} $name {\\&}]\\s"] + 1}
}

proc reads {path} {
    template::read $path
    return ok
}

# REAL TEMPLATE
test template-1.1 {the real template gives the row, the site and the pin tracks} -body {
    set t [template::read $real_template]
    list [dict get $t row_height] [dict get $t site_width] \
        [dict get $t pin_track_first] [dict get $t pin_track_last]
} -result {2.94 0.48 2 5}

test template-1.2 {the kit rules come back under rule} -body {
    dict get [template::read $real_template] rule M1.b
} -result 0.18

# READING AND PARSING
test template-2.1 {a missing file fails} -body {
    template::read [file join [temporaryDirectory] nofile.tcl]
} -returnCodes error -match glob -result {template: cannot read *nofile.tcl}

test template-2.2 {a line without set fails and names its line} -body {
    reads [template_line row_height {row_height 2.94}]
} -returnCodes error -match glob -result "template: * line [line_of row_height]: invalid command name \"row_height\""

test template-2.3 {an unbalanced brace fails and names the line it opens on} -body {
    reads [template_line cell_symmetry "set cell_symmetry \{X Y"]
} -returnCodes error -match glob -result "template: * line [line_of cell_symmetry]: missing close-brace"

test template-2.4 {an error inside a proc names the line of the file} -body {
    reads [template_line tap_cell "proc fail {} {\n    error broken\n}\nfail"]
} -returnCodes error -match glob -result "template: * line [expr {[line_of tap_cell] + 3}]: broken"

test template-2.5 {a command the safe interpreter hides fails} -body {
    reads [template_line tap_cell {set tap_cell [exec hostname]}]
} -returnCodes error -match glob -result {template: * line *: invalid command name "exec"}

test template-2.6 {an unknown name fails} -body {
    reads [template_line tap_cell {set tap_cells hb_tap}]
} -returnCodes error -match glob -result {template: *: unknown name tap_cells}

test template-2.7 {a missing name fails} -body {
    reads [template_line tap_pitch {}]
} -returnCodes error -match glob -result {template: *: tap_pitch is missing}

test template-2.8 {an empty word fails} -body {
    reads [template_with rail_layer {}]
} -returnCodes error -match glob -result {template: *: rail_layer is empty}

test template-2.9 {a non-number fails} -body {
    reads [template_with rail_width wide]
} -returnCodes error -match glob -result {template: *: rail_width is not a number: wide}

test template-2.10 {NaN is not a number} -body {
    reads [template_with row_height NaN]
} -returnCodes error -match glob -result {template: *: row_height is not a number: NaN}

test template-2.11 {Inf is not a number} -body {
    reads [template_with nwell_top Inf]
} -returnCodes error -match glob -result {template: *: nwell_top is not a number: Inf}

test template-2.12 {a track index that is not whole fails} -body {
    reads [template_with track_last 6.0]
} -returnCodes error -match glob -result {template: *: track_last is not a whole number: 6.0}

test template-2.13 {an off-grid value fails} -body {
    reads [template_with site_width 0.4825]
} -returnCodes error -match glob -result {template: site_width 0.4825 is off the 0.005 um grid}

test template-2.14 {a missing rule fails} -body {
    reads [template_line rule(LU.b) {}]
} -returnCodes error -match glob -result {template: *: rule(LU.b) is missing}

test template-2.15 {a rule that is not a number fails} -body {
    reads [template_with rule(NW.c) nan]
} -returnCodes error -match glob -result {template: *: rule(NW.c) is not a number}

test template-2.16 {an unknown rule fails} -body {
    reads [template_line rule(LU.b) "set rule(LU.b) 20\nset rule(M2.b) 0.21"]
} -returnCodes error -match glob -result {template: *: unknown rule M2.b}

test template-2.17 {a rule that is not an array fails} -body {
    reads [template_line rule(LU.b) "unset rule\nset rule flat"]
} -returnCodes error -match glob -result {template: *: rule must be an array}

test template-2.18 {a template with no rules fails} -body {
    reads [template_line rule(LU.b) {unset rule}]
} -returnCodes error -match glob -result {template: *: rule is missing}

test template-2.19 {a zero grid fails} -body {
    reads [template_with grid 0]
} -returnCodes error -match glob -result {template: grid 0 is not positive}

test template-2.20 {a replaced value reaches the dict} -body {
    dict get [template::read [template_with rail_width 0.26]] rail_width
} -result 0.26

# ROWS AND TRACKS
test template-3.1 {a row that is not seven tracks fails} -body {
    reads [template_with row_height 3.36]
} -returnCodes error -match glob -result {template: row_height 3.36 is not 6 + 1 tracks of 0.42}

test template-3.2 {site_width differing from vertical_pitch fails} -body {
    reads [template_with site_width 0.49]
} -returnCodes error -match glob -result {template: site_width differs from vertical_pitch}

test template-3.3 {vertical tracks off the site centres fail} -body {
    reads [template_with vertical_offset 0.245]
} -returnCodes error -match glob -result {template: vertical tracks are not on the site centres}

test template-3.4 {a rail off the cell edge fails} -body {
    reads [template_with rail_vdd_y 2.935]
} -returnCodes error -match glob -result {template: rails are not on the cell edges}

test template-3.5 {a pin track past the last track fails} -body {
    reads [template_with pin_track_last 7]
} -returnCodes error -match glob -result {template: pin tracks lie outside the tracks of the cell}

test template-3.6 {track 0 under the rail fails} -body {
    reads [template_with track_first 0]
} -returnCodes error -match glob -result {template: pin tracks lie outside the tracks of the cell}

# SUPPLY RAILS
test template-4.1 {rail_width at M1.e_width passes} -body {
    reads [template_with rail_width 0.30]
} -result ok

test template-4.2 {rail_width just over M1.e_width fails} -body {
    reads [template_with rail_width 0.305]
} -returnCodes error -match glob -result {template: rail_width 0.305 *M1.e_width 0.30*}

test template-4.3 {rail_width at M1.a passes} -body {
    reads [template_with rail_width 0.16]
} -result ok

test template-4.4 {rail_width just under M1.a fails} -body {
    reads [template_with rail_width 0.155]
} -returnCodes error -match glob -result {template: rail_width 0.155 is under M1.a 0.16}

# VIA1 LANDINGS
test template-5.1 {pin track 1 leaves its landing 0.175 from the rail, under M1.b} -body {
    reads [template_with pin_track_first 1]
} -returnCodes error -match glob -result {template: a Via1 landing on track 1 is 0.175 um from a rail, under M1.b 0.18}

test template-5.2 {pin track 6 leaves its landing 0.175 from the rail, under M1.b} -body {
    reads [template_with pin_track_last 6]
} -returnCodes error -match glob -result {template: a Via1 landing on track 6 is 0.175 um from a rail, under M1.b 0.18}

test template-5.3 {a landing 1.04 tall on tracks 2 and 5 keeps M1.b to the rails} -body {
    reads [template_with via1_landing_h 1.04]
} -result ok

test template-5.4 {a landing 1.045 tall on track 2 comes under M1.b from the rail} -body {
    reads [template_with via1_landing_h 1.045]
} -returnCodes error -match glob -result {template: a Via1 landing on track 2 is * um from a rail, under M1.b 0.18}

test template-5.5 {a landing 0.21 tall holds Via1 with V1.c on both sides} -body {
    reads [template_with via1_landing_h 0.21]
} -result ok

test template-5.6 {a landing 0.205 tall is under V1.c} -body {
    reads [template_with via1_landing_h 0.205]
} -returnCodes error -match glob -result {template: via1_landing_h 0.205 does not hold Via1 (V1.a) with V1.c *}

test template-5.7 {a landing 0.285 long is under V1.c1} -body {
    reads [template_with via1_landing_w 0.285]
} -returnCodes error -match glob -result {template: via1_landing_w 0.285 does not hold Via1 (V1.a) with V1.c1 *}

# DEVICE BANDS
test template-6.1 {the NMOS band at the poly end cap limit passes} -body {
    reads [template_with nmos_bottom 0.27]
} -result ok

test template-6.2 {nmos_bottom 0.265 leaves mirrored poly end caps under Gat.b} -body {
    reads [template_with nmos_bottom 0.265]
} -returnCodes error -match glob -result {template: nmos_bottom 0.265 *Gat.b 0.18}

test template-6.3 {pmos_top 2.675 leaves mirrored poly end caps under Gat.b} -body {
    reads [template_with pmos_top 2.675]
} -returnCodes error -match glob -result {template: pmos_top 2.675 *Gat.b 0.18}

test template-6.4 {bands out of order fail} -body {
    reads [template_with pmos_bottom 0.90]
} -returnCodes error -match glob -result {template: device bands are out of order}

test template-6.5 {a gate contact off the tracks fails} -body {
    reads [template_with gate_contact_y 1.25]
} -returnCodes error -match glob -result {template: gate_contact_y 1.25 is not on a track}

test template-6.6 {a gate contact on track 2 lands in the NMOS band, under Cnt.e} -body {
    reads [template_with gate_contact_y 0.84]
} -returnCodes error -match glob -result {template: gate contacts on y = 0.84 are under Cnt.e 0.14 *}

test template-6.7 {Cnt.e at the contact margin of track 3 passes} -body {
    reads [template_with rule(Cnt.e) 0.23]
} -result ok

test template-6.8 {Cnt.e just over the contact margin of track 3 fails} -body {
    reads [template_with rule(Cnt.e) 0.235]
} -returnCodes error -match glob -result {template: gate contacts on y = 1.26 are under Cnt.e 0.235 *}

test template-6.9 {a zero gate length fails} -body {
    reads [template_with gate_length 0]
} -returnCodes error -match glob -result {template: gate_length 0 is not positive}

test template-6.10 {a gate length under Gat.a 0.13 fails} -body {
    reads [template_with gate_length 0.125]
} -returnCodes error -match glob -result {template: gate_length 0.125 is under Gat.a 0.13}

test template-6.11 {a gate length at Gat.a passes} -body {
    reads [template_with gate_length 0.13]
} -result ok

# WELL AND IMPLANT
test template-7.1 {nwell_bottom 1.255 is under NW.d from the NMOS band} -body {
    reads [template_with nwell_bottom 1.255]
} -returnCodes error -match glob -result {template: nwell_bottom 1.255 is under NW.d 0.31 *}

test template-7.2 {nwell_bottom 1.265 leaves the PMOS band under NW.c} -body {
    reads [template_with nwell_bottom 1.265]
} -returnCodes error -match glob -result {template: the PMOS band is under NW.c 0.31 *}

test template-7.3 {nwell_top 2.975 is under NW.c above the PMOS band} -body {
    reads [template_with nwell_top 2.975]
} -returnCodes error -match glob -result {template: nwell_top 2.975 is under NW.c 0.31 *}

test template-7.4 {psd_top at pSD.i over the PMOS band passes} -body {
    reads [template_with psd_top 2.97]
} -result ok

test template-7.5 {psd_top 2.965 is under pSD.i above the PMOS band} -body {
    reads [template_with psd_top 2.965]
} -returnCodes error -match glob -result {template: psd_top 2.965 is under pSD.i 0.30 *}

test template-7.6 {psd_bottom at pSD.j from the NMOS band passes} -body {
    reads [template_with psd_bottom 1.25]
} -result ok

test template-7.7 {psd_bottom 1.245 is under pSD.j from the NMOS band} -body {
    reads [template_with psd_bottom 1.245]
} -returnCodes error -match glob -result {template: psd_bottom 1.245 is under pSD.j 0.30 *}

test template-7.8 {psd_bottom at pSD.i below the PMOS band passes} -body {
    reads [template_with psd_bottom 1.27]
} -result ok

test template-7.9 {psd_bottom 1.275 leaves the PMOS band under pSD.i} -body {
    reads [template_with psd_bottom 1.275]
} -returnCodes error -match glob -result {template: the PMOS band is under pSD.i 0.30 *}

# TAPS
test template-8.1 {tap_pitch 40 keeps every Activ within LU.b of a tie} -body {
    reads [template_with tap_pitch 40]
} -result ok

test template-8.2 {tap_pitch 40.01 leaves Activ over LU.b from a tie} -body {
    reads [template_with tap_pitch 40.01]
} -returnCodes error -match glob -result {template: tap_pitch 40.01 leaves Activ over LU.b 20 *}

test template-8.3 {a negative tap_pitch fails} -body {
    reads [template_with tap_pitch -30]
} -returnCodes error -match glob -result {template: tap_pitch -30 is not positive}

cleanupTests
