#!/usr/bin/env tclsh
# Bench time report tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. .ci bench_times.tcl]

source [file join $here checks.tcl]
set scratch [file join [pwd] build tests bench_times]
file delete -force $scratch

# Write one run folder whose log ends the given seconds after its deck
proc make_run {root bench run seconds} {
    set folder [file join $root spec $bench $run]
    file mkdir $folder
    foreach name {run.sp run.log} {
        close [open [file join $folder $name] w]
    }
    set start 1700000000
    file mtime [file join $folder run.sp] $start
    file mtime [file join $folder run.log] [expr {$start + $seconds}]
}

puts "sums per bench, in both orders of size"
set root [file join $scratch good]
make_run $root gain tt 40
make_run $root gain slow_cold 20
make_run $root idle tt 65
make_run $root idle fast_hot 130
lassign [bench_times $root] seconds runs
check gain_seconds [dict get $seconds gain] 60
check idle_seconds [dict get $seconds idle] 195
check gain_runs [dict get $runs gain] 2

puts "bad folders"
must_fail empty_folder {file mkdir [file join $scratch empty]; bench_times [file join $scratch empty]} "no run.sp*"
set root [file join $scratch nolog]
make_run $root trim tt 3
file delete [file join $root spec trim tt run.log]
must_fail missing_log [list bench_times $root] "run without a log*"
set root [file join $scratch reversed]
make_run $root trim tt -5
must_fail log_before_deck [list bench_times $root] "log older than its deck*"

finish
