source [file join [file dirname [file normalize [info script]]] cell.tcl]

namespace eval char {
    # TABLE GRID
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}   ;# ns, 20% to 80%
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}         ;# pF

    # THRESHOLDS
    variable delay_level 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # TIME STEP
    # The largest step is the input ramp over ramp_steps. The output's edge
    # must then hold edge_steps steps, and the edge of every probe, taken as
    # the 20% to 80% time of a straight ramp at the probe's steepest slope,
    # probe_steps. A point that misses either runs again with the largest
    # step they allow over a margin, at most passes times in all.
    variable ramp_steps 10
    variable edge_steps 10
    variable probe_steps 4
    variable passes 5
    variable refine_margin 1.25           ;# a measured slew shrinks as the step does

    # SETTLING
    # Energy and charge runs end settle_slews output slews after the later of
    # the ramp end and the output's 50% point, and must then hold every
    # watched node within settle_share of VDD over the last tenth of the run.
    variable settle_slews 8
    variable settle_share 0.001
    variable settle_passes 3

    # A capacitance run ends 1 ns after the input ramp and doubles its length
    # until settled, at most capacitance_passes runs (16 ns): the feedback
    # XOR-XNOR takes about 6 ns to switch at ss -40 C.
    variable capacitance_passes 5

    variable start_time 10e-12            ;# s, input edge start
    variable stop_time 50e-9              ;# s, longest delay run
    variable capacitance_slew 0.0966      ;# ns

    variable results
    variable failures {}
    variable number_pattern {[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?}   ;# as ngspice prints it
}

# NETLIST AND MODELS
proc char::ports {netlist cell} {
    if {![file isfile $netlist]} {
        error "char: no extracted netlist $netlist"
    }
    set text [regsub -all {\n\+} [tcl_file::text $netlist char] " "]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [string trim $ports]
        }
    }
    error "char: $netlist has no subcircuit $cell"
}

proc char::header {corner title} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "char: PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file isfile $models]} {
        error "char: no model file $models"
    }
    join [list "* $title" \
        ".lib $models mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".option seed=1"] \n
}

# The circuit around the cell: supplies, a source on every input, a load on
# the measured output, and the cell with the netlist's port order.
proc char::circuit {job} {
    set description [dict get $job description]
    set vdd [dict get $job corner vdd]
    set lines [list ".include [dict get $job netlist]" \
        "vsupply vdd 0 $vdd" "vground vss 0 0"]
    foreach pin [dict get $description inputs] {
        lappend lines "vin_[string tolower $pin] [string tolower $pin] 0 dc 0 pulse(0 0 0 1p 1p 1 2)"
    }
    if {[dict exists $job output]} {
        lappend lines "cload [string tolower [dict get $job output]] 0 1f"
    }
    set nodes {}
    foreach port [dict get $job ports] {
        switch -- $port {
            VDD {lappend nodes vdd}
            VSS {lappend nodes vss}
            default {
                if {![dict exists $description pins $port]} {
                    error "char: port $port of [dict get $description name] is not in its description"
                }
                lappend nodes [string tolower $port]
            }
        }
    }
    foreach pin [dict keys [dict get $description pins]] {
        if {$pin ni [dict get $job ports]} {
            error "char: pin $pin of [dict get $description name] is not a port of its netlist"
        }
    }
    lappend lines "xcell $nodes [dict get $description name]"
    join $lines \n
}

proc char::deck {job body} {
    join [list [header [dict get $job corner] [dict get $job title]] [circuit $job] \
        .control "set noinit" $body .endc .end ""] \n
}

# Levels of the side inputs, and the pulse of the switching input.
proc char::side_lines {job side} {
    set vdd [dict get $job corner vdd]
    set lines {}
    dict for {pin level} $side {
        set pin [string tolower $pin]
        set volts [expr {$level ? $vdd : 0}]
        lappend lines "alter vin_$pin dc = $volts" "alter @vin_$pin\[pulse\] = \[ $volts $volts 0 1p 1p 1 2 \]"
    }
    return $lines
}

proc char::ramp {slew} {
    variable slew_low
    variable slew_high
    expr {$slew * 1e-9 / ($slew_high - $slew_low)}
}

proc char::pulse_line {job edge slew} {
    variable start_time
    set vdd [dict get $job corner vdd]
    set ramp [ramp $slew]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    set pin [string tolower [dict get $job input]]
    return [list "alter vin_$pin dc = $from" \
        "alter @vin_$pin\[pulse\] = \[ $from $to [Number $start_time] [Number $ramp] [Number $ramp] 1 2 \]"]
}

proc char::Number {value} {
    format %.6g $value
}

# Output thresholds in the order the edge passes them.
proc char::thresholds {vdd out} {
    variable slew_low
    variable slew_high
    if {$out eq "rise"} {
        return [list [expr {$slew_low * $vdd}] [expr {$slew_high * $vdd}]]
    }
    return [list [expr {$slew_high * $vdd}] [expr {$slew_low * $vdd}]]
}

