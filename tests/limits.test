source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts char limits.tcl]

set real_limits [file join $root signoff huddle_booth.limits.toml]

# Writes a copy of the real limits file with the one line equal to LINE
# replaced by TEXT, which may be empty or span lines, and returns its path.
proc limits_line {line text} {
    global real_limits
    set lines [split [read_bytes $real_limits] \n]
    set found [lsearch -all -exact $lines $line]
    if {[llength $found] != 1} {
        error "no single line reads $line in $real_limits"
    }
    set lines [lreplace $lines $found $found $text]
    return [makeFile [join $lines \n] variant.toml]
}

proc line_of {line} {
    global real_limits
    expr {[lsearch -exact [split [read_bytes $real_limits] \n] $line] + 1}
}

# Line of the header of the Nth corner, counted from 1.
proc corner_line {count} {
    global real_limits
    set found [lsearch -all -exact [split [read_bytes $real_limits] \n] {[[corner]]}]
    expr {[lindex $found $count-1] + 1}
}

proc corner_of {path name} {
    foreach corner [limits::corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in $path"
}

proc reads {path} {
    limits::corners $path
    return ok
}

set tt_lib {lib = ["lib/huddle_booth_typ_1p20V_25C.lib"]}
set cold_lib {lib = ["lib/huddle_booth_slow_1p08V_m40C.lib"]}
set kit_line {kit = "ihp-sg13g2"}

# REAL LIMITS FILE
test limits-1.1 {the real file gives tt, ss and ss_cold in file order} -body {
    lmap corner [limits::corners $real_limits] {dict get $corner name}
} -result {tt ss ss_cold}

test limits-1.2 {tt is typical at 1.2 V and 25 C} -body {
    corner_of $real_limits tt
} -result {name tt process tt vdd 1.2 temp 25 lib lib/huddle_booth_typ_1p20V_25C.lib}

test limits-1.3 {ss is slow at 1.08 V and 125 C} -body {
    corner_of $real_limits ss
} -result {name ss process ss vdd 1.08 temp 125 lib lib/huddle_booth_slow_1p08V_125C.lib}

test limits-1.4 {ss_cold is slow at 1.08 V and -40 C} -body {
    corner_of $real_limits ss_cold
} -result {name ss_cold process ss vdd 1.08 temp -40 lib lib/huddle_booth_slow_1p08V_m40C.lib}

test limits-1.5 {every corner has exactly the five keys} -body {
    lsort -unique [lmap corner [limits::corners $real_limits] {dict keys $corner}]
} -result {{name process vdd temp lib}}

test limits-1.6 {a negative temperature is read as a number} -body {
    set temp [dict get [corner_of $real_limits ss_cold] temp]
    list [string is integer -strict $temp] [expr {$temp + 65}]
} -result {1 25}

# READING
test limits-2.1 {a missing file fails} -body {
    limits::corners [file join [temporaryDirectory] nofile.toml]
} -returnCodes error -match glob -result {limits: cannot read *nofile.toml}

test limits-2.2 {a folder in place of the file fails} -setup {
    set folder [makeDirectory limits_folder]
} -body {
    limits::corners $folder
} -returnCodes error -match glob -result {limits: cannot read *limits_folder} -cleanup {
    removeDirectory limits_folder
}

# LINES
test limits-3.1 {a line without an equals sign fails and names its line} -body {
    reads [limits_line {vdd = 1.2} {vdd 1.2}]
} -returnCodes error -match glob -result "limits: *variant.toml line [line_of {vdd = 1.2}]: expected key = value*"

test limits-3.2 {a garbled line among the specs fails too} -body {
    reads [limits_line {name = "recoding"} {name = recoding}]
} -returnCodes error -match glob -result "limits: *variant.toml line [line_of {name = "recoding"}]: cannot read a value*"

test limits-3.3 {an unterminated string fails} -body {
    reads [limits_line {name = "ss_cold"} {name = "ss_cold}]
} -returnCodes error -match glob -result "limits: *variant.toml line [line_of {name = "ss_cold"}]: unterminated string"

test limits-3.4 {an escaped quote at the end leaves the string unterminated} -body {
    reads [limits_line {name = "ss_cold"} {name = "ss_cold\"}]
} -returnCodes error -match glob -result "limits: * line [line_of {name = "ss_cold"}]: unterminated string"

test limits-3.5 {an unterminated array fails} -body {
    reads [limits_line $tt_lib {lib = ["lib/huddle_booth_typ_1p20V_25C.lib"}]
} -returnCodes error -match glob -result "limits: *variant.toml line [line_of $tt_lib]: unterminated array"

test limits-3.6 {an array cut short by a comment is unterminated} -body {
    reads [limits_line $tt_lib {lib = ["lib/huddle_booth_typ_1p20V_25C.lib" # ]}]
} -returnCodes error -match glob -result "limits: * line [line_of $tt_lib]: unterminated array"

test limits-3.7 {a duplicate key in one table fails} -body {
    reads [limits_line {vdd = 1.2} "vdd = 1.2\nvdd = 1.32"]
} -returnCodes error -match glob -result "limits: *variant.toml line [expr {[line_of {vdd = 1.2}] + 1}]: duplicate key vdd"

test limits-3.8 {the same key in two corners is no duplicate} -body {
    reads $real_limits
} -result ok

test limits-3.9 {a duplicate top-level key fails} -body {
    reads [limits_line $kit_line "$kit_line\nkit = \"nokit\""]
} -returnCodes error -match glob -result "limits: * line [expr {[line_of $kit_line] + 1}]: duplicate key kit"

test limits-3.10 {text after a value fails} -body {
    reads [limits_line {temp = 125} {temp = 125 C}]
} -returnCodes error -match glob -result "limits: * line [line_of {temp = 125}]: unexpected text after the value of temp: C"

test limits-3.11 {a number running into a unit fails} -body {
    reads [limits_line {vdd = 1.2} {vdd = 1.2V}]
} -returnCodes error -match glob -result "limits: * line [line_of {vdd = 1.2}]: cannot read a value from: 1.2V"

test limits-3.12 {a key with no value fails} -body {
    reads [limits_line {vdd = 1.2} {vdd = # to come}]
} -returnCodes error -match glob -result "limits: * line [line_of {vdd = 1.2}]: missing value"

test limits-3.13 {a single-quoted string is outside the subset} -body {
    reads [limits_line {name = "ss_cold"} {name = 'ss_cold'}]
} -returnCodes error -match glob -result "limits: * line [line_of {name = "ss_cold"}]: cannot read a value*"

test limits-3.14 {an unknown escape fails} -body {
    reads [limits_line {name = "ss_cold"} {name = "ss\_cold"}]
} -returnCodes error -match glob -result "limits: * line [line_of {name = "ss_cold"}]: unknown escape \\\\_"

test limits-3.15 {a broken table header fails} -body {
    reads [limits_line {# RADIX-4 RECODING} {[[spec]}]
} -returnCodes error -match glob -result "limits: * line [line_of {# RADIX-4 RECODING}]: bad table header*"

test limits-3.16 {a table defined twice fails} -body {
    reads [makeFile [read_bytes $real_limits]\n\[meta\]\nowner=\"cells\"\n\[meta\]\n variant.toml]
} -returnCodes error -match glob -result {limits: * line *: meta is already defined}

test limits-3.17 {a plain table after the specs parses and is left out} -body {
    set path [makeFile "[read_bytes $real_limits]\n\[meta\] # kept apart\nowner = \"cells\"\n" variant.toml]
    llength [limits::corners $path]
} -result 3

# VALUES
test limits-4.1 {a # inside a quoted string is kept} -body {
    dict get [corner_of [limits_line {name = "ss_cold"} {name = "ss#cold"}] ss#cold] name
} -result ss#cold

test limits-4.2 {a comment after a value is dropped} -body {
    dict get [corner_of [limits_line {temp = -40} {temp = -40 # coldest}] ss_cold] temp
} -result -40

test limits-4.3 {a comment after an array is dropped} -body {
    dict get [corner_of [limits_line $cold_lib "$cold_lib # slow, cold"] ss_cold] lib
} -result lib/huddle_booth_slow_1p08V_m40C.lib

test limits-4.4 {escaped quotes and backslashes come back single} -body {
    dict get [corner_of [limits_line {name = "ss_cold"} {name = "ss \"cold\" \\ m40"}] {ss "cold" \ m40}] name
} -result {ss "cold" \ m40}

test limits-4.5 {a bare string for lib is taken as the one Liberty file} -body {
    dict get [corner_of [limits_line $tt_lib {lib = "lib/huddle_booth_typ_1p20V_25C.lib"}] tt] lib
} -result lib/huddle_booth_typ_1p20V_25C.lib

test limits-4.6 {an inline table in a spec parses} -body {
    reads [limits_line {name = "recoding"} {name = "recoding"
at = {corner = "ss_cold", vdd = 1.08, temp = -40, pins = ["B2", "X"], settled = true, window = {}}}]
} -result ok

test limits-4.7 {a duplicate key in an inline table fails} -body {
    reads [limits_line {name = "recoding"} {at = {vdd = 1.08, vdd = 1.2}}]
} -returnCodes error -match glob -result "limits: * line [line_of {name = "recoding"}]: duplicate key vdd in an inline table"

test limits-4.8 {an unterminated inline table fails} -body {
    reads [limits_line {name = "recoding"} "at = \{vdd = 1.08, temp = 25"]
} -returnCodes error -match glob -result "limits: * line [line_of {name = "recoding"}]: unterminated inline table"

test limits-4.9 {a trailing comma in an inline table fails} -body {
    reads [limits_line {name = "recoding"} {at = {vdd = 1.08,}}]
} -returnCodes error -match glob -result {limits: * line *: expected key = value in an inline table*}

test limits-4.10 {floats with an exponent and signed integers are numbers} -body {
    set path [limits_line {vdd = 1.2} {vdd = 12e-1}]
    set path [makeFile [string map {{temp = 25} {temp = +25}} [read_bytes $path]] variant.toml]
    set tt [corner_of $path tt]
    list [dict get $tt vdd] [dict get $tt temp]
} -result {12e-1 +25}

test limits-4.11 {a boolean is no temperature} -body {
    reads [limits_line {temp = 125} {temp = true}]
} -returnCodes error -match glob -result "limits: * line [corner_line 2]: corner ss temp is not a number"

# CORNERS
test limits-5.1 {a corner with no Liberty name fails} -body {
    reads [limits_line $tt_lib {}]
} -returnCodes error -match glob -result "limits: *variant.toml line [corner_line 1]: corner tt has no lib"

test limits-5.1b {a corner with no Liberty name is read where none is needed, with an empty lib} -body {
    set tt [lindex [limits::corners [limits_line $tt_lib {}] 0] 0]
    list [dict get $tt name] [dict get $tt lib]
} -result {tt {}}

test limits-5.1c {the domino corners, which have no Liberty, are read where none is needed} -body {
    lmap corner [limits::corners [file join $root signoff huddle_booth_domino.limits.toml] 0] {dict get $corner name}
} -result {tt fs_hot sf_cold ff_hot}

test limits-5.1d {a Liberty name that is given must still be a file name where none is needed} -body {
    limits::corners [limits_line $tt_lib {lib = []}] 0
} -returnCodes error -match glob -result "limits: * line [corner_line 1]: corner tt has an empty lib array"

test limits-5.2 {an empty lib array fails} -body {
    reads [limits_line $tt_lib {lib = []}]
} -returnCodes error -match glob -result "limits: * line [corner_line 1]: corner tt has an empty lib array"

test limits-5.3 {two Liberty files for one corner fail} -body {
    reads [limits_line $tt_lib {lib = ["lib/huddle_booth_typ_1p20V_25C.lib", "lib/huddle_booth_slow_1p08V_125C.lib"]}]
} -returnCodes error -match glob -result "limits: * line [corner_line 1]: corner tt has more than one lib"

test limits-5.4 {a lib that is no string fails} -body {
    reads [limits_line $tt_lib {lib = [25]}]
} -returnCodes error -match glob -result "limits: * line [corner_line 1]: corner tt lib is not a file name"

test limits-5.5 {a missing vdd fails} -body {
    reads [limits_line {vdd = 1.2} {}]
} -returnCodes error -match glob -result "limits: * line [corner_line 1]: corner tt has no vdd"

test limits-5.6 {a missing temp fails} -body {
    reads [limits_line {temp = 125} {}]
} -returnCodes error -match glob -result "limits: * line [corner_line 2]: corner ss has no temp"

test limits-5.7 {a missing name fails} -body {
    reads [limits_line {name = "ss_cold"} {}]
} -returnCodes error -match glob -result "limits: * line [corner_line 3]: corner has no name"

test limits-5.8 {a missing process fails} -body {
    reads [limits_line {process = "tt"} {}]
} -returnCodes error -match glob -result "limits: * line [corner_line 1]: corner has no process"

test limits-5.9 {a quoted temperature is not a number} -body {
    reads [limits_line {temp = -40} {temp = "-40"}]
} -returnCodes error -match glob -result "limits: * line [corner_line 3]: corner ss_cold temp is not a number"

test limits-5.10 {a word for vdd is not a number} -body {
    reads [limits_line {vdd = 1.2} {vdd = "nominal"}]
} -returnCodes error -match glob -result "limits: * line [corner_line 1]: corner tt vdd is not a number"

test limits-5.11 {two corners of one name fail} -body {
    reads [limits_line {name = "ss_cold"} {name = "ss"}]
} -returnCodes error -match glob -result "limits: * line [corner_line 3]: corner ss is defined twice, first on line [corner_line 2]"

test limits-5.12 {an empty corner name fails} -body {
    reads [limits_line {name = "ss_cold"} {name = ""}]
} -returnCodes error -match glob -result "limits: * line [corner_line 3]: corner name is empty"

test limits-5.13 {a file with no corner fails} -body {
    reads [makeFile "kind = \"cells\"\nkit = \"ihp-sg13g2\"\n\n\[\[spec\]\]\nname = \"recoding\"\nmax = 0\n" variant.toml]
} -returnCodes error -match glob -result {limits: *variant.toml: no corner}

test limits-5.14 {an empty file fails} -body {
    reads [makeFile "" variant.toml]
} -returnCodes error -match glob -result {limits: *variant.toml: no corner}

test limits-5.15 {a corner written as a plain table fails} -body {
    reads [makeFile "\[corner\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\nlib = \"lib/huddle_booth_typ_1p20V_25C.lib\"\n" variant.toml]
} -returnCodes error -match glob -result {limits: * line 1: corner must be an array of tables}

test limits-5.16 {a top-level key named corner clashes with the corner tables} -body {
    reads [limits_line {kind = "cells"} {corner = "tt"}]
} -returnCodes error -match glob -result "limits: * line [corner_line 1]: corner is already defined"

test limits-6.1 {a corner is found by its name, and a name that is not there fails} -body {
    list [dict get [limits::corner $real_limits ss_cold] temp] \
        [catch {limits::corner $real_limits nokit} message] $message
} -result [list -40 1 "limits: $real_limits has no corner nokit"]

cleanupTests
