#!/usr/bin/env tclsh
# Bench run times from a sign-off run folder

# Each ngspice run is one thread, so the time from its deck to the last line
# of its log stands for its CPU time. The sum over runs is printed per bench.
proc bench_times {root} {
    set decks [exec find $root -name run.sp -type f]
    if {[llength $decks] == 0} {
        error "no run.sp under $root"
    }
    set seconds [dict create]
    set runs [dict create]
    foreach deck [lsort $decks] {
        set folder [file dirname $deck]
        set log [file join $folder run.log]
        if {![file exists $log]} {
            error "run without a log: $folder"
        }
        set bench [file tail [file dirname $folder]]
        set elapsed [expr {[file mtime $log] - [file mtime $deck]}]
        if {$elapsed < 0} {
            error "log older than its deck: $folder"
        }
        dict incr seconds $bench $elapsed
        dict incr runs $bench
    }
    return [list $seconds $runs]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: bench_times.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {bench_times [lindex $argv 0]} result]} {
        puts stderr "bench_times: $result"
        exit 1
    }
    lassign $result seconds runs
    puts [format "%-10s %5s %10s" bench runs cpu_min]
    set total 0
    dict for {bench value} $seconds {
        puts [format "%-10s %5d %10.1f" $bench [dict get $runs $bench] [expr {$value/60.0}]]
        incr total $value
    }
    puts [format "%-10s %5s %10.1f" all "" [expr {$total/60.0}]]
}
