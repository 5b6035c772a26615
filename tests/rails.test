source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests bench_runner.tcl]

set rails_deck [file join $root benches rails.sp]
set rails_scratch [file join [temporaryDirectory] rails]
file mkdir $rails_scratch
foreach corner [limits::corners [file join $root signoff huddle_booth.limits.toml]] {
    set corners([dict get $corner name]) $corner
}

# Every cell of the deck with its ports, in the order they are included.
set rails_cells {
    hb_xor_xnor2_1 {A B Z ZN VDD VSS}
    hb_booth_enc_1 {B2 B1 B0 NEG SHIFT ZERO VDD VSS}
    hb_booth_sel_1 {X XL NEG SHIFT ZERO PP VDD VSS}
    hb_inv_1 {A Y VDD VSS}
}

# NETLISTS
proc xor_netlist {} {
    deck::extracted rails hb_xor_xnor2_1
}

# The transistor that each broken copy lacks, by type, gate and diffusions.
# It is found by its nets, since extraction renumbers the devices.
set broken_devices {
    hb_xor_xnor2_1 {nmos XNOR XOR}
    hb_booth_enc_1 {pmos B0_N SHIFT_N}
    hb_booth_sel_1 {pmos SHIFT {M_N X_N}}
}

proc broken_netlist {netlist {cell hb_xor_xnor2_1}} {
    lassign [dict get $::broken_devices $cell] type gate diffusions
    set kept {}
    set removed 0
    foreach line [split [regsub -all {\n\+} [tcl_file::text $netlist rails] " "] \n] {
        lassign [regexp -all -inline {\S+} $line] device drain gate_net source bulk model
        set ends [string toupper [list $drain $source]]
        set touches 1
        foreach net $diffusions {
            if {$net ni $ends} {
                set touches 0
            }
        }
        if {$touches && [regexp -nocase {^x} $device] && [string equal -nocase $model sg13_lv_$type]
                && [string equal -nocase $gate_net $gate]} {
            incr removed
            continue
        }
        lappend kept $line
    }
    if {$removed == 0} {
        error "rails: $netlist has no [string toupper $type] gated by $gate on [join $diffusions { and }]"
    }
    set path [file join $::rails_scratch ${cell}_broken.spice]
    char::write_file $path [join $kept \n]
    return $path
}

# How many lines a broken copy lost, and the type, gate and diffusions of
# each device among them.
proc lost_devices {netlist broken} {
    set before [split [tcl_file::text $netlist rails] \n]
    set after [split [tcl_file::text $broken rails] \n]
    set lost {}
    foreach line $before {
        if {$line ni $after} {
            lassign [regexp -all -inline {\S+} $line] - drain gate source bulk model
            lappend lost [list [string toupper $model] [string toupper $gate] [lsort [string toupper [list $drain $source]]]]
        }
    }
    list [expr {[llength $before] - [llength $after]}] $lost
}

# A cell of ideal sources whose nodes sit at known distances from their
# rails: XOR is raised by xor_low volts when both inputs are low, XNOR is
# lowered by xnor_high volts when both are high, and inverted puts XOR on
# the opposite rail in every vector.
proc model_cell {name xor_low xnor_high {inverted 0}} {
    set parity [expr {$inverted ? "(1 - v(PARITY,VSS))" : "v(PARITY,VSS)"}]
    set text [join [list \
        ".subckt hb_xor_xnor2_1 A B Z ZN VDD VSS" \
        "Bparity PARITY VSS V = abs(u(v(A,VSS) - v(VDD,VSS)/2) - u(v(B,VSS) - v(VDD,VSS)/2))" \
        "Blow LOW VSS V = u(v(VDD,VSS)/2 - v(A,VSS)) * u(v(VDD,VSS)/2 - v(B,VSS))" \
        "Bhigh HIGH VSS V = u(v(A,VSS) - v(VDD,VSS)/2) * u(v(B,VSS) - v(VDD,VSS)/2)" \
        "Bxor XOR VSS V = v(VDD,VSS) * $parity + $xor_low * v(LOW,VSS)" \
        "Bxnor XNOR VSS V = v(VDD,VSS) * (1 - v(PARITY,VSS)) - $xnor_high * v(HIGH,VSS)" \
        "Bz Z VSS V = v(VDD,VSS) - v(XNOR,VSS)" \
        "Bzn ZN VSS V = v(VDD,VSS) - v(XOR,VSS)" \
        ".ends" ""] \n]
    set path [file join $::rails_scratch $name.spice]
    char::write_file $path $text
    return $path
}