# DELAY DECK
# Each point is a dict of index, slew (ns), load (pF) and step (s). The run
# stops once the output has passed its last threshold and the input its 50%
# point, and prints delay, slew, the number of time points, the step it used
# and the steepest slope (V/s) of every probe. The points run row by row,
# and the largest step that the edges allowed at the same load one row up
# forecasts this one's: the step is the smaller of the point's and that step
# over the refinement margin, which spares most reruns.
proc char::delay_body {job} {
    variable delay_level
    variable slew_low
    variable slew_high
    variable start_time
    variable stop_time
    variable loads
    variable refine_margin
    variable edge_steps
    variable probe_steps
    set vdd [dict get $job corner vdd]
    set edge [dict get $job edge]
    set out [dict get $job out]
    set input [string tolower [dict get $job input]]
    set output [string tolower [dict get $job output]]
    lassign [thresholds $vdd $out] first last
    set middle [expr {$delay_level * $vdd}]
    set compare [expr {$out eq "rise" ? ">" : "<"}]
    set probes [probe_nodes $job]
    set limit [expr {($slew_high - $slew_low) * $vdd / $probe_steps}]

    set lines [list "let hb_column = vector([llength $loads]) * 0" {*}[side_lines $job [dict get $job side]]]
    foreach point [dict get $job points] {
        set slew [dict get $point slew]
        set column [expr {[dict get $point index] % [llength $loads]}]
        set input_middle [expr {$start_time + 0.5 * [ramp $slew]}]
        lappend lines {*}[pulse_line $job $edge $slew] \
            "alter cload = [Number [expr {[dict get $point load] * 1e-12}]]" \
            "let hb_step = [Number [dict get $point step]]" \
            "if hb_column\[$column\] > 0" \
            "  if hb_column\[$column\] / $refine_margin < hb_step" \
            "    let hb_step = hb_column\[$column\] / $refine_margin" \
            "  end" \
            "end" \
            "stop when v($output) $compare [Number $last] when time > [Number $input_middle]" \
            "tran \$&hb_step [Number $stop_time] 0 \$&hb_step" \
            "meas tran hb_delay trig v($input) val=[Number $middle] $edge=1 targ v($output) val=[Number $middle] $out=1" \
            "meas tran hb_slew trig v($output) val=[Number $first] $out=1 targ v($output) val=[Number $last] $out=1" \
            "let hb_points = length(time)" \
            "let hb_allowed = hb_slew / $edge_steps"
        set fields {$&hb_delay $&hb_slew $&hb_points $&hb_step}
        set number 0
        foreach node $probes {
            lappend lines {*}[slope_lines hb_rate$number $node] \
                "if hb_rate$number * hb_allowed > [Number $limit]" \
                "  let hb_allowed = [Number $limit] / hb_rate$number" \
                "end"
            lappend fields "\$&hb_rate$number"
            incr number
        }
        lappend lines \
            "echo \"HB delay [dict get $point index] [join $fields]\"" \
            "set hb_forecast = \"\$&hb_allowed\"" \
            "delete all" \
            "destroy all" \
            "let hb_column\[$column\] = \$hb_forecast"
    }
    join $lines \n
}

# The steepest slope of a node over the run, from the differences between
# neighbouring time points, as a vector of one element.
proc char::slope_lines {name node} {
    list "let hb_span = length(time) - 1" \
        "let $name = vecmax(abs(v($node)\[1,hb_span\] - v($node)\[0,hb_span - 1\]) / (time\[1,hb_span\] - time\[0,hb_span - 1\]))"
}

proc char::probe_nodes {job} {
    lmap node [dict get $job description probes] {
        string cat xcell. [string tolower $node]
    }
}

# The 20% to 80% time of a straight ramp with the given slope.
proc char::slope_edge {vdd rate} {
    variable slew_low
    variable slew_high
    if {$rate <= 0} {
        return Inf
    }
    expr {($slew_high - $slew_low) * $vdd / $rate}
}

