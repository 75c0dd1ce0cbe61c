# Test runner

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped {}
set files [lsort [glob -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in $here"
    exit 1
}

# Run each file in its own interpreter and add up its counts
foreach path $files {
    puts "running [file tail $path]"
    set child [interp create]
    $child eval [list set argv {}]
    $child eval {package require tcltest}

    # Name each skipped test as it is met, since a skip fails the run
    $child eval {::tcltest::configure -verbose {body error skip}}
    $child eval {proc ::tcltest::cleanupTestsHook {} {
        set ::counts [list $::tcltest::numTests(Passed) $::tcltest::numTests(Failed) \
                          $::tcltest::numTests(Skipped) [array get ::tcltest::skippedBecause]]
    }}
    if {[catch {$child eval [list source $path]} message]} {
        puts "error in [file tail $path]: $message"
        incr failed
    } elseif {![$child eval {info exists ::counts}]} {
        puts "no result from [file tail $path]"
        incr failed
    } else {
        lassign [$child eval {set ::counts}] filePassed fileFailed fileSkipped reasons
        incr passed $filePassed
        incr failed $fileFailed

        # Count a skipped test as a failed one, because it checked nothing
        if {$fileSkipped > 0} {
            set because [expr {[dict size $reasons] ? " for [join [dict keys $reasons] {, }]" : ""}]
            puts "skipped in [file tail $path]: $fileSkipped$because"
            lappend skipped "[file tail $path] ($fileSkipped)"
            incr failed $fileSkipped
        }
    }
    interp delete $child
}

if {[llength $skipped]} {
    puts "skipped tests count as failed: [join $skipped {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