# An encoder of ideal sources: SHIFT_N is raised by shift_n_low volts in
# group (B2 B1 B0) = 011, where B1 ^ B0 = 0, and U_N is lowered by u_n_high
# volts in group 101, where B2 ^ B1 = 1.
proc encoder_cell {name shift_n_low u_n_high} {
    deck::model [file join $::rails_scratch $name.spice] hb_booth_enc_1 \
        [dict get $::rails_cells hb_booth_enc_1] {B2 B1 B0} [list \
        SHIFT_N "@VDD * abs(@B1 - @B0) + $shift_n_low * (1 - @B2) * @B1 * @B0" \
        U_N "@VDD * abs(@B2 - @B1) - $u_n_high * @B2 * (1 - @B1) * @B0" \
        NEG "@VDD * @B2" \
        SHIFT "@VDD * (1 - abs(@B1 - @B0))" \
        ZERO "@VDD * (1 - abs(@B2 - @B1)) * (1 - abs(@B1 - @B0))"]
}

# A selector of ideal sources: M_N is raised by m_n_low volts in vector
# (ZERO SHIFT NEG X XL) = 01001, where XL = 1 and M_N = 0, and SEL_N is
# raised by sel_n_low volts in vector 10101, where X = 0 and NEG = 1.
proc selector_cell {name m_n_low sel_n_low} {
    set selected "(@SHIFT * @XL + (1 - @SHIFT) * @X)"
    deck::model [file join $::rails_scratch $name.spice] hb_booth_sel_1 \
        [dict get $::rails_cells hb_booth_sel_1] {X XL NEG SHIFT ZERO} [list \
        M_N "@VDD * (1 - $selected) + $m_n_low * (1 - @ZERO) * @SHIFT * (1 - @NEG) * (1 - @X) * @XL" \
        SEL_N "@VDD * (1 - abs($selected - @NEG)) + $sel_n_low * @ZERO * (1 - @SHIFT) * @NEG * (1 - @X) * @XL" \
        PP "@VDD * (1 - @ZERO) * abs($selected - @NEG)"]
}

# RUNNING THE DECK
# Any cell can be given another netlist in place of its extracted one.
proc run_rails {name corner args} {
    deck::run rails $::rails_deck [file join $::rails_scratch run_$name] $corner $::rails_cells $args
}

# The extracted cells at a corner are run once and their output kept.
proc cell_output {corner} {
    global cell_outputs corners
    if {![info exists cell_outputs($corner)]} {
        set cell_outputs($corner) [run_rails cell_$corner $corners($corner)]
    }
    return $cell_outputs($corner)
}

# Input levels as sampled by the deck, one string of bits per hold.
proc sampled_levels {output names} {
    set columns [lmap name $names {deck::samples $output $name}]
    set levels {}
    foreach values [lindex $columns 0] {
        lappend levels {}
    }
    foreach column $columns {
        if {[llength $column] != [llength $levels]} {
            error "rails: [llength $column] samples of one input and [llength $levels] of another"
        }
        set levels [lmap level $levels value $column {string cat $level [expr {$value > 0.6}]}]
    }
    return $levels
}

# READING THE FIGURE
proc rails_figure {output cell} {
    deck::figure rails $output ${cell}_pct
}

proc percent {value} {
    format %.3f $value
}