# ENERGY DECK
# Each point also carries end (s). The run goes to the end and prints the
# charge from VDD, from the switching input and into the load, and every
# watched node at 90% and at 100% of the run. The load's share is its charge
# integrated on the same time points as the supply's, not C*VDD*VDD: the two
# integrals then carry the same step error, which cancels, and a step of a
# tenth of the output slew stays within about 1% of a 1 ps run.
proc char::energy_body {job} {
    set edge [dict get $job edge]
    set input [string tolower [dict get $job input]]
    set watched [watched $job]

    set lines [list "save all @cload\[i\]" {*}[side_lines $job [dict get $job side]]]
    foreach point [dict get $job points] {
        set step [Number [dict get $point step]]
        set end [dict get $point end]
        set late [Number [expr {0.9 * $end}]]
        set end [Number $end]
        lappend lines {*}[pulse_line $job $edge [dict get $point slew]] \
            "alter cload = [Number [expr {[dict get $point load] * 1e-12}]]" \
            "tran $step $end 0 $step" \
            "meas tran hb_supply integ i(vsupply) from=0 to=$end" \
            "meas tran hb_input integ i(vin_$input) from=0 to=$end" \
            "meas tran hb_load integ @cload\[i\] from=0 to=$end"
        set fields {$&hb_supply $&hb_input $&hb_load}
        set number 0
        foreach node $watched {
            lappend lines \
                "meas tran hb_late$number find v($node) at=$late" \
                "let hb_end$number = v($node)\[length(time) - 1\]"
            lappend fields "\$&hb_late$number" "\$&hb_end$number"
            incr number
        }
        lappend lines \
            "echo \"HB energy [dict get $point index] [join $fields]\"" \
            "destroy all"
    }
    join $lines \n
}

# Every output, loaded or not, and every probe inside the cell: a two-output
# cell's other output still moves, and its energy is part of the run's.
proc char::watched {job} {
    set nodes {}
    foreach output [dict get $job description outputs] {
        lappend nodes [string tolower $output]
    }
    concat $nodes [probe_nodes $job]
}

# LEAKAGE DECK
# One operating point for every input state; prints the current of the supply
# and of every input source, and the level of every output.
proc char::leakage_body {job} {
    set description [dict get $job description]
    set lines {}
    set number 0
    foreach state [cell::states [dict get $description inputs]] {
        set lines [concat $lines [side_lines $job $state]]
        lappend lines op
        set fields {$&i(vsupply)}
        foreach input [dict get $description inputs] {
            lappend fields "\$&i(vin_[string tolower $input])"
        }
        foreach output [dict get $description outputs] {
            lappend fields "\$&v([string tolower $output])"
        }
        lappend lines "echo \"HB leakage $number [join $fields]\"" "destroy all"
        incr number
    }
    join $lines \n
}

# CAPACITANCE DECK
# The input swings once each way in every side state, and the run goes on
# until every watched node has settled.
proc char::capacitance_body {job} {
    variable capacitance_slew
    set input [string tolower [dict get $job input]]
    set watched [watched $job]
    set end [dict get $job end]
    set late [Number [expr {0.9 * $end}]]
    set end [Number $end]
    set step [Number [expr {[ramp $capacitance_slew] / 10.0}]]

    set lines {}
    set number 0
    foreach side [dict get $job sides] {
        set lines [concat $lines [side_lines $job $side]]
        foreach edge {rise fall} {
            lappend lines {*}[pulse_line $job $edge $capacitance_slew] \
                "tran $step $end 0 $step" \
                "meas tran hb_input integ i(vin_$input) from=0 to=$end"
            set fields {$&hb_input}
            set count 0
            foreach node $watched {
                lappend lines \
                    "meas tran hb_late$count find v($node) at=$late" \
                    "let hb_end$count = v($node)\[length(time) - 1\]"
                lappend fields "\$&hb_late$count" "\$&hb_end$count"
                incr count
            }
            lappend lines "echo \"HB capacitance $number [join $fields]\"" "destroy all"
            incr number
        }
    }
    join $lines \n
}

# NGSPICE OUTPUT
# Every line must be a result line of the expected kind with the expected
# number of fields, or one of ngspice's routine messages. Anything else, such
# as an error, a warning or a failed measurement, fails the run. A completed
# gmin stepping is routine: the leakage run checks every output against the
# function in each state.
proc char::read_output {text kind fields indices} {
    set routine {
        {^$}
        {^\d+ ?: condition met: stop }
        {^doAnalyses: pause requested$}
        {^tran simulation interrupted$}
        {^Note: No compatibility mode selected!$}
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
        {^Note: Simulation executed from \.control section $}
        {^Circuit: }
        {^Doing analysis at TEMP = [-0-9.]+ and TNOM = [-0-9.]+$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^No\. of Data Rows : \d+$}
        {^hb_\w+ += +[-+0-9.e]+( +(targ|trig|from|to|at)= +[-+0-9.e]+)*$}
    }
    variable number_pattern
    set found [dict create]
    set lines [lmap line [split $text \n] {string trimright $line \r}]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[Paused $lines $line_number]} {
            continue
        }
        if {[string match "HB *" $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 1] ne $kind || [llength $words] != $fields + 3} {
                error "char: unreadable result line $line_number: $line"
            }
            set index [lindex $words 2]
            set values [lrange $words 3 end]
            foreach value $values {
                if {![regexp "^$number_pattern\$" $value]} {
                    error "char: unreadable result line $line_number: $line"
                }
            }
            if {$index ni $indices || [dict exists $found $index]} {
                error "char: unexpected result line $line_number: $line"
            }
            dict set found $index $values
            continue
        }
        set known 0
        foreach pattern $routine {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "char: ngspice line $line_number: $line"
        }
    }
    foreach index $indices {
        if {![dict exists $found $index]} {
            error "char: no result for point $index"
        }
    }
    return $found
}

