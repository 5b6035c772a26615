source [file join [file dirname [file normalize [info script]]] tcl_file.tcl]

namespace eval template {
    variable names {
        row_height site_name site_width site_symmetry cell_symmetry grid
        rail_layer rail_width rail_vss_y rail_vdd_y
        track_pitch track_first track_last pin_track_first pin_track_last
        vertical_offset vertical_pitch via1_landing_w via1_landing_h
        nmos_bottom nmos_top pmos_bottom pmos_top gate_contact_y gate_length devices
        nwell_bottom nwell_top psd_bottom psd_top tap_cell tap_pitch
    }
    variable words {site_name site_symmetry cell_symmetry rail_layer devices tap_cell}
    variable integers {track_first track_last pin_track_first pin_track_last}
    variable rules {Gat.a Gat.b Gat.c Cnt.a Cnt.e M1.a M1.b M1.e_width V1.a V1.c V1.c1 NW.c NW.d pSD.i pSD.j LU.b}
}

# Reads a template file and returns it as a dict, with the kit rules under
# the key "rule". Any error in the file or any broken limit raises an error
# whose message starts with "template:".
proc template::read {path} {
    variable names
    variable words
    variable integers
    variable rules

    set text [tcl_file::text $path template]

    # PARSE IN A SAFE INTERPRETER
    set parser [interp create -safe]
    tcl_file::evaluate $parser $text $path template
    set found [lsort [$parser eval {info vars}]]
    set values [dict create]
    foreach name $found {
        if {$name in {tcl_version tcl_patchLevel tcl_platform tcl_interactive errorInfo errorCode}} {
            continue
        }
        if {$name eq "rule"} {
            if {![$parser eval {array exists rule}]} {
                interp delete $parser
                error "template: $path: rule must be an array"
            }
            dict set values rule [$parser eval {array get rule}]
            continue
        }
        if {$name ni $names} {
            interp delete $parser
            error "template: $path: unknown name $name"
        }
        dict set values $name [$parser eval [list set $name]]
    }
    interp delete $parser

    # NAMES AND TYPES
    foreach name $names {
        if {![dict exists $values $name]} {
            error "template: $path: $name is missing"
        }
        set value [dict get $values $name]
        if {$name in $words} {
            if {$value eq ""} {
                error "template: $path: $name is empty"
            }
        } elseif {$name in $integers} {
            if {![string is integer -strict $value]} {
                error "template: $path: $name is not a whole number: $value"
            }
        } elseif {![decimal $value]} {
            error "template: $path: $name is not a number: $value"
        }
    }
    if {![dict exists $values rule]} {
        error "template: $path: rule is missing"
    }
    foreach name $rules {
        if {![dict exists $values rule $name]} {
            error "template: $path: rule($name) is missing"
        }
        if {![decimal [dict get $values rule $name]]} {
            error "template: $path: rule($name) is not a number"
        }
    }
    foreach name [dict keys [dict get $values rule]] {
        if {$name ni $rules} {
            error "template: $path: unknown rule $name"
        }
    }

    check $values
    return $values
}