set routine_output {
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 3321
xor_a               =  0.000000e+00
xor_node            =  3.915604e-08
hb_xor_xnor2_1_pct = 9.46935E-06
Note: Simulation executed from .control section
}

set booth_output {
hb_xor_xnor2_1_pct = 0.00313224
enc_b2              =  1.200000e+00
enc_b1              =  1.200000e+00
enc_b0              =  1.200000e+00
enc_shift_n         =  9.620199e-06
enc_u_n             =  -1.421581e-05
hb_booth_enc_1_pct = 0.00235399
sel_x               =  1.200000e+00
sel_xl              =  1.200000e+00
sel_neg             =  1.200000e+00
sel_shift           =  1.200000e+00
sel_zero            =  1.200000e+00
sel_m_n             =  1.200000e-06
sel_sel_n           =  1.199999e+00
hb_booth_sel_1_pct = 0.00472972
Note: Simulation executed from .control section
}

# RUNS AHEAD
# The long runs are started here, in parallel, and each test takes its own
# output when it asks for the same run.
proc rails_ahead {name corner args} {
    deck::ahead rails $::rails_deck [file join $::rails_scratch run_$name] $corner $::rails_cells $args
}

if {![catch {deck::extracted rails hb_booth_sel_1}] && ![catch {deck::extracted rails hb_booth_enc_1}]
        && ![catch {deck::extracted rails hb_xor_xnor2_1}]} {
    foreach name {tt ss ss_cold} {
        rails_ahead cell_$name $corners($name)
    }
    rails_ahead broken $corners(tt) hb_xor_xnor2_1 [broken_netlist [xor_netlist]]
    rails_ahead encoder_broken $corners(tt) hb_booth_enc_1 [broken_netlist [deck::extracted rails hb_booth_enc_1] hb_booth_enc_1]
    rails_ahead selector_broken $corners(tt) hb_booth_sel_1 [broken_netlist [deck::extracted rails hb_booth_sel_1] hb_booth_sel_1]
    foreach {name low high inverted} {xor_low 0.1 0 0 xnor_high 0 0.1 0 xor_larger 0.2 0.1 0 xnor_larger 0.1 0.2 0
            inverted 0 0 1 inside_limit 0.0588 0 0 past_limit 0.0612 0 0 order 0 0 0} {
        rails_ahead $name $corners(tt) hb_xor_xnor2_1 [model_cell $name $low $high $inverted]
    }
    foreach {name low high} {shift_n_low 0.1 0 u_n_high 0 0.1 shift_n_larger 0.2 0.1 u_n_larger 0.1 0.2
            u_n_inside 0 0.0588 u_n_past 0 0.0612} {
        rails_ahead $name $corners(tt) hb_booth_enc_1 [encoder_cell $name $low $high]
    }
    foreach {name low high} {m_n_low 0.1 0 sel_n_low 0 0.1 m_n_larger 0.2 0.1 sel_n_larger 0.1 0.2
            m_n_inside 0.0588 0 m_n_past 0.0612 0} {
        rails_ahead $name $corners(tt) hb_booth_sel_1 [selector_cell $name $low $high]
    }
}

test rails-1.1 {a routine output gives its figure} -body {
    rails_figure $routine_output hb_xor_xnor2_1
} -result 9.46935E-06

test rails-1.2 {an output without the figure fails} -body {
    rails_figure [string map {{hb_xor_xnor2_1_pct = 9.46935E-06} {}} $routine_output] hb_xor_xnor2_1
} -returnCodes error -result {rails: no hb_xor_xnor2_1_pct in the output}

test rails-1.3 {another cell's figure does not stand in} -body {
    rails_figure $routine_output hb_mux2_1
} -returnCodes error -result {rails: no hb_mux2_1_pct in the output}

test rails-1.4 {a figure that is not a number fails} -body {
    rails_figure [string map {9.46935E-06 nan} $routine_output] hb_xor_xnor2_1
} -returnCodes error -result {rails: hb_xor_xnor2_1_pct is not a number: nan}

