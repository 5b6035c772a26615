source [file join [file dirname [file dirname [file normalize [info script]]]] tcl_file.tcl]

namespace eval limits {
    variable corner_keys {name process vdd temp lib}
}

# Returns the corners of a limits file, in file order, as dicts with the keys
# name, process, vdd, temp and lib. Every error raised starts with "limits:".
# A corner of an analog configuration has no Liberty file: with need_lib 0
# its lib is empty.
proc limits::corners {path {need_lib 1}} {
    variable corner_keys
    set corners {}
    set first_line [dict create]

    foreach table [parse $path] {
        lassign $table name kind number values
        if {$name ne "corner"} {
            continue
        }
        set where "limits: $path line $number"
        if {$kind ne "array"} {
            error "$where: corner must be an array of tables"
        }

        # name and process
        foreach key {name process} {
            if {![dict exists $values $key]} {
                error "$where: corner has no $key"
            }
            lassign [dict get $values $key] type text
            if {$type ne "string"} {
                error "$where: corner $key is not a string"
            }
            if {$text eq ""} {
                error "$where: corner $key is empty"
            }
            set corner($key) $text
        }
        set label "corner $corner(name)"
        if {[dict exists $first_line $corner(name)]} {
            error "$where: $label is defined twice, first on line [dict get $first_line $corner(name)]"
        }
        dict set first_line $corner(name) $number

        # supply and temperature
        foreach key {vdd temp} {
            if {![dict exists $values $key]} {
                error "$where: $label has no $key"
            }
            lassign [dict get $values $key] type text
            if {$type ni {integer float}} {
                error "$where: $label $key is not a number"
            }
            set corner($key) $text
        }

        # Liberty file
        set corner(lib) ""
        if {[dict exists $values lib]} {
            lassign [dict get $values lib] type text
            if {$type eq "array"} {
                if {[llength $text] == 0} {
                    error "$where: $label has an empty lib array"
                }
                if {[llength $text] > 1} {
                    error "$where: $label has more than one lib"
                }
                lassign [lindex $text 0] type text
            }
            if {$type ne "string" || $text eq ""} {
                error "$where: $label lib is not a file name"
            }
            set corner(lib) $text
        } elseif {$need_lib} {
            error "$where: $label has no lib"
        }

        set row [dict create]
        foreach key $corner_keys {
            dict set row $key $corner($key)
        }
        lappend corners $row
    }

    if {[llength $corners] == 0} {
        error "limits: $path: no corner"
    }
    return $corners
}

# The corner of a limits file with the given name.
proc limits::corner {path name} {
    foreach corner [corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "limits: $path has no corner $name"
}

# FILE

# Returns the tables of the file in order, each as {name kind line values},
# the top level first under the empty name. Values are tagged {type value}.
proc limits::parse {path} {
    set text [tcl_file::text $path limits]

    set tables {}
    set root [dict create]
    set names [dict create]                 ;# top-level name -> key, table or array
    set current ""
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {
            if {[string index $line 0] eq "\["} {
                lassign [header $line] name kind
                if {[dict exists $names $name]
                    && ($kind eq "table" || [dict get $names $name] ne "array")} {
                    error "$name is already defined"
                }
                dict set names $name $kind
                if {$current ne ""} {
                    lappend tables $current
                }
                set current [list $name $kind $number [dict create]]
            } else {
                lassign [assignment $line] key value
                if {$current eq ""} {
                    if {[dict exists $root $key]} {
                        error "duplicate key $key"
                    }
                    dict set root $key $value
                    dict set names $key key
                } else {
                    set values [lindex $current 3]
                    if {[dict exists $values $key]} {
                        error "duplicate key $key"
                    }
                    dict set values $key $value
                    lset current 3 $values
                }
            }
        } message]} {
            error "limits: $path line $number: $message"
        }
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return [linsert $tables 0 [list "" table 0 $root]]
}

# LINES

