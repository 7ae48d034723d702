# Runs every tests/*.test file; exits non-zero when a test fails or a file cannot run
package require tcltest 2.5

# scratch files go to a folder of their own, never into the work tree
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base upconverter-tests-[pid]]
file mkdir $scratch

tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch {*}$argv
set failed [tcltest::runAllTests]
file delete -force $scratch
exit $failed