test rails-1.5 {an empty figure fails} -body {
    rails_figure [string map {9.46935E-06 {}} $routine_output] hb_xor_xnor2_1
} -returnCodes error -result {rails: hb_xor_xnor2_1_pct is not a number: }

test rails-1.6 {a figure printed twice fails} -body {
    rails_figure "$routine_output\nhb_xor_xnor2_1_pct = 0.5\n" hb_xor_xnor2_1
} -returnCodes error -result {rails: hb_xor_xnor2_1_pct is printed 2 times}

test rails-1.7 {a failed measure fails} -body {
    rails_figure " meas tran xor_node find v(xxor_xnor2.xor) at=6.49e-07 failed!\n$routine_output" hb_xor_xnor2_1
} -returnCodes error -match glob -result {rails: ngspice: meas tran xor_node * failed!}

test rails-1.8 {an ngspice error fails} -body {
    rails_figure "Error: RHS \"xor_a + 1\" invalid\n$routine_output" hb_xor_xnor2_1
} -returnCodes error -match glob -result {rails: ngspice: Error: RHS*}

# NETLISTS
test rails-2.1 {the broken copy lacks the feedback NMOS and nothing else} -body {
    set netlist [xor_netlist]
    set before [split [tcl_file::text $netlist rails] \n]
    set after [split [tcl_file::text [broken_netlist $netlist] rails] \n]
    set gone {}
    foreach line $before {
        if {$line ni $after} {
            lappend gone [string toupper [lrange [regexp -all -inline {\S+} $line] 1 5]]
        }
    }
    list [expr {[llength $before] - [llength $after]}] $gone
} -result {1 {{XOR XNOR VSS VSS SG13_LV_NMOS}}}

test rails-2.2 {a netlist without that NMOS fails} -body {
    broken_netlist [broken_netlist [xor_netlist]]
} -returnCodes error -match glob -result {rails: * has no NMOS gated by XNOR on XOR}

test rails-2.3 {a missing netlist fails} -body {
    run_rails missing $corners(tt) hb_xor_xnor2_1 [file join $rails_scratch none.spice]
} -returnCodes error -match glob -result {char: no extracted netlist *none.spice}

test rails-2.4 {a netlist with other ports fails} -body {
    set netlist [makeFile ".subckt hb_xor_xnor2_1 B A Z ZN VDD VSS\n.ends\n" swapped.spice]
    run_rails swapped $corners(tt) hb_xor_xnor2_1 $netlist
} -returnCodes error -match glob -result {rails: hb_xor_xnor2_1 in * has the ports B A Z ZN VDD VSS}

test rails-2.5 {a cell without the probed nodes fails} -body {
    set netlist [model_cell renamed 0 0]
    char::write_file $netlist [string map {XNOR NNODE XOR PNODE} [tcl_file::text $netlist rails]]
    rails_figure [run_rails renamed $corners(tt) hb_xor_xnor2_1 $netlist] hb_xor_xnor2_1
} -returnCodes error -match glob -result {rails: ngspice: *}

# THE DECK BY HAND
# At 1.2 V, 0.1 V is 8.333% of VDD, 0.0588 V is 4.9% and 0.0612 V is 5.1%.
test rails-3.1 {XOR 0.1 V above VSS in one vector gives 8.333} -body {
    percent [rails_figure [run_rails xor_low $corners(tt) hb_xor_xnor2_1 [model_cell xor_low 0.1 0]] hb_xor_xnor2_1]
} -result 8.333

test rails-3.2 {XNOR 0.1 V below VDD in one vector gives 8.333} -body {
    percent [rails_figure [run_rails xnor_high $corners(tt) hb_xor_xnor2_1 [model_cell xnor_high 0 0.1]] hb_xor_xnor2_1]
} -result 8.333