# When a stop condition pauses a transient during a step retry, ngspice
# reports the retry's "Too many iterations" in place of "pause requested"; the
# results match a run without the stop. Only that exact sequence is routine.
proc char::Paused {lines line_number} {
    set index [expr {$line_number - 1}]
    if {[lindex $lines $index] ne "doAnalyses: Too many iterations without convergence"} {
        return 0
    }
    set before [expr {$index - 1}]
    while {$before >= 0 && [lindex $lines $before] eq ""} {
        incr before -1
    }
    set after [expr {$index + 1}]
    while {$after < [llength $lines] && [lindex $lines $after] eq ""} {
        incr after
    }
    expr {$before >= 0 && [regexp {^\d+ ?: condition met: stop } [lindex $lines $before]]
        && [lindex $lines $after] eq "tran simulation interrupted"}
}

# WORKER POOL
# Runs jobs on up to the given number of ngspice processes, each in a folder
# of its own worker. A job's done command gets the job and its results and
# returns more jobs. The first failure stops new launches; running jobs end.
proc char::run_pool {jobs workers work} {
    variable queue $jobs
    variable running 0
    variable free {}
    variable failures {}
    variable statistics {}
    for {set slot 0} {$slot < $workers} {incr slot} {
        set folder [file join $work w$slot]
        file mkdir $folder
        write_file [file join $folder .spiceinit] [spiceinit]
        lappend free $folder
    }
    Launch
    while {$running > 0} {
        vwait [namespace current]::running
        Launch
    }
    if {[llength $failures]} {
        error "char: [llength $failures] ngspice jobs failed:\n[join $failures \n]"
    }
    return $statistics
}

proc char::spiceinit {} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue"]
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi $osdi/$model.osdi"
    }
    join [concat $lines {{}}] \n
}

# ngspice's messages, which go to a file of their own: on one pipe with the
# results they would break into each other's lines.
proc char::Errors {folder} {
    set channel [open [file join $folder job.err]]
    set text [read $channel]
    close $channel
    return $text
}

proc char::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc char::Launch {} {
    variable queue
    variable running
    variable free
    variable failures
    while {[llength $queue] && [llength $free] && ![llength $failures]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set folder [lindex $free 0]
        set free [lrange $free 1 end]
        set deck [file join $folder job.sp]
        write_file $deck [dict get $job text]
        set command [list sh -c {cd "$1" && exec env OMP_NUM_THREADS=1 ngspice -b job.sp 2>job.err} sh $folder]
        set channel [open |$command r]
        fconfigure $channel -blocking 0
        incr running
        fileevent $channel readable [list [namespace current]::Collect $channel $job $folder [clock milliseconds] ""]
    }
}

proc char::Collect {channel job folder started output} {
    variable running
    variable free
    variable queue
    variable failures
    variable statistics
    append output [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list [namespace current]::Collect $channel $job $folder $started $output]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    lappend free $folder
    set failed ""
    if {$status} {
        set failed "ngspice stopped: $message"
    } elseif {[catch {read_output "$output\n[Errors $folder]" [dict get $job kind] [dict get $job fields] [dict get $job indices]} found]} {
        set failed $found
    } else {
        lappend statistics [dict create cell [dict get $job description name] \
            corner [dict get $job corner name] kind [dict get $job kind] \
            runs [llength [dict get $job indices]] seconds $seconds \
            points [Points $job $found]]
        if {[catch {{*}[dict get $job done] $job $found} more]} {
            set failed $more
        } else {
            lappend queue {*}$more
        }
    }
    if {$failed ne ""} {
        set copy [file join $folder failed_[llength $failures].sp]
        write_file $copy [dict get $job text]
        lappend failures "[dict get $job title]: $failed (deck kept as $copy)"
    }
    incr running -1
}

proc char::Points {job found} {
    if {[dict get $job kind] ne "delay"} {
        return 0
    }
    set total 0
    dict for {index values} $found {
        incr total [expr {int([lindex $values 2])}]
    }
    return $total
}

# PICKING STATES
# Given candidate -> index -> {delay slew}, returns index -> candidate, the
# slowest candidate at each point. A tie goes to the candidate that sorts
# first: ngspice prints six digits, so two cases can tie exactly, and the
# order in which their runs finish must not decide.
proc char::slowest {candidates} {
    set chosen [dict create]
    foreach candidate [lsort -dictionary [dict keys $candidates]] {
        set points [dict get $candidates $candidate]
        dict for {index values} $points {
            set delay [lindex $values 0]
            if {![dict exists $chosen $index] || $delay > [dict get $best $index]} {
                dict set chosen $index $candidate
                dict set best $index $delay
            }
        }
    }
    return $chosen
}

