# Shared checks of the script tests

set passed 0
set failed 0

proc check {name actual expected {tolerance 0}} {
    global passed failed
    if {abs($actual - $expected) <= $tolerance} {
        incr passed
        puts "pass $name: $actual"
    } else {
        incr failed
        puts "FAIL $name: $actual, expected $expected"
    }
}

proc must_fail {name script pattern} {
    global passed failed
    if {[catch {uplevel #0 $script} message] && [string match $pattern $message]} {
        incr passed
        puts "pass $name: refused ($message)"
    } else {
        incr failed
        puts "FAIL $name: not refused as '$pattern'"
    }
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