test rails-3.3 {the larger distance is taken whichever node has it} -body {
    list [percent [rails_figure [run_rails xor_larger $corners(tt) hb_xor_xnor2_1 [model_cell xor_larger 0.2 0.1]] hb_xor_xnor2_1]] \
        [percent [rails_figure [run_rails xnor_larger $corners(tt) hb_xor_xnor2_1 [model_cell xnor_larger 0.1 0.2]] hb_xor_xnor2_1]]
} -result {16.667 16.667}

test rails-3.4 {a node on the opposite rail gives 100} -body {
    percent [rails_figure [run_rails inverted $corners(tt) hb_xor_xnor2_1 [model_cell inverted 0 0 1]] hb_xor_xnor2_1]
} -result 100.000

test rails-3.5 {0.0588 V off the rail lies just inside 5 and 0.0612 V just past} -body {
    list [percent [rails_figure [run_rails inside_limit $corners(tt) hb_xor_xnor2_1 [model_cell inside_limit 0.0588 0]] hb_xor_xnor2_1]] \
        [percent [rails_figure [run_rails past_limit $corners(tt) hb_xor_xnor2_1 [model_cell past_limit 0.0612 0]] hb_xor_xnor2_1]]
} -result {4.900 5.100}

# Vectors are read back from the input levels that the deck sampled.
test rails-3.6 {every vector is entered from each of the other three} -body {
    set output [run_rails order $corners(tt) hb_xor_xnor2_1 [model_cell order 0 0]]
    set levels {}
    foreach {- a} [regexp -all -line -inline {^xor_a\s*=\s*(\S+)} $output] {- b} [regexp -all -line -inline {^xor_b\s*=\s*(\S+)} $output] {
        lappend levels [expr {$a > 0.6}][expr {$b > 0.6}]
    }
    set pairs {}
    foreach from [lrange $levels 0 end-1] to [lrange $levels 1 end] {
        lappend pairs $from>$to
    }
    list [llength $levels] [lsort -unique $pairs] [llength $pairs]
} -result {13 {00>01 00>10 00>11 01>00 01>10 01>11 10>00 10>01 10>11 11>00 11>01 11>10} 12}

# THE CELL
test rails-4.1 {the cell keeps its nodes within 5% of their rails at every corner} -body {
    lmap name {tt ss ss_cold} {
        expr {[rails_figure [cell_output $name] hb_xor_xnor2_1] < 5}
    }
} -result {1 1 1}

# The pass pairs see the inverted inputs. Without the feedback NMOS the XOR
# node stops a PMOS threshold above VSS in 11, where both pass PMOS pull it
# down, and in 00 nothing drives it at all. Every hold of 11 is entered from
# an edge.
test rails-4.2 {the cell without its XOR feedback NMOS lies far past 5} -body {
    set output [run_rails broken $corners(tt) hb_xor_xnor2_1 [broken_netlist [xor_netlist]]]
    set low {}
    foreach {- a} [regexp -all -line -inline {^xor_a\s*=\s*(\S+)} $output] {- b} [regexp -all -line -inline {^xor_b\s*=\s*(\S+)} $output] \
            {- node} [regexp -all -line -inline {^xor_node\s*=\s*(\S+)} $output] {
        if {$a > 0.6 && $b > 0.6} {
            lappend low [expr {$node > 0.2 && $node < 0.5}]
        }
    }
    list [expr {[rails_figure $output hb_xor_xnor2_1] > 50}] $low
} -result {1 {1 1 1}}

# THE ENCODER SECTION
test rails-5.1 {a routine output gives the encoder's figure} -body {
    rails_figure $booth_output hb_booth_enc_1
} -result 0.00235399

test rails-5.2 {an output without the encoder's figure fails though the others are there} -body {
    rails_figure [string map {{hb_booth_enc_1_pct = 0.00235399} {}} $booth_output] hb_booth_enc_1
} -returnCodes error -result {rails: no hb_booth_enc_1_pct in the output}