# A delay or slew agrees with a reference within 1% or 0.5 ps, whichever is
# larger.
proc char::agrees {reference value} {
    set limit [expr {max(0.01 * abs($reference), 0.5e-12)}]
    expr {abs($value - $reference) <= $limit}
}

# JOBS
proc char::job {base kind title fields indices done body} {
    set job [dict merge $base [dict create kind $kind title $title fields $fields \
        indices $indices done $done]]
    dict set job text [deck $job [$body $job]]
    return $job
}

proc char::grid_points {} {
    variable slews
    variable loads
    variable ramp_steps
    set points {}
    set index 0
    foreach slew $slews {
        foreach load $loads {
            lappend points [dict create index $index slew $slew load $load \
                step [expr {[ramp $slew] / $ramp_steps}] pass 1]
            incr index
        }
    }
    return $points
}

proc char::key {job} {
    return "[dict get $job description name]/[dict get $job corner name]"
}

# Initial jobs for one cell at one corner.
proc char::plan {description corner netlist} {
    variable results
    set name [dict get $description name]
    if {[dict get $description precharge] ne ""} {
        error "char: $name is a domino cell, and precharge and evaluate sequencing is not built yet"
    }
    set base [dict create description $description corner $corner netlist $netlist \
        ports [ports $netlist $name]]
    set cell_key "$name/[dict get $corner name]"
    set results($cell_key) [dict create groups {} capacitance {} leakage {}]
    set where "$name at [dict get $corner name]"

    set jobs {}
    set states [cell::states [dict get $description inputs]]
    set indices {}
    for {set index 0} {$index < [llength $states]} {incr index} {
        lappend indices $index
    }
    lappend jobs [job $base leakage "leakage of $where" \
        [expr {1 + [llength [dict get $description inputs]] + [llength [dict get $description outputs]]}] $indices \
        [namespace current]::LeakageDone leakage_body]

    foreach input [dict get $description inputs] {
        lappend jobs [capacitance_job $base $input 1]
    }

    foreach arc [cell::arcs $description] {
        foreach out {rise fall} {
            set group "[dict get $arc related]>[dict get $arc pin]/$out"
            set candidates {}
            foreach case [dict get $arc cases] {
                if {[dict get $case out] eq $out} {
                    lappend candidates $case
                }
            }
            if {[llength $candidates] == 0} {
                continue
            }
            dict set results($cell_key) groups $group [dict create arc $arc out $out \
                candidates $candidates pending {} fine {} chosen {} energy {}]
            set number 0
            foreach candidate $candidates {
                set points [grid_points]
                dict set results($cell_key) groups $group pending $number [lmap point $points {dict get $point index}]
                lappend jobs [delay_job $base $group $number $points]
                incr number
            }
        }
    }
    return $jobs
}

proc char::delay_job {base group number points} {
    variable results
    set cell_key "[dict get $base description name]/[dict get $base corner name]"
    set entry [dict get $results($cell_key) groups $group]
    set candidate [lindex [dict get $entry candidates] $number]
    set arc [dict get $entry arc]
    set job [dict merge $base [dict create group $group candidate $number \
        input [dict get $arc related] output [dict get $arc pin] \
        edge [dict get $candidate edge] out [dict get $candidate out] \
        side [dict get $candidate side] points $points]]
    set title "delay [dict get $base description name] [dict get $job input] [dict get $job edge] to [dict get $job output] [dict get $job out] side {[dict get $job side]} at [dict get $base corner name]"
    job $job delay $title [expr {4 + [llength [probe_nodes $job]]}] \
        [lmap point $points {dict get $point index}] [namespace current]::DelayDone delay_body
}

proc char::capacitance_job {base input pass} {
    variable start_time
    variable capacitance_slew
    set description [dict get $base description]
    set others [lsearch -all -inline -exact -not [dict get $description inputs] $input]
    set sides [cell::states $others]
    set end [expr {$start_time + [ramp $capacitance_slew] + (1 << ($pass - 1)) * 1e-9}]
    set job [dict merge $base [dict create input $input sides $sides end $end pass $pass]]
    set watched [llength [watched $job]]
    set indices {}
    for {set index 0} {$index < 2 * [llength $sides]} {incr index} {
        lappend indices $index
    }
    job $job capacitance "capacitance of [dict get $description name] $input at [dict get $base corner name]" \
        [expr {1 + 2 * $watched}] $indices [namespace current]::CapacitanceDone capacitance_body
}

