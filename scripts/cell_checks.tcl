namespace eval cell_checks {}

# Reads the template, loads the cell named in the environment and checks
# its frame; gives the template.
proc cell_checks::prepare {} {
    global env
    set t [template::read tech/template.tcl]
    load_cell $env(CELL)
    frame $t $env(CELL)
    return $t
}

proc cell_checks::load_cell {cell} {
    set path [file join cells $cell $cell.mag]
    if {![file isfile $path]} {
        error "no layout $path"
    }
    # GDS and LEF runs read the same .mag in parallel and never save it.
    locking disable
    addpath [file join cells $cell]
    load $cell -silent
    if {[cellname list self] ne $cell} {
        error "Magic did not load $cell"
    }
    select top cell
}

# Magic gives coordinate properties in the display units, um here.
proc cell_checks::property_um {name} {
    set value [property $name]
    foreach number $value {
        if {![string is double -strict $number]} {
            error "property $name is not a list of coordinates: $value"
        }
    }
    return $value
}

# The cell's frame and pSD band against the template.
proc cell_checks::frame {t cell} {
    frame_check $t $cell [property_um FIXED_BBOX] [property_um MASKHINTS_PSD]
}

proc cell_checks::frame_check {t cell box band} {
    if {[llength $box] != 4} {
        error "$cell has no FIXED_BBOX"
    }
    lassign $box x1 y1 x2 y2
    set height [dict get $t row_height]
    set site [dict get $t site_width]
    if {![template::same $x1 0] || ![template::same $y1 0] || ![template::same $y2 $height]} {
        error "$cell frame $box is not a row cell of height $height"
    }
    if {![template::on_grid $x2 $site] || [template::less $x2 $site]} {
        error "$cell width $x2 is not a whole number of sites"
    }

    if {[llength $band] == 0 || [llength $band] % 4 != 0} {
        error "$cell has no MASKHINTS_PSD band"
    }
    set bottom [dict get $t psd_bottom]
    set top [dict get $t psd_top]
    foreach {bx1 by1 bx2 by2} $band {
        if {![template::less $bx1 $bx2] || ![template::less $by1 $by2]} {
            error "$cell MASKHINTS_PSD rectangle $bx1 $by1 $bx2 $by2 is empty"
        }
        if {[template::less $bx1 0] || [template::less $x2 $bx2]
            || [template::less $by1 $bottom] || [template::less $top $by2]} {
            error "$cell MASKHINTS_PSD rectangle $bx1 $by1 $bx2 $by2 lies outside the band"
        }
    }
    if {$cell ne [dict get $t tap_cell]} {
        if {[llength $band] != 4 || ![template::same [lindex $band 0] 0]
            || ![template::same [lindex $band 2] $x2] || ![template::same [lindex $band 1] $bottom]
            || ![template::same [lindex $band 3] $top]} {
            error "$cell MASKHINTS_PSD $band is not the full band 0 $bottom $x2 $top"
        }
    }
    return
}
