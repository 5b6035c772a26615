namespace eval tcl_file {}

# The text of a file, read as UTF-8. A missing or unreadable file is an error
# whose message starts with the given prefix.
proc tcl_file::text {path prefix} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$prefix: cannot read $path"
    }
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Evaluates the text of a file in a safe interpreter, and deletes the
# interpreter if that fails. Evaluating through eval makes errorInfo carry
# the line of the file; a top-level script names no line, and a proc names a
# line of its body.
proc tcl_file::evaluate {parser text path prefix} {
    if {![catch {$parser eval [list eval $text]} message]} {
        return
    }
    set trace [$parser eval {set ::errorInfo}]
    interp delete $parser
    set number [lindex [regexp -all -inline {\("eval" body line (\d+)\)} $trace] end]
    if {$number ne ""} {
        error "$prefix: $path line $number: $message"
    }
    error "$prefix: $path: $message"
}