test rails-5.3 {a failed measure of the encoder fails} -body {
    rails_figure " meas tran enc_u_n find v(xbooth_enc.u_n) at=4.9e-08 failed!\n$booth_output" hb_booth_enc_1
} -returnCodes error -match glob -result {rails: ngspice: meas tran enc_u_n * failed!}

test rails-5.4 {an encoder with other ports fails} -body {
    set netlist [makeFile ".subckt hb_booth_enc_1 B0 B1 B2 NEG SHIFT ZERO VDD VSS\n.ends\n" encoder_ports.spice]
    run_rails encoder_ports $corners(tt) hb_booth_enc_1 $netlist
} -returnCodes error -match glob -result {rails: hb_booth_enc_1 in * has the ports B0 B1 B2 NEG SHIFT ZERO VDD VSS}

test rails-5.5 {an encoder not yet extracted fails} -setup {
    set folder [makeDirectory no_encoder]
    foreach cell {hb_xor_xnor2_1 hb_booth_sel_1 hb_inv_1} {
        file copy -force [file join $deck::extracted $cell.spice] $folder
    }
    set kept $deck::extracted
    set deck::extracted $folder
} -body {
    run_rails no_encoder $corners(tt)
} -cleanup {
    set deck::extracted $kept
} -returnCodes error -match glob -result {rails: no */hb_booth_enc_1.spice: run make first}

# At 1.2 V, 0.1 V is 8.333% of VDD, 0.0588 V is 4.9% and 0.0612 V is 5.1%.
test rails-5.6 {SHIFT_N 0.1 V above VSS in one group gives 8.333} -body {
    percent [rails_figure [run_rails shift_n_low $corners(tt) hb_booth_enc_1 [encoder_cell shift_n_low 0.1 0]] hb_booth_enc_1]
} -result 8.333

test rails-5.7 {U_N 0.1 V below VDD in one group gives 8.333} -body {
    percent [rails_figure [run_rails u_n_high $corners(tt) hb_booth_enc_1 [encoder_cell u_n_high 0 0.1]] hb_booth_enc_1]
} -result 8.333

test rails-5.8 {the larger distance of the encoder is taken whichever node has it} -body {
    list [percent [rails_figure [run_rails shift_n_larger $corners(tt) hb_booth_enc_1 [encoder_cell shift_n_larger 0.2 0.1]] hb_booth_enc_1]] \
        [percent [rails_figure [run_rails u_n_larger $corners(tt) hb_booth_enc_1 [encoder_cell u_n_larger 0.1 0.2]] hb_booth_enc_1]]
} -result {16.667 16.667}

test rails-5.9 {U_N 0.0588 V off VDD lies just inside 5 and 0.0612 V just past} -body {
    list [percent [rails_figure [run_rails u_n_inside $corners(tt) hb_booth_enc_1 [encoder_cell u_n_inside 0 0.0588]] hb_booth_enc_1]] \
        [percent [rails_figure [run_rails u_n_past $corners(tt) hb_booth_enc_1 [encoder_cell u_n_past 0 0.0612]] hb_booth_enc_1]]
} -result {4.900 5.100}

# Each group is held twice, first with B1 inverted, so that it is entered
# from the group whose SHIFT_N and U_N lie on the opposite rails.
test rails-5.10 {every group follows the same group with B1 inverted} -body {
    set groups [sampled_levels [cell_output tt] {enc_b2 enc_b1 enc_b0}]
    set wrong {}
    foreach {entered_from group} $groups {
        set flipped [string map {0 1 1 0} [string index $group 1]]
        if {$entered_from ne "[string index $group 0]$flipped[string index $group 2]"} {
            lappend wrong $entered_from>$group
        }
    }
    list [llength $groups] [lmap {- group} $groups {set group}] $wrong
} -result {16 {000 001 010 011 100 101 110 111} {}}

