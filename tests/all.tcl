# Measurement test suite

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

# Hold the counts across files and print them once at the end.
set ::tcltest::testSingleFile false

set broken 0
set listed_misses {}
set listed_miss_passed 0
foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    incr ::tcltest::numTestFiles
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file] stopped: $message"
        incr broken
    }
}

# A skipped test could not run, so it counts as failed.
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped) + $broken + $listed_miss_passed}]
::tcltest::cleanupTests 1
# Report the listed misses apart
# A listed miss fails as expected and does not fail the suite. One that passes
# does, so the list stays true.
puts "[llength $listed_misses] listed misses: [join $listed_misses {, }]"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
