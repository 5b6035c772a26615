source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests bench_runner.tcl]

set recoding_deck [file join $root benches recoding.sp]
set recoding_scratch [file join [temporaryDirectory] recoding]
file mkdir $recoding_scratch
foreach corner [limits::corners [file join $root signoff huddle_booth.limits.toml]] {
    set corners([dict get $corner name]) $corner
}

# Every cell of the deck with its ports, in the order they are included.
set recoding_cells {
    hb_booth_enc_1 {B2 B1 B0 NEG SHIFT ZERO VDD VSS}
    hb_booth_sel_1 {X XL NEG SHIFT ZERO PP VDD VSS}
    hb_inv_1 {A Y VDD VSS}
}

# MODEL CELLS
# Ideal encoders and selectors. Each output is given as a logic expression
# of the input levels, scaled to VDD.
proc recoding_encoder {name {neg @B2} {zero "(1 - abs(@B2 - @B1)) * (1 - abs(@B1 - @B0))"}} {
    deck::model [file join $::recoding_scratch $name.spice] hb_booth_enc_1 \
        [dict get $::recoding_cells hb_booth_enc_1] {B2 B1 B0} [list \
        NEG "@VDD * $neg" \
        SHIFT "@VDD * (1 - abs(@B1 - @B0))" \
        ZERO "@VDD * $zero"]
}

proc recoding_selector {name {pp "(1 - @ZERO) * abs((@SHIFT * @XL + (1 - @SHIFT) * @X) - @NEG)"}} {
    deck::model [file join $::recoding_scratch $name.spice] hb_booth_sel_1 \
        [dict get $::recoding_cells hb_booth_sel_1] {X XL NEG SHIFT ZERO} [list PP "@VDD * $pp"]
}

# A copy of a netlist with the nets B2 and B0 exchanged inside the cell and
# the port list kept, as a layout with the two labels exchanged extracts.
proc exchanged_inputs {netlist} {
    set lines {}
    foreach line [split [tcl_file::text $netlist recoding] \n] {
        if {![regexp -nocase {^\s*\.subckt\s} $line]} {
            set line [join [lmap token [regexp -all -inline {\S+|\s+} $line] {
                switch -nocase -- $token {
                    B2 {string cat B0}
                    B0 {string cat B2}
                    default {set token}
                }
            }] ""]
        }
        lappend lines $line
    }
    set path [file join $::recoding_scratch hb_booth_enc_1_exchanged.spice]
    char::write_file $path [join $lines \n]
    return $path
}

# RUNNING THE DECK
proc run_recoding {name corner args} {
    deck::run recoding $::recoding_deck [file join $::recoding_scratch run_$name] $corner $::recoding_cells $args
}

# READING THE FIGURES
# Each count with the vectors or groups that the deck names in a line of its
# own. A count that is not a whole number, or that disagrees with its lines,
# fails.
proc recoding_figures {output} {
    set result {}
    foreach {name pattern} {
        mismatches {^mismatch: vector (\d+),}
        correction_mismatches {^correction mismatch: group (\d+),}
    } {
        set count [deck::figure recoding $output $name]
        if {![regexp {^\d+$} $count]} {
            error "recoding: $name is not a count: $count"
        }
        set listed {}
        foreach line [split $output \n] {
            if {[regexp $pattern [string trim $line] -> index]} {
                lappend listed $index
            }
        }
        if {[llength $listed] != $count} {
            error "recoding: $name = $count, but [llength $listed] lines name one"
        }
        lappend result $count $listed
    }
    return $result
}

set routine_output {
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1812
rec_b2              =  1.200000e+00
rec_pp              =  3.272940e-08
rec_neg             =  1.200000e+00
rec_zero            =  1.200000e+00
mismatches = 0
correction_mismatches = 0
Note: Simulation executed from .control section
}

set failing_output {
rec_zero            =  1.200000e+00
mismatch: vector 28, PP = 1.2 V, expected 0
mismatch: vector 30, PP = 1.2 V, expected 0
correction mismatch: group 7, NEG = 1.2 V, ZERO = 0 V, expected 0
mismatches = 2
correction_mismatches = 1
Note: Simulation executed from .control section
}

test recoding-1.1 {a routine output gives both counts} -body {
    recoding_figures $routine_output
} -result {0 {} 0 {}}

test recoding-1.2 {mismatches are read with the vectors and groups they name} -body {
    recoding_figures $failing_output
} -result {2 {28 30} 1 7}

test recoding-1.3 {an output without mismatches fails} -body {
    recoding_figures [string map {{mismatches = 0} {}} $routine_output]
} -returnCodes error -result {recoding: no mismatches in the output}

