# Deliberate test bugs in the model session

# Each patch under tests/bugs goes onto a copy of model/. The session test must
# then run to its count and fail at least one check. A patch that does not
# apply, or a run that stops before its count, is a failure of this test and
# never a catch.

set root [pwd]
source [file join $root tests checks.tcl]
set scratch [file join $root build tests session_bugs]
file delete -force $scratch

set patches [lsort [glob -nocomplain [file join $root tests bugs *.patch]]]
if {[llength $patches] == 0} {
    puts "FAIL bugs: no patch under tests/bugs"
    exit 1
}

foreach patch $patches {
    set name [file rootname [file tail $patch]]
    puts "bug $name"

    # Apply the patch to a copy of the bench
    set copy [file join $scratch $name]
    file mkdir $copy
    file copy [file join $root model] [file join $copy model]
    if {[catch {exec patch -s -p1 -d $copy -i $patch} message]} {
        incr failed
        puts "FAIL $name: the patch does not apply ($message)"
        continue
    }

    # Run the session test on the copy
    catch {exec tclsh [file join $root tests test_model_session.tcl] [file join $copy model bench.tcl] 2>@1} output
    set log [file join $copy session.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    set misses [regexp -all -line {^FAIL } $output]
    if {[regexp -line {^([0-9]+) passed, ([0-9]+) failed$} $output -> passes fails] && $fails > 0 && $misses == $fails} {
        incr passed
        puts "pass $name: caught, $fails of [expr {$passes + $fails}] checks failed"
    } else {
        incr failed
        puts "FAIL $name: not caught, see $log"
    }
}

finish
