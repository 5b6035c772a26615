source [file join [file dirname [file normalize [info script]]] common.tcl]

set stage [file join $root scripts stage.sh]
set tools [file join $root scripts tools.sh]

proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code $output
}

# STAGE TIMER
test ci_scripts-1.1 {a 0.3 s sleep is timed at 0.3 s} -body {
    lassign [run $stage "probe stage" sleep 0.3] code output
    regexp {stage probe stage +([0-9.]+) s$} $output -> seconds
    list $code [expr {$seconds >= 0.3 && $seconds < 0.6}]
} -result {0 1}

test ci_scripts-1.2 {a failing stage keeps its exit status and says so} -body {
    lassign [run $stage "probe stage" sh -c "exit 3"] code output
    list $code [regexp -line {^stage probe stage .*\(failed\)$} $output]
} -result {3 1}

test ci_scripts-1.3 {a stage whose command is missing fails} -body {
    lassign [run $stage "probe stage" nocommand_for_this_test] code output
    list [expr {$code != 0}] [regexp -line {^stage probe stage .*\(failed\)$} $output]
} -result {1 1}

# TOOL CHECK
set tool_paths 0
# A folder of links stands in for PATH, with one tool left out at a time.
proc tool_path {left_out} {
    set bin [makeDirectory bin_[incr ::tool_paths]_$left_out]
    foreach tool {bash env sh tclsh make awk patch id cat nproc magic netgen ngspice klayout openroad sta yosys iverilog signoff} {
        if {$tool eq $left_out} {
            continue
        }
        set found [auto_execok $tool]
        if {$found ne ""} {
            file link -symbolic [file join $bin $tool] [lindex $found 0]
        }
    }
    return $bin
}

test ci_scripts-2.1 {every tool present passes} -body {
    lassign [run env PATH=[tool_path none] PDK_ROOT=$::env(PDK_ROOT) bash $tools] code output
    list $code [string match "*tools: all found*" $output]
} -result {0 1}

test ci_scripts-2.2 {a missing signoff fails and names it} -body {
    lassign [run env PATH=[tool_path signoff] PDK_ROOT=$::env(PDK_ROOT) bash $tools] code output
    list $code [string match "*signoff is not on PATH*" $output]
} -result {1 1}

test ci_scripts-2.3 {a missing magic fails and names it} -body {
    lassign [run env PATH=[tool_path magic] PDK_ROOT=$::env(PDK_ROOT) bash $tools] code output
    list $code [string match "*magic is not on PATH*" $output]
} -result {1 1}

test ci_scripts-2.6 {a missing iverilog fails and names it} -body {
    lassign [run env PATH=[tool_path iverilog] PDK_ROOT=$::env(PDK_ROOT) bash $tools] code output
    list $code [string match "*iverilog is not on PATH*" $output]
} -result {1 1}

test ci_scripts-2.4 {a kit folder without ihp-sg13g2 fails} -body {
    set kit [makeDirectory nokit]
    lassign [run env PATH=[tool_path none] PDK_ROOT=$kit bash $tools] code output
    list $code [string match "*no ihp-sg13g2 kit under PDK_ROOT=*nokit*" $output]
} -result {1 1}

test ci_scripts-2.5 {an unset PDK_ROOT fails with a message, not a shell error} -body {
    lassign [run env -u PDK_ROOT PATH=[tool_path none] bash $tools] code output
    list $code [string match "*no ihp-sg13g2 kit under PDK_ROOT=(unset)*" $output]
} -result {1 1}

cleanupTests