# GEOMETRY LIMITS
proc template::check {t} {
    foreach name {grid track_pitch vertical_pitch gate_length tap_pitch} {
        if {![less 0 [dict get $t $name]]} {
            error "template: $name [dict get $t $name] is not positive"
        }
    }
    set grid [dict get $t grid]
    foreach name {row_height site_width rail_width rail_vss_y rail_vdd_y track_pitch
                  vertical_offset vertical_pitch via1_landing_w via1_landing_h
                  nmos_bottom nmos_top pmos_bottom pmos_top gate_contact_y gate_length
                  nwell_bottom nwell_top psd_bottom psd_top} {
        if {![on_grid [dict get $t $name] $grid]} {
            error "template: $name [dict get $t $name] is off the $grid um grid"
        }
    }

    set height [dict get $t row_height]
    set pitch [dict get $t track_pitch]
    set rail [dict get $t rail_width]
    variable rules
    foreach name $rules {
        set r($name) [dict get $t rule $name]
    }

    # rows and tracks
    set tracks [expr {[dict get $t track_last] + 1}]
    if {![same [expr {$tracks * $pitch}] $height]} {
        error "template: row_height $height is not [dict get $t track_last] + 1 tracks of $pitch"
    }
    if {[dict get $t track_first] < 1 || [dict get $t pin_track_first] < [dict get $t track_first]
        || [dict get $t pin_track_last] > [dict get $t track_last]
        || [dict get $t pin_track_first] > [dict get $t pin_track_last]} {
        error "template: pin tracks lie outside the tracks of the cell"
    }
    if {![same [dict get $t site_width] [dict get $t vertical_pitch]]} {
        error "template: site_width differs from vertical_pitch"
    }
    if {![same [dict get $t vertical_offset] [expr {[dict get $t site_width] / 2.0}]]} {
        error "template: vertical tracks are not on the site centres"
    }
    if {![same [dict get $t rail_vss_y] 0] || ![same [dict get $t rail_vdd_y] $height]} {
        error "template: rails are not on the cell edges"
    }

    # rails
    if {[less $rail $r(M1.a)]} {
        error "template: rail_width $rail is under M1.a $r(M1.a)"
    }
    if {[less $r(M1.e_width) $rail]} {
        error "template: rail_width $rail is a wide line, over M1.e_width $r(M1.e_width)"
    }

    # Via1 landing size
    set along [expr {$r(V1.a) + 2 * $r(V1.c1)}]
    set across [expr {$r(V1.a) + 2 * $r(V1.c)}]
    if {[less [dict get $t via1_landing_w] $along]} {
        error "template: via1_landing_w [dict get $t via1_landing_w] does not hold Via1 (V1.a) with V1.c1 on both ends"
    }
    if {[less [dict get $t via1_landing_h] $across]} {
        error "template: via1_landing_h [dict get $t via1_landing_h] does not hold Via1 (V1.a) with V1.c on both sides"
    }

    # gate length
    if {[less [dict get $t gate_length] $r(Gat.a)]} {
        error "template: gate_length [dict get $t gate_length] is under Gat.a $r(Gat.a)"
    }

    # Via1 landings on the pin tracks clear both rails
    set landing [dict get $t via1_landing_h]
    for {set k [dict get $t pin_track_first]} {$k <= [dict get $t pin_track_last]} {incr k} {
        set y [expr {$k * $pitch}]
        set below [expr {$y - $landing / 2.0 - $rail / 2.0}]
        set above [expr {$height - $rail / 2.0 - $y - $landing / 2.0}]
        set gap [expr {min($below, $above)}]
        if {[less $gap $r(M1.b)]} {
            error "template: a Via1 landing on track $k is [format %.3f $gap] um from a rail, under M1.b $r(M1.b)"
        }
    }

    # device bands
    set nb [dict get $t nmos_bottom]
    set nt [dict get $t nmos_top]
    set pb [dict get $t pmos_bottom]
    set pt [dict get $t pmos_top]
    if {!([less 0 $nb] && [less $nb $nt] && [less $nt $pb] && [less $pb $pt] && [less $pt $height])} {
        error "template: device bands are out of order"
    }
    if {[less [expr {2 * ($nb - $r(Gat.c))}] $r(Gat.b)]} {
        error "template: nmos_bottom $nb leaves the mirrored poly end caps under Gat.b $r(Gat.b)"
    }
    if {[less [expr {2 * ($height - $pt - $r(Gat.c))}] $r(Gat.b)]} {
        error "template: pmos_top $pt leaves the mirrored poly end caps under Gat.b $r(Gat.b)"
    }
    set well [dict get $t nwell_bottom]
    if {[less [expr {$well - $nt}] $r(NW.d)]} {
        error "template: nwell_bottom $well is under NW.d $r(NW.d) from the NMOS band"
    }
    if {[less [expr {$pb - $well}] $r(NW.c)]} {
        error "template: the PMOS band is under NW.c $r(NW.c) inside the NWell"
    }
    set well_top [dict get $t nwell_top]
    if {[less $well_top $height] || [less [expr {$well_top - $pt}] $r(NW.c)]} {
        error "template: nwell_top $well_top is under NW.c $r(NW.c) above the PMOS band or inside the row"
    }
    set implant [dict get $t psd_bottom]
    if {[less [expr {$implant - $nt}] $r(pSD.j)]} {
        error "template: psd_bottom $implant is under pSD.j $r(pSD.j) from the NMOS band"
    }
    if {[less [expr {$pb - $implant}] $r(pSD.i)]} {
        error "template: the PMOS band is under pSD.i $r(pSD.i) inside the pSD band"
    }
    set implant_top [dict get $t psd_top]
    if {[less $implant_top $height] || [less [expr {$implant_top - $pt}] $r(pSD.i)]} {
        error "template: psd_top $implant_top is under pSD.i $r(pSD.i) above the PMOS band or inside the row"
    }
    set contact [dict get $t gate_contact_y]
    if {![on_grid $contact $pitch]} {
        error "template: gate_contact_y $contact is not on a track"
    }
    set below [expr {$contact - $r(Cnt.a) / 2.0 - $nt}]
    set above [expr {$pb - $contact - $r(Cnt.a) / 2.0}]
    if {[less [expr {min($below, $above)}] $r(Cnt.e)]} {
        error "template: gate contacts on y = $contact are under Cnt.e $r(Cnt.e) from a band"
    }

    # taps
    if {[less $r(LU.b) [expr {[dict get $t tap_pitch] / 2.0}]]} {
        error "template: tap_pitch [dict get $t tap_pitch] leaves Activ over LU.b $r(LU.b) from a tie"
    }
    return
}

# string is double also takes NaN, Inf and hex, which break the grid arithmetic.
proc template::decimal {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Comparisons on the 5 nm grid, tolerant of binary fractions.
proc template::same {a b} {
    expr {abs($a - $b) < 1e-6}
}

proc template::less {a b} {
    expr {$a < $b - 1e-6}
}

proc template::on_grid {value grid} {
    set steps [expr {$value / $grid}]
    expr {abs($steps - round($steps)) < 1e-6}
}

# Track coordinates, for scripts that place pins.
proc template::track_y {t k} {
    expr {$k * [dict get $t track_pitch]}
}

proc template::track_x {t j} {
    expr {[dict get $t vertical_offset] + $j * [dict get $t vertical_pitch]}
}