# RESULTS
proc char::LeakageDone {job found} {
    variable results
    set description [dict get $job description]
    set inputs [dict get $description inputs]
    set vdd [dict get $job corner vdd]
    set states [cell::states $inputs]
    set leakage {}
    dict for {index values} $found {
        set state [lindex $states $index]
        set currents [lrange $values 0 [llength $inputs]]
        set levels [lrange $values [llength $currents] end]
        foreach output [dict get $description outputs] level $levels {
            set expected [cell::evaluate [cell::parse [dict get $description pins $output function]] $state]
            if {abs($level - $expected * $vdd) > 0.1 * $vdd} {
                error "char: [key $job] state {$state}: $output is at $level V, not [expr {$expected ? {VDD} : {VSS}}]"
            }
        }
        lappend leakage [dict create when [cell::when $state] \
            value [state_power $vdd $state $currents]]
    }
    dict set results([key $job]) leakage $leakage
    return {}
}

# Static power in pW of one state: the supply's and every input source's,
# because an input held high feeds gate leakage into the cell. The currents
# are the supply's first, then the inputs' in the order of the state.
proc char::state_power {vdd state currents} {
    set power [expr {-$vdd * [lindex $currents 0]}]
    foreach level [dict values $state] current [lrange $currents 1 end] {
        set power [expr {$power - $level * $vdd * $current}]
    }
    expr {$power * 1e12}
}

proc char::CapacitanceDone {job found} {
    variable results
    variable settle_share
    variable capacitance_passes
    set vdd [dict get $job corner vdd]
    set input [dict get $job input]
    set rise {}
    set fall {}
    dict for {index values} $found {
        foreach {late end} [lrange $values 1 end] {
            if {abs($end - $late) > $settle_share * $vdd} {
                if {[dict get $job pass] >= $capacitance_passes} {
                    error "char: [key $job] capacitance of $input: not settled after [dict get $job pass] runs"
                }
                return [list [capacitance_job $job $input [expr {[dict get $job pass] + 1}]]]
            }
        }
        set charge [lindex $values 0]
        if {$index % 2 == 0} {
            lappend rise [expr {-$charge / $vdd * 1e12}]
        } else {
            lappend fall [expr {$charge / $vdd * 1e12}]
        }
    }
    foreach value [concat $rise $fall] {
        if {$value <= 0} {
            error "char: [key $job] capacitance of $input is not positive: $value pF"
        }
    }
    dict set results([key $job]) capacitance $input [dict create rise $rise fall $fall]
    return {}
}

proc char::DelayDone {job found} {
    variable results
    variable passes
    variable refine_margin
    set cell_key [key $job]
    set group [dict get $job group]
    set number [dict get $job candidate]

    set again {}
    foreach point [dict get $job points] {
        set index [dict get $point index]
        set rates [lassign [dict get $found $index] delay slew points step]
        dict set point step $step
        if {$slew <= 0} {
            error "char: $cell_key [dict get $job title] point $index: slew $slew"
        }
        lassign [allowed_step $job $slew $rates $step] allowed short
        if {$short ne ""} {
            if {[dict get $point pass] >= $passes} {
                error "char: $cell_key [dict get $job title] point $index: $short after $passes runs"
            }
            dict set point step [expr {$allowed / $refine_margin}]
            dict incr point pass
            lappend again $point
            continue
        }
        dict set results($cell_key) groups $group fine $number $index [list $delay $slew [dict get $point step] $allowed]
        set pending [dict get $results($cell_key) groups $group pending $number]
        dict set results($cell_key) groups $group pending $number [lsearch -all -inline -exact -not $pending $index]
    }
    if {[llength $again]} {
        return [list [delay_job $job $group $number $again]]
    }
    Advance $job
}

# The largest step that the edges of a delay run allow, and the edge that
# the step a run used was too coarse for, or nothing: the output's slew must
# hold edge_steps steps, and each probe's edge at its steepest slope
# probe_steps. The slopes are in the order of probe_nodes.
proc char::allowed_step {job slew rates step} {
    variable number_pattern
    variable edge_steps
    variable probe_steps
    set allowed [expr {$slew / $edge_steps}]
    set short {}
    if {$slew < $edge_steps * $step} {
        set short "output edge of $slew s still under $edge_steps steps"
    }
    foreach node [probe_nodes $job] rate $rates {
        if {![regexp "^$number_pattern\$" $rate] || $rate < 0} {
            error "char: [key $job] [dict get $job title]: slope of $node is not a number: $rate"
        }
        set time [slope_edge [dict get $job corner vdd] $rate]
        if {$time < $probe_steps * $step && ($short eq "" || $time / $probe_steps < $allowed)} {
            set short "$node edge of [Number $time] s still under $probe_steps steps"
        }
        set allowed [expr {min($allowed, $time / $probe_steps)}]
    }
    list $allowed $short
}