test rails-5.11 {the broken encoder lacks the PMOS that passes B1_N to SHIFT_N and nothing else} -body {
    set netlist [deck::extracted rails hb_booth_enc_1]
    lost_devices $netlist [broken_netlist $netlist hb_booth_enc_1]
} -result {1 {{SG13_LV_PMOS B0_N {B1_N SHIFT_N}}}}

test rails-5.12 {an encoder without that PMOS fails} -body {
    broken_netlist [broken_netlist [deck::extracted rails hb_booth_enc_1] hb_booth_enc_1] hb_booth_enc_1
} -returnCodes error -match glob -result {rails: * has no PMOS gated by B0_N on SHIFT_N}

test rails-5.13 {the encoder keeps its nodes within 5% of their rails at every corner} -body {
    lmap name {tt ss ss_cold} {
        expr {[rails_figure [cell_output $name] hb_booth_enc_1] < 5}
    }
} -result {1 1 1}

# Without the PMOS gated by B0_N, SHIFT_N takes B1_N through the NMOS alone
# while B0 is high. Groups 001 and 101 are entered from 011 and 111, where
# SHIFT_N is low, so in the second hold of both it stops a threshold below
# VDD. The first holds are entered from groups of the count and are not
# judged here.
test rails-5.14 {the encoder without one PMOS of its SHIFT_N mux lies far past 5} -body {
    set output [run_rails encoder_broken $corners(tt) hb_booth_enc_1 [broken_netlist [deck::extracted rails hb_booth_enc_1] hb_booth_enc_1]]
    set short {}
    foreach {- group} [sampled_levels $output {enc_b2 enc_b1 enc_b0}] {- node} [deck::samples $output enc_shift_n] {
        if {[string range $group 1 2] eq "01"} {
            lappend short [expr {$node > 0.4 && $node < 1.0}]
        }
    }
    list [expr {[rails_figure $output hb_booth_enc_1] > 15}] $short
} -result {1 {1 1}}

# THE SELECTOR SECTION
test rails-6.1 {a routine output gives the selector's figure} -body {
    rails_figure $booth_output hb_booth_sel_1
} -result 0.00472972

test rails-6.2 {an output without the selector's figure fails though the others are there} -body {
    rails_figure [string map {{hb_booth_sel_1_pct = 0.00472972} {}} $booth_output] hb_booth_sel_1
} -returnCodes error -result {rails: no hb_booth_sel_1_pct in the output}

test rails-6.3 {a selector's figure printed twice fails} -body {
    rails_figure "$booth_output\nhb_booth_sel_1_pct = 0.5\n" hb_booth_sel_1
} -returnCodes error -result {rails: hb_booth_sel_1_pct is printed 2 times}

test rails-6.4 {a selector with other ports fails} -body {
    set netlist [makeFile ".subckt hb_booth_sel_1 XL X NEG SHIFT ZERO PP VDD VSS\n.ends\n" selector_ports.spice]
    run_rails selector_ports $corners(tt) hb_booth_sel_1 $netlist
} -returnCodes error -match glob -result {rails: hb_booth_sel_1 in * has the ports XL X NEG SHIFT ZERO PP VDD VSS}

test rails-6.5 {a selector not yet extracted fails} -setup {
    set folder [makeDirectory no_selector]
    foreach cell {hb_xor_xnor2_1 hb_booth_enc_1 hb_inv_1} {
        file copy -force [file join $deck::extracted $cell.spice] $folder
    }
    set kept $deck::extracted
    set deck::extracted $folder
} -body {
    run_rails no_selector $corners(tt)
} -cleanup {
    set deck::extracted $kept
} -returnCodes error -match glob -result {rails: no */hb_booth_sel_1.spice: run make first}

test rails-6.6 {M_N 0.1 V above VSS in one vector gives 8.333} -body {
    percent [rails_figure [run_rails m_n_low $corners(tt) hb_booth_sel_1 [selector_cell m_n_low 0.1 0]] hb_booth_sel_1]
} -result 8.333

