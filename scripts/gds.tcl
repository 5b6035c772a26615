source scripts/template_reader.tcl
source scripts/cell_checks.tcl

if {[catch {
    cell_checks::prepare
    set out $env(OUT)
    gds write $out
    if {![file exists $out]} {
        error "Magic wrote no $out"
    }
} message]} {
    puts stderr "gds: $message"
    exit 1
}
quit -noprompt
