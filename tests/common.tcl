package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# A test file run on its own would keep its scratch files in the working
# directory, which is the repository; move them to a folder of this run.
if {[file normalize [temporaryDirectory]] eq [file normalize [workingDirectory]]} {
    set scratch_parent [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set scratch [file join $scratch_parent huddle_booth_tests_[pid]]
    configure -tmpdir $scratch
    proc ::tcltest::cleanupTestsHook {} [list file delete -force $scratch]
}

proc read_bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}