test rails-6.7 {SEL_N 0.1 V above VSS in one vector gives 8.333} -body {
    percent [rails_figure [run_rails sel_n_low $corners(tt) hb_booth_sel_1 [selector_cell sel_n_low 0 0.1]] hb_booth_sel_1]
} -result 8.333

test rails-6.8 {the larger distance of the selector is taken whichever node has it} -body {
    list [percent [rails_figure [run_rails m_n_larger $corners(tt) hb_booth_sel_1 [selector_cell m_n_larger 0.2 0.1]] hb_booth_sel_1]] \
        [percent [rails_figure [run_rails sel_n_larger $corners(tt) hb_booth_sel_1 [selector_cell sel_n_larger 0.1 0.2]] hb_booth_sel_1]]
} -result {16.667 16.667}

test rails-6.9 {M_N 0.0588 V off VSS lies just inside 5 and 0.0612 V just past} -body {
    list [percent [rails_figure [run_rails m_n_inside $corners(tt) hb_booth_sel_1 [selector_cell m_n_inside 0.0588 0]] hb_booth_sel_1]] \
        [percent [rails_figure [run_rails m_n_past $corners(tt) hb_booth_sel_1 [selector_cell m_n_past 0.0612 0]] hb_booth_sel_1]]
} -result {4.900 5.100}

# Each vector is held twice, first with X and XL inverted, so that M_N and
# SEL_N must cross to the other rail in every vector.
test rails-6.10 {every vector follows the same vector with X and XL inverted} -body {
    set vectors [sampled_levels [cell_output tt] {sel_zero sel_shift sel_neg sel_x sel_xl}]
    set wrong {}
    foreach {entered_from vector} $vectors {
        if {$entered_from ne "[string range $vector 0 2][string map {0 1 1 0} [string range $vector 3 4]]"} {
            lappend wrong $entered_from>$vector
        }
    }
    set binary_count {}
    for {set k 0} {$k < 32} {incr k} {
        lappend binary_count [format %05b $k]
    }
    list [llength $vectors] [expr {[lmap {- vector} $vectors {set vector}] eq $binary_count}] $wrong
} -result {64 1 {}}

test rails-6.11 {the broken selector lacks the PMOS of X's transmission gate and nothing else} -body {
    set netlist [deck::extracted rails hb_booth_sel_1]
    lost_devices $netlist [broken_netlist $netlist hb_booth_sel_1]
} -result {1 {{SG13_LV_PMOS SHIFT {M_N X_N}}}}

test rails-6.12 {a selector without that PMOS fails} -body {
    broken_netlist [broken_netlist [deck::extracted rails hb_booth_sel_1] hb_booth_sel_1] hb_booth_sel_1
} -returnCodes error -match glob -result {rails: * has no PMOS gated by SHIFT on M_N and X_N}

test rails-6.13 {the selector keeps its nodes within 5% of their rails at every corner} -body {
    lmap name {tt ss ss_cold} {
        expr {[rails_figure [cell_output $name] hb_booth_sel_1] < 5}
    }
} -result {1 1 1}

# Without the PMOS gated by SHIFT, M_N takes X_N through the NMOS alone
# while SHIFT is low. Each vector with SHIFT and X low, where X_N is high,
# is entered from the same vector with X high, so in its second hold M_N
# stops a threshold below VDD.
test rails-6.14 {the selector without the PMOS of X's transmission gate lies far past 5} -body {
    set output [run_rails selector_broken $corners(tt) hb_booth_sel_1 [broken_netlist [deck::extracted rails hb_booth_sel_1] hb_booth_sel_1]]
    set short {}
    foreach {- levels} [sampled_levels $output {sel_shift sel_x}] {- node} [deck::samples $output sel_m_n] {
        if {$levels eq "00"} {
            lappend short [expr {$node > 0.4 && $node < 1.0}]
        }
    }
    list [expr {[rails_figure $output hb_booth_sel_1] > 15}] $short
} -result {1 {1 1 1 1 1 1 1 1}}

file delete -force $rails_scratch
cleanupTests