# Once every case of an output edge has all its points, the slowest case at
# each point is picked and its energy runs start.
proc char::Advance {job} {
    variable results
    set cell_key [key $job]
    set group [dict get $job group]
    set entry [dict get $results($cell_key) groups $group]
    dict for {number pending} [dict get $entry pending] {
        if {[llength $pending]} {
            return {}
        }
    }

    set chosen [slowest [dict get $entry fine]]
    dict set results($cell_key) groups $group chosen $chosen
    set by_candidate [dict create]
    dict for {index number} $chosen {
        dict lappend by_candidate $number $index
    }
    set jobs {}
    dict for {number indices} $by_candidate {
        lappend jobs [energy_job $job $group $number $indices 1]
    }
    return $jobs
}

proc char::energy_job {base group number indices pass} {
    variable results
    variable start_time
    variable settle_slews
    set cell_key [key $base]
    set entry [dict get $results($cell_key) groups $group]
    set points {}
    foreach point [grid_points] {
        set index [dict get $point index]
        if {$index ni $indices} {
            continue
        }
        lassign [dict get $entry fine $number $index] delay slew step allowed
        set ramp [ramp [dict get $point slew]]
        set middle [expr {$start_time + 0.5 * $ramp + $delay}]
        set end [expr {max($start_time + $ramp, $middle) + $pass * $settle_slews * $slew}]
        dict set point step $allowed
        dict set point end $end
        dict set point pass $pass
        lappend points $point
    }
    set candidate [lindex [dict get $entry candidates] $number]
    set arc [dict get $entry arc]
    set job [dict merge $base [dict create group $group candidate $number \
        input [dict get $arc related] output [dict get $arc pin] \
        edge [dict get $candidate edge] out [dict get $candidate out] \
        side [dict get $candidate side] points $points pass $pass]]
    set watched [llength [watched $job]]
    set title "energy [dict get $base description name] [dict get $job input] [dict get $job edge] to [dict get $job output] [dict get $job out] side {[dict get $job side]} at [dict get $base corner name]"
    job $job energy $title [expr {3 + 2 * $watched}] $indices [namespace current]::EnergyDone energy_body
}

proc char::EnergyDone {job found} {
    variable results
    variable start_time
    variable settle_share
    variable settle_passes
    set cell_key [key $job]
    set group [dict get $job group]
    set vdd [dict get $job corner vdd]

    set again {}
    foreach point [dict get $job points] {
        set index [dict get $point index]
        set values [dict get $found $index]
        lassign $values supply input charge
        set settled 1
        foreach {late end} [lrange $values 3 end] {
            if {abs($end - $late) > $settle_share * $vdd} {
                set settled 0
            }
        }
        if {!$settled} {
            if {[dict get $point pass] >= $settle_passes} {
                error "char: $cell_key [dict get $job title] point $index: not settled after $settle_passes runs"
            }
            lappend again $index
            continue
        }
        dict set results($cell_key) groups $group energy $index [dict create \
            supply $supply load $charge end [dict get $point end] \
            middle [expr {$start_time + 0.5 * [ramp [dict get $point slew]]}]]
    }
    if {[llength $again]} {
        return [list [energy_job $job $group [dict get $job candidate] $again [expr {[dict get $job pass] + 1}]]]
    }
    return {}
}

# Internal energy in pJ: the energy drawn from VDD, less the leakage of the
# state before the input's 50% point and of the state after it, and less the
# energy that charged the load where the output rises. Charges in C, times in
# s, leakage in pW.
proc char::internal_energy {vdd out supply load before after middle end} {
    set drawn [expr {-$vdd * $supply}]
    set leakage [expr {($before * $middle + $after * ($end - $middle)) * 1e-12}]
    set charged [expr {$out eq "rise" ? $vdd * $load : 0.0}]
    expr {($drawn - $leakage - $charged) * 1e12}
}

# LIBERTY DATA
proc char::table {values} {
    variable slews
    variable loads
    set rows {}
    set index 0
    foreach slew $slews {
        set row {}
        foreach load $loads {
            if {![dict exists $values $index]} {
                error "char: no value at slew $slew ns and load $load pF"
            }
            lappend row [dict get $values $index]
            incr index
        }
        lappend rows $row
    }
    return $rows
}

proc char::area {lef} {
    if {![file isfile $lef]} {
        error "char: no LEF $lef"
    }
    set text [tcl_file::text $lef char]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "char: $lef has no SIZE"
    }
    expr {round($width * $height * 1e4) / 1e4}
}

proc char::state_leakage {description leakage levels} {
    set code 0
    foreach input [dict get $description inputs] {
        set code [expr {2 * $code + [dict get $levels $input]}]
    }
    dict get [lindex $leakage $code] value
}

