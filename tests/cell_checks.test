source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts template_reader.tcl]
source [file join $root scripts cell_checks.tcl]

set t [template::read [file join $root tech template.tcl]]

proc frame {cell box band} {
    cell_checks::frame_check $::t $cell $box $band
    return ok
}

# FRAME
test cell_checks-1.1 {the inverter frame and band pass} -body {
    frame hb_inv_1 {0 0 1.44 2.94} {0 1.26 1.44 2.98}
} -result ok

test cell_checks-1.2 {a width off the site grid fails} -body {
    frame hb_inv_1 {0 0 1.445 2.94} {0 1.26 1.445 2.98}
} -returnCodes error -result {hb_inv_1 width 1.445 is not a whole number of sites}

test cell_checks-1.3 {a height past the row fails} -body {
    frame hb_inv_1 {0 0 1.44 2.945} {0 1.26 1.44 2.98}
} -returnCodes error -match glob -result {hb_inv_1 frame * is not a row cell of height 2.94}

test cell_checks-1.4 {a frame off the origin fails} -body {
    frame hb_inv_1 {0.005 0 1.445 2.94} {0 1.26 1.44 2.98}
} -returnCodes error -match glob -result {hb_inv_1 frame * is not a row cell*}

test cell_checks-1.5 {a missing frame fails} -body {
    frame hb_inv_1 {} {0 1.26 1.44 2.98}
} -returnCodes error -result {hb_inv_1 has no FIXED_BBOX}

test cell_checks-1.6 {a frame of no width fails} -body {
    frame hb_inv_1 {0 0 0 2.94} {0 1.26 0 2.98}
} -returnCodes error -result {hb_inv_1 width 0 is not a whole number of sites}

# PSD BAND
test cell_checks-2.1 {a missing band fails} -body {
    frame hb_inv_1 {0 0 1.44 2.94} {}
} -returnCodes error -result {hb_inv_1 has no MASKHINTS_PSD band}

test cell_checks-2.2 {a band of five numbers fails} -body {
    frame hb_inv_1 {0 0 1.44 2.94} {0 1.26 1.44 2.98 0}
} -returnCodes error -result {hb_inv_1 has no MASKHINTS_PSD band}

test cell_checks-2.3 {a band short of the cell side fails} -body {
    frame hb_inv_1 {0 0 1.44 2.94} {0 1.26 1.435 2.98}
} -returnCodes error -match glob -result {hb_inv_1 MASKHINTS_PSD * is not the full band 0 1.26 1.44 2.98}

test cell_checks-2.4 {a band past the cell side fails} -body {
    frame hb_inv_1 {0 0 1.44 2.94} {0 1.26 1.445 2.98}
} -returnCodes error -match glob -result {* lies outside the band}

test cell_checks-2.5 {a band starting 0.005 low fails} -body {
    frame hb_inv_1 {0 0 1.44 2.94} {0 1.255 1.44 2.98}
} -returnCodes error -match glob -result {* lies outside the band}

test cell_checks-2.6 {a band ending 0.005 high fails} -body {
    frame hb_inv_1 {0 0 1.44 2.94} {0 1.26 1.44 2.985}
} -returnCodes error -match glob -result {* lies outside the band}

test cell_checks-2.7 {a band ending 0.005 short of psd_top fails} -body {
    frame hb_inv_1 {0 0 1.44 2.94} {0 1.26 1.44 2.975}
} -returnCodes error -match glob -result {* is not the full band *}

test cell_checks-2.8 {a band in two pieces fails outside the tap} -body {
    frame hb_inv_1 {0 0 1.44 2.94} {0 1.26 0.72 2.98 0.72 1.26 1.44 2.98}
} -returnCodes error -match glob -result {* is not the full band *}

test cell_checks-2.9 {an empty rectangle fails} -body {
    frame hb_tap {0 0 0.96 2.94} {0 1.88 0.96 1.26}
} -returnCodes error -match glob -result {hb_tap MASKHINTS_PSD rectangle * is empty}

# TAP
test cell_checks-3.1 {the tap keeps its band below the NWell tie} -body {
    frame hb_tap {0 0 0.96 2.94} {0 1.26 0.96 1.88}
} -result ok

test cell_checks-3.2 {the tap band still may not leave the band region} -body {
    frame hb_tap {0 0 0.96 2.94} {0 1.255 0.96 1.88}
} -returnCodes error -match glob -result {* lies outside the band}

# MAGIC SCRIPTS
# Each case runs Magic on a copy of the scripts and the template in a folder
# of its own, so that a broken layout never lands in the repository.
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
testConstraint magic [expr {[auto_execok magic] ne "" && [file exists $magicrc]}]

proc magic_gds {cell {mag ""}} {
    global root magicrc
    set work [makeDirectory magic_$cell]
    file mkdir [file join $work scripts] [file join $work tech] [file join $work cells $cell]
    foreach name {gds.tcl template_reader.tcl tcl_file.tcl cell_checks.tcl} {
        file copy -force [file join $root scripts $name] [file join $work scripts]
    }
    file copy -force [file join $root tech template.tcl] [file join $work tech]
    if {$mag ne ""} {
        set channel [open [file join $work cells $cell $cell.mag] w]
        puts -nonewline $channel $mag
        close $channel
    }
    set out [file join $work $cell.gds]
    set here [pwd]
    cd $work
    set status [catch {
        exec env CELL=$cell OUT=$out magic -dnull -noconsole -rcfile $magicrc scripts/gds.tcl \
            << "" >& magic.log
    } message]
    cd $here
    set log [read_bytes [file join $work magic.log]]
    list [expr {$status == 0 && [file exists $out]}] $log
}

proc with_band {band} {
    set lines {
        magic
        tech ihp-sg13g2
        magscale 1 2
        timestamp 0
        << metal1 >>
        rect 0 -28 96 28
        << properties >>
    }
    set text [join [lmap line [split [string trim $lines] \n] {string trim $line}] \n]
    append text "\n"
    if {$band ne ""} {
        append text "string MASKHINTS_PSD $band\n"
    }
    append text "string FIXED_BBOX 0 0 96 588\n<< end >>\n"
}

test cell_checks-4.1 {a cell with the full band gives a GDS} -constraints magic -body {
    lindex [magic_gds hb_probe [with_band {0 252 96 596}]] 0
} -result 1

test cell_checks-4.2 {a missing layout fails and says so} -constraints magic -body {
    lassign [magic_gds nocell] made log
    list $made [regexp {gds: no layout cells/nocell/nocell.mag} $log]
} -result {0 1}

test cell_checks-4.3 {a layout without the band fails and writes no GDS} -constraints magic -body {
    lassign [magic_gds hb_probe [with_band ""]] made log
    list $made [regexp {hb_probe has no MASKHINTS_PSD band} $log]
} -result {0 1}

cleanupTests
