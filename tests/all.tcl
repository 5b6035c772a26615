package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch_parent [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $scratch_parent huddle_booth_tests_[pid]]
file delete -force $scratch
file mkdir $scratch

tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

# COUNT THE RUN
# Every test file ends in cleanupTests, which calls this hook, and runAllTests
# calls it once more at the end with the totals of the run.
set hook_calls 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::hook_calls
    set ::totals [array get numTests]
}

set test_files [llength [tcltest::getMatchingFiles]]
set broken [tcltest::runAllTests]
file delete -force $scratch

# SUMMARY
# A skipped test counts as failed, a test left out by -match or -skip too,
# and so does a test file that stopped before its end.
array set count {Passed 0 Failed 0 Skipped 0}
if {[info exists totals]} {
    array set count $totals
}
set unfinished [expr {$test_files - max(0, $hook_calls - 1)}]
set failed [expr {$count(Failed) + $count(Skipped) + $unfinished}]
puts "$count(Passed) passed, $failed failed"
exit [expr {$failed > 0 || $broken}]