# The data of one cell at one corner, in the form that liberty::text takes.
proc char::cell_data {description corner lef} {
    variable results
    variable loads
    set name [dict get $description name]
    set cell_key "$name/[dict get $corner name]"
    set result $results($cell_key)

    set leakage [dict get $result leakage]
    if {[llength $leakage] == 0} {
        error "char: $cell_key has no leakage"
    }
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [dict get $state value]}]
    }
    set data [dict create area [area $lef] role [dict get $description role] \
        cell_leakage [expr {$total / [llength $leakage]}] \
        leakage [expr {[llength [dict get $description inputs]] ? $leakage : {}}] pins {}]

    foreach input [dict get $description inputs] {
        if {![dict exists $result capacitance $input]} {
            error "char: $cell_key has no capacitance for $input"
        }
        set rise [dict get $result capacitance $input rise]
        set fall [dict get $result capacitance $input fall]
        set rise_max [tcl::mathfunc::max {*}$rise]
        set fall_max [tcl::mathfunc::max {*}$fall]
        dict set data pins $input [dict create direction input \
            capacitance [expr {max($rise_max, $fall_max)}] \
            rise_capacitance $rise_max fall_capacitance $fall_max \
            rise_capacitance_range [list [tcl::mathfunc::min {*}$rise] $rise_max] \
            fall_capacitance_range [list [tcl::mathfunc::min {*}$fall] $fall_max]]
    }

    foreach output [dict get $description outputs] {
        set pin [dict create direction output function [dict get $description pins $output function] \
            min_capacitance [lindex $loads 0] max_capacitance [lindex $loads end]]
        set timing {}
        set power {}
        foreach arc [cell::arcs $description] {
            if {[dict get $arc pin] ne $output} {
                continue
            }
            set related [dict get $arc related]
            set group_timing [dict create related_pin $related timing_sense [dict get $arc sense]]
            set group_power [dict create related_pin $related]
            foreach out {rise fall} {
                set group "$related>$output/$out"
                if {![dict exists $result groups $group]} {
                    continue
                }
                set entry [dict get $result groups $group]
                set delays [dict create]
                set slews [dict create]
                dict for {index number} [dict get $entry chosen] {
                    lassign [dict get $entry fine $number $index] delay slew
                    dict set delays $index [expr {$delay * 1e9}]
                    dict set slews $index [expr {$slew * 1e9}]
                }
                dict set group_timing cell_$out [table $delays]
                dict set group_timing ${out}_transition [table $slews]
                set energies [dict create]
                dict for {index run} [dict get $entry energy] {
                    set candidate [lindex [dict get $entry candidates] [dict get $entry chosen $index]]
                    set before [dict merge [dict get $candidate side] \
                        [list $related [expr {[dict get $candidate edge] eq "fall"}]]]
                    set after [dict merge [dict get $candidate side] \
                        [list $related [expr {[dict get $candidate edge] eq "rise"}]]]
                    dict set energies $index [internal_energy [dict get $corner vdd] $out \
                        [dict get $run supply] [dict get $run load] \
                        [state_leakage $description $leakage $before] \
                        [state_leakage $description $leakage $after] \
                        [dict get $run middle] [dict get $run end]]
                }
                dict set group_power ${out}_power [table $energies]
            }
            lappend timing $group_timing
            lappend power $group_power
        }
        dict set pin timing $timing
        dict set pin power $power
        dict set data pins $output $pin
    }
    return $data
}

# COST
# Runs, ngspice processes and their seconds for each cell, corner and kind.
proc char::cost {statistics} {
    set table [dict create]
    foreach entry $statistics {
        set key [list [dict get $entry cell] [dict get $entry corner] [dict get $entry kind]]
        if {![dict exists $table $key]} {
            dict set table $key [dict create processes 0 runs 0 seconds 0.0 points 0]
        }
        dict with table $key {
            incr processes
            incr runs [dict get $entry runs]
            incr points [dict get $entry points]
            set seconds [expr {$seconds + [dict get $entry seconds]}]
        }
    }
    return $table
}

# ONE DECK
# Runs one job in the given folder and returns its results, for tests and
# studies that compare the characteriser with another run.
proc char::run_one {job folder} {
    file mkdir $folder
    write_file [file join $folder .spiceinit] [spiceinit]
    write_file [file join $folder job.sp] [dict get $job text]
    set command [list sh -c {cd "$1" && exec env OMP_NUM_THREADS=1 ngspice -b job.sp 2>job.err} sh $folder]
    if {[catch {exec {*}$command} output]} {
        error "char: ngspice stopped: $output"
    }
    read_output "$output\n[Errors $folder]" [dict get $job kind] [dict get $job fields] [dict get $job indices]
}

# A delay job for one case of an arc at the given points, each a dict of
# index, slew, load and step, with no refinement.
proc char::fixed_delay_job {description corner netlist case related output points} {
    set base [dict create description $description corner $corner netlist $netlist \
        ports [ports $netlist [dict get $description name]] \
        input $related output $output edge [dict get $case edge] out [dict get $case out] \
        side [dict get $case side] points $points]
    job $base delay "fixed-step delay [dict get $description name] $related to $output" \
        [expr {4 + [llength [probe_nodes $base]]}] [lmap point $points {dict get $point index}] {} delay_body
}