proc limits::header {line} {
    if {[regexp {^\[\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]\][ \t]*(#.*)?$} $line -> name]} {
        return [list $name array]
    }
    if {[regexp {^\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\][ \t]*(#.*)?$} $line -> name]} {
        return [list $name table]
    }
    error "bad table header: $line"
}

proc limits::assignment {line} {
    if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*} $line span key]} {
        error "expected key = value: $line"
    }
    set index [string length $span]
    set value [value $line index]
    skip_space $line index
    set rest [string range $line $index end]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        error "unexpected text after the value of $key: $rest"
    }
    list $key $value
}

# VALUES
# Each reader starts at index in text, leaves index on the first character
# after what it read and returns the value tagged with its type.

proc limits::value {text indexVar} {
    upvar 1 $indexVar index
    switch -- [string index $text $index] {
        "\"" {
            return [quoted $text index]
        }
        "\[" {
            return [array_value $text index]
        }
        "\{" {
            return [inline_table $text index]
        }
    }
    set rest [string range $text $index end]
    if {[regexp {^(true|false)(?![A-Za-z0-9_.-])} $rest word]} {
        incr index [string length $word]
        return [list boolean $word]
    }
    if {[regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?(?![A-Za-z0-9_.:-])} $rest number]} {
        incr index [string length $number]
        if {[regexp {[.eE]} $number]} {
            return [list float $number]
        }
        return [list integer $number]
    }
    if {$rest eq "" || [string index $rest 0] eq "#"} {
        error "missing value"
    }
    error "cannot read a value from: $rest"
}

proc limits::quoted {text indexVar} {
    upvar 1 $indexVar index
    set escapes {b \b t \t n \n f \f r \r \" \" \\ \\}
    set result ""
    incr index
    while {1} {
        set character [string index $text $index]
        if {$character eq ""} {
            error "unterminated string"
        }
        incr index
        if {$character eq "\""} {
            return [list string $result]
        }
        if {$character ne "\\"} {
            append result $character
            continue
        }

        # escape
        set code [string index $text $index]
        incr index
        if {[dict exists $escapes $code]} {
            append result [dict get $escapes $code]
        } elseif {$code eq ""} {
            error "unterminated string"
        } else {
            error "unknown escape \\$code"
        }
    }
}

proc limits::array_value {text indexVar} {
    upvar 1 $indexVar index
    set items {}
    incr index
    while {1} {
        skip_space $text index
        set character [string index $text $index]
        if {$character in {"" "#"}} {
            error "unterminated array"
        }
        if {$character eq "\]"} {
            incr index
            return [list array $items]
        }
        lappend items [value $text index]

        skip_space $text index
        set character [string index $text $index]
        if {$character eq ","} {
            incr index
        } elseif {$character in {"" "#"}} {
            error "unterminated array"
        } elseif {$character ne "\]"} {
            error "expected , or \] in an array: [string range $text $index end]"
        }
    }
}

# TOML allows no trailing comma in an inline table, though it does in an array.
proc limits::inline_table {text indexVar} {
    upvar 1 $indexVar index
    set values [dict create]
    incr index
    skip_space $text index
    if {[string index $text $index] eq "\}"} {
        incr index
        return [list table $values]
    }
    while {1} {
        skip_space $text index
        set rest [string range $text $index end]
        if {$rest eq "" || [string index $rest 0] eq "#"} {
            error "unterminated inline table"
        }
        if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*} $rest span key]} {
            error "expected key = value in an inline table: $rest"
        }
        incr index [string length $span]
        if {[dict exists $values $key]} {
            error "duplicate key $key in an inline table"
        }
        dict set values $key [value $text index]

        skip_space $text index
        set character [string index $text $index]
        if {$character eq ","} {
            incr index
        } elseif {$character eq "\}"} {
            incr index
            return [list table $values]
        } elseif {$character in {"" "#"}} {
            error "unterminated inline table"
        } else {
            error "expected , or \} in an inline table: [string range $text $index end]"
        }
    }
}

proc limits::skip_space {text indexVar} {
    upvar 1 $indexVar index
    while {[string index $text $index] in {" " "\t"}} {
        incr index
    }
}