test recoding-1.4 {an output without correction_mismatches fails} -body {
    recoding_figures [string map {{correction_mismatches = 0} {}} $routine_output]
} -returnCodes error -result {recoding: no correction_mismatches in the output}

test recoding-1.5 {a count printed twice fails} -body {
    recoding_figures "$routine_output\nmismatches = 0\n"
} -returnCodes error -result {recoding: mismatches is printed 2 times}

test recoding-1.6 {a count that is not a number fails} -body {
    recoding_figures [string map {{correction_mismatches = 0} {correction_mismatches = nan}} $routine_output]
} -returnCodes error -result {recoding: correction_mismatches is not a number: nan}

test recoding-1.7 {a count that is not a whole number fails} -body {
    recoding_figures [string map {{mismatches = 0} {mismatches = 0.5}} $routine_output]
} -returnCodes error -result {recoding: mismatches is not a count: 0.5}

test recoding-1.8 {a count that disagrees with its lines fails} -body {
    recoding_figures [string map {{mismatches = 2} {mismatches = 3}} $failing_output]
} -returnCodes error -result {recoding: mismatches = 3, but 2 lines name one}

test recoding-1.9 {a failed measure fails} -body {
    recoding_figures " meas tran rec_pp find v(pp) at=4.5e-09 failed!\n$routine_output"
} -returnCodes error -match glob -result {recoding: ngspice: meas tran rec_pp * failed!}

test recoding-1.10 {an ngspice error fails} -body {
    recoding_figures "Error: no such vector digit\n$routine_output"
} -returnCodes error -result {recoding: ngspice: Error: no such vector digit}

# NETLISTS
test recoding-2.1 {a missing netlist fails} -body {
    run_recoding missing $corners(tt) hb_booth_sel_1 [file join $recoding_scratch none.spice]
} -returnCodes error -match glob -result {char: no extracted netlist *none.spice}

test recoding-2.2 {an encoder with other ports fails} -body {
    set netlist [makeFile ".subckt hb_booth_enc_1 B0 B1 B2 NEG SHIFT ZERO VDD VSS\n.ends\n" encoder_ports.spice]
    run_recoding encoder_ports $corners(tt) hb_booth_enc_1 $netlist
} -returnCodes error -match glob -result {recoding: hb_booth_enc_1 in * has the ports B0 B1 B2 NEG SHIFT ZERO VDD VSS}

test recoding-2.3 {a cell not yet extracted fails} -setup {
    set folder [makeDirectory no_selector]
    foreach cell {hb_booth_enc_1 hb_inv_1} {
        file copy -force [file join $deck::extracted $cell.spice] $folder
    }
    set kept $deck::extracted
    set deck::extracted $folder
} -body {
    run_recoding no_selector $corners(tt)
} -cleanup {
    set deck::extracted $kept
} -returnCodes error -match glob -result {recoding: no */hb_booth_sel_1.spice: run make first}

test recoding-2.4 {a cell that the deck does not hold fails} -body {
    run_recoding stranger $corners(tt) hb_xor_xnor2_1 [recoding_encoder stranger]
} -returnCodes error -result {recoding: hb_xor_xnor2_1 is not a cell of recoding.sp}

proc gated_by {netlist net} {
    set devices {}
    foreach line [split [tcl_file::text $netlist recoding] \n] {
        lassign [regexp -all -inline {\S+} $line] device drain gate
        if {[regexp -nocase {^x} $device] && [string equal -nocase $gate $net]} {
            lappend devices $device
        }
    }
    lsort $devices
}

test recoding-2.5 {the exchanged copy keeps the ports and swaps the gates of B2 and B0} -body {
    set netlist [deck::extracted recoding hb_booth_enc_1]
    set exchanged [exchanged_inputs $netlist]
    list [string equal [char::ports $netlist hb_booth_enc_1] [char::ports $exchanged hb_booth_enc_1]] \
        [expr {[llength [gated_by $netlist B2]] > 0 && [llength [gated_by $netlist B0]] > 0}] \
        [string equal [gated_by $netlist B2] [gated_by $exchanged B0]] \
        [string equal [gated_by $netlist B0] [gated_by $exchanged B2]] \
        [string equal [gated_by $netlist B2] [gated_by $exchanged B2]]
} -result {1 1 1 1 0}

test recoding-2.6 {a cell that ngspice cannot read fails} -body {
    set netlist [makeFile ".subckt hb_booth_sel_1 X XL NEG SHIFT ZERO PP VDD VSS\nxinner X PP hb_nothing\n.ends\n" unreadable.spice]
    run_recoding unreadable $corners(tt) hb_booth_sel_1 $netlist
} -returnCodes error -match glob -result {recoding: ngspice: *hb_nothing*}

