#!/usr/bin/env tclsh
# Trim search record tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. sweeps trim_im2.tcl]

source [file join $here checks.tcl]
set scratch [file join [pwd] build tests trim_im2]
file delete -force $scratch
file mkdir $scratch

# Write a run folder with its two logs
proc run_folder {name run post} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach {file text} [list run.log $run post.log $post] {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

puts "figures: the deck's and the script's lines are both read"
set folder [run_folder good "Circuit: mixer\nbest_code = 4.100000e+01\nReference value : 1e-6\n" \
    "im2_untrimmed_uv = 0.6500\ntrim_gain_db = -3.2500\n"]
set values [figures $folder]
check best_code [dict get $values best_code] 41 0
check untrimmed [dict get $values im2_untrimmed_uv] 0.65 0
check gain_sign [dict get $values trim_gain_db] -3.25 0

puts "figures: a garbled figure or a missing log is refused"
set folder [run_folder garbled "best_code = 4.1e+01\n" "trim_gain_db = nan\n"]
must_fail garbled {figures [file join $scratch garbled]} "*is not a figure"
file delete [file join $scratch good post.log]
must_fail missing_log {figures [file join $scratch good]} "*post.log is missing"
must_fail missing_figure {need [dict create best_code 3] {best_code trim_gain_db} here} "here printed no trim_gain_db"

puts "median: odd and even counts, in either order"
check median_odd [median {5 1 3}] 3 0
check median_odd_reversed [median {1 5 3}] 3 0
check median_even [median {4 -2 10 1}] 2.5 0
check median_even_reversed [median {10 1 4 -2}] 2.5 0

puts "degrees: each quadrant"
check degrees_first [degrees 1 1] 45 1e-9
check degrees_second [degrees -1 1] 135 1e-9
check degrees_third [degrees -1 -1] -135 1e-9
check degrees_fourth [degrees 1 -1] -45 1e-9

finish
