source scripts/template_reader.tcl
source scripts/cell_checks.tcl

if {[catch {
    set t [template::read tech/template.tcl]
    set cell $env(CELL)
    set out $env(OUT)
    cell_checks::load_cell $cell
    cell_checks::frame $t $cell
    gds write $out
    if {![file exists $out]} {
        error "gds: Magic wrote no $out"
    }
} message]} {
    puts stderr "gds: $message"
    exit 1
}
quit -noprompt