# THE DECK BY HAND
# Vector k is 16 B2 + 8 B1 + 4 B0 + 2 X + XL, so group g holds the vectors
# 4g to 4g + 3.
test recoding-3.1 {ideal cells give no mismatch} -body {
    recoding_figures [run_recoding ideal $corners(tt) \
        hb_booth_enc_1 [recoding_encoder ideal_encoder] hb_booth_sel_1 [recoding_selector ideal_selector]]
} -result {0 {} 0 {}}

# PP is then M, not its complement, in all four vectors of each negative
# digit (groups 100, 101 and 110): 12 mismatches. The ideal encoder raises
# ZERO in group 111, so that group stays right.
test recoding-3.2 {a selector that ignores NEG gives 12 mismatches} -body {
    recoding_figures [run_recoding ignores_neg $corners(tt) \
        hb_booth_enc_1 [recoding_encoder ignores_neg_encoder] \
        hb_booth_sel_1 [recoding_selector ignores_neg "(1 - @ZERO) * (@SHIFT * @XL + (1 - @SHIFT) * @X)"]]
} -result {12 {16 17 18 19 20 21 22 23 24 25 26 27} 0 {}}

# In the six groups of a nonzero digit (001 to 110) PP takes the wrong one
# of X and XL, which differ in two of the four vectors (X XL = 01 and 10):
# 12 mismatches.
test recoding-3.3 {a selector with X and XL exchanged gives 12 mismatches} -body {
    recoding_figures [run_recoding exchanged $corners(tt) \
        hb_booth_enc_1 [recoding_encoder exchanged_encoder] \
        hb_booth_sel_1 [recoding_selector exchanged "(1 - @ZERO) * abs((@SHIFT * @X + (1 - @SHIFT) * @XL) - @NEG)"]]
} -result {12 {5 6 9 10 13 14 17 18 21 22 25 26} 0 {}}

# Group 111 then selects XL, inverted (digit -2 in place of 0): PP is high,
# so wrong, where XL is low (vectors 28 and 30), and NEG with ZERO low gives
# the row a correction bit it must not have.
test recoding-3.4 {an encoder that keeps ZERO low in group 111 gives 2 mismatches and 1 correction mismatch} -body {
    recoding_figures [run_recoding zero_low $corners(tt) \
        hb_booth_enc_1 [recoding_encoder zero_low @B2 "(1 - abs(@B2 - @B1)) * (1 - abs(@B1 - @B0)) * (1 - @B2 * @B1 * @B0)"] \
        hb_booth_sel_1 [recoding_selector zero_low_selector]]
} -result {2 {28 30} 1 7}

# Every nonzero digit (groups 001 to 110) then has the wrong sign, so PP is
# wrong in all its 24 vectors. Groups 000 and 111 are saved by ZERO. The
# correction bit is wrong in the same six groups: set in 001, 010 and 011,
# missing in 100, 101 and 110.
test recoding-3.5 {an encoder with NEG inverted gives 24 mismatches and 6 correction mismatches} -body {
    recoding_figures [run_recoding neg_inverted $corners(tt) \
        hb_booth_enc_1 [recoding_encoder neg_inverted "(1 - @B2)"] \
        hb_booth_sel_1 [recoding_selector neg_inverted_selector]]
} -result {24 {4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27} 6 {1 2 3 4 5 6}}

# THE CELLS
test recoding-4.1 {the cells give no mismatch at every corner} -body {
    lmap name {tt ss ss_cold} {
        recoding_figures [run_recoding cells_$name $corners($name)]
    }
} -result {{0 {} 0 {}} {0 {} 0 {}} {0 {} 0 {}}}

# The encoder then recodes the group (B0 B1 B2). The four groups that are not
# palindromes swap in pairs, 001 with 100 and 011 with 110. In each of them
# the digit taken and the digit due differ in both sign and magnitude, so PP
# is wrong exactly where X = XL: 8 mismatches. NEG with ZERO low follows the
# swapped group too, so each of the four rows gets the wrong correction bit.
test recoding-4.2 {the encoder with B2 and B0 exchanged gives 8 mismatches and 4 correction mismatches} -body {
    recoding_figures [run_recoding exchanged_inputs $corners(tt) \
        hb_booth_enc_1 [exchanged_inputs [deck::extracted recoding hb_booth_enc_1]]]
} -result {8 {4 7 12 15 16 19 24 27} 4 {1 3 4 6}}

file delete -force $recoding_scratch
cleanupTests
