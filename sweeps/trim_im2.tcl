#!/usr/bin/env tclsh
# Trim vector and seeded trim search

# Run signoff sim and echo its lines
proc simulate {arguments} {
    puts "== signoff sim [join $arguments]"
    set pipe [open |[concat signoff sim $arguments [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $line
    }
    # A missed row also ends signoff sim with an error, so each run's figures are checked instead
    if {[catch {close $pipe} message]} {
        puts "signoff sim ended with an error ($message), so every run folder is read and checked"
    }
}

# Read the printed figures of one run folder
proc figures {folder {logs {run.log post.log}}} {
    set values [dict create]
    foreach name $logs {
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "$path is missing"
        }
        set handle [open $path r]
        foreach line [split [read $handle] "\n"] {
            if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> key value]} {
                if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                    error "$path: '$line' is not a figure"
                }
                dict set values $key $value
            }
        }
        close $handle
    }
    return $values
}

proc need {values keys folder} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$folder printed no $key"
        }
    }
}

proc degrees {real imaginary} {
    return [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc main {arguments} {
    set out build/trim_im2
    set samples 16
    set reuse 0
    if {[llength $arguments] > 0} {
        set samples [lindex $arguments 0]
    }
    if {[llength $arguments] > 1} {
        if {[lindex $arguments 1] ne "reuse"} {
            error "usage: trim_im2.tcl ?SAMPLES? ?reuse?"
        }
        set reuse 1
    }

    # Take one job more than the cores, so that on 8 cores the nine runs of the first step start together
    set jobs [expr {[exec nproc] + 1}]
    set report {}

    # Measure codes 0, 32 and 63 at every corner, unless the runs are to be reused
    if {$reuse} {
        puts "reusing the runs in $out"
    } else {
        file delete -force $out
        file mkdir $out
        simulate [list sweeps/trim_im2.toml twotone_fine --corner tt,slow_cold,fast_hot --at code=0,32,63 --samples 0 -j $jobs --out $out/vector]
    }

    # Tabulate the trim vector and the floor at each corner
    lappend report "## Trim vector and floor, no mismatch" "" \
        "| Corner | Code | IM2 (uV) | Phase (deg) | Real (uV) | Imaginary (uV) | Odd part (uV) | Differential IIP2 (dBm) |" \
        "|---|---|---|---|---|---|---|---|"
    set vector [dict create]
    foreach corner {tt slow_cold fast_hot} {
        foreach code {0 32 63} {
            set folder [lindex [glob -nocomplain $out/vector/spec/twotone_fine/${corner}_code_$code*] 0]
            if {$folder eq ""} {
                error "no run folder for code $code at $corner"
            }
            set values [figures $folder]
            need $values {im2_diff_uv im2_diff_re_uv im2_diff_im_uv im2_diff_deg im2_odd_uv iip2_diff_dbm} $folder
            dict set vector $corner $code $values
            lappend report [format "| %s | %d | %.3f | %.1f | %.3f | %.3f | %.3f | %.1f |" $corner $code \
                [dict get $values im2_diff_uv] [dict get $values im2_diff_deg] [dict get $values im2_diff_re_uv] \
                [dict get $values im2_diff_im_uv] [dict get $values im2_odd_uv] [dict get $values iip2_diff_dbm]]
        }
    }
    lappend report "" "| Corner | Step per code (uV) | Step phase (deg) | Half span (uV) | Floor at code 32 (uV) | Floor under the half span (dB) |" \
        "|---|---|---|---|---|---|"
    foreach corner {tt slow_cold fast_hot} {
        set real [expr {([dict get $vector $corner 63 im2_diff_re_uv] - [dict get $vector $corner 0 im2_diff_re_uv]) / 63.0}]
        set imaginary [expr {([dict get $vector $corner 63 im2_diff_im_uv] - [dict get $vector $corner 0 im2_diff_im_uv]) / 63.0}]
        set half [expr {31.5 * hypot($real, $imaginary)}]
        set floor [dict get $vector $corner 32 im2_diff_uv]
        lappend report [format "| %s | %.4f | %.1f | %.3f | %.3f | %.1f |" $corner [expr {hypot($real, $imaginary)}] \
            [degrees $real $imaginary] $half $floor [expr {20.0 * log10($half / $floor)}]]
        if {$corner eq "tt"} {
            set step_re $real
            set step_im $imaginary
        }
    }
    lappend report ""

    # Search each sample's code at tt, unless finished runs are to be reused
    if {!$reuse || ![file isdirectory $out/samples]} {
        simulate [list sweeps/trim_im2.toml twotone_trim --corner tt --samples $samples -j [expr {max($jobs, $samples)}] --out $out/samples \
            --at step_re_uv=$step_re --at step_im_uv=$step_im]
    }
    lappend report "## Seeded samples at tt" "" \
        "| Seed | IM2 at code 32 (uV) | Phase (deg) | IIP2 at code 32 (dBm) | Code of the deck | IM2 there (uV) | Linear prediction there (uV) | IIP2 there (dBm) | Improvement (dB) | Projected best code | Projected IM2 (uV) | Projected IIP2 (dBm) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set gains {}
    set before {}
    set after {}
    set projected {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set folder [lindex [glob -nocomplain $out/samples/spec/twotone_trim/tt*_sample_$seed] 0]
        if {$folder eq ""} {
            error "no run folder for sample $seed"
        }
        set values [figures $folder]
        need $values {best_code im2_untrimmed_uv im2_untrimmed_re_uv im2_untrimmed_im_uv iip2_untrimmed_dbm im2_trimmed_uv iip2_trimmed_dbm trim_gain_db} $folder
        dict with values {
            set code [expr {round($best_code)}]
            set prediction [expr {hypot($im2_untrimmed_re_uv + ($code - 32) * $step_re, $im2_untrimmed_im_uv + ($code - 32) * $step_im)}]

            # Project the even IM2 on the step measured at tt
            set steps [expr {($im2_untrimmed_re_uv * $step_re + $im2_untrimmed_im_uv * $step_im) / ($step_re * $step_re + $step_im * $step_im)}]
            set best [expr {max(0, min(63, round(32 - $steps)))}]
            set residual [expr {hypot($im2_untrimmed_re_uv + ($best - 32) * $step_re, $im2_untrimmed_im_uv + ($best - 32) * $step_im)}]
            set best_iip2 [expr {$iip2_untrimmed_dbm + 20.0 * log10($im2_untrimmed_uv / $residual)}]
            lappend report [format "| %d | %.3f | %.1f | %.1f | %d | %.3f | %.3f | %.1f | %.1f | %d | %.3f | %.1f |" $seed $im2_untrimmed_uv \
                [degrees $im2_untrimmed_re_uv $im2_untrimmed_im_uv] $iip2_untrimmed_dbm $code \
                $im2_trimmed_uv $prediction $iip2_trimmed_dbm $trim_gain_db $best $residual $best_iip2]
            lappend gains $trim_gain_db
            lappend before $iip2_untrimmed_dbm
            lappend after $iip2_trimmed_dbm
            lappend projected [expr {$best_iip2 - $iip2_untrimmed_dbm}]
        }
    }

    # Summarize the medians
    lappend report "" [format "Median differential IIP2 %.1f dBm at code 32 and %.1f dBm at the deck's code, median improvement %.1f dB, lowest %.1f dB. Projected at the best code, median improvement %.1f dB, lowest %.1f dB." \
        [median $before] [median $after] [median $gains] [lindex [lsort -real $gains] 0] [median $projected] [lindex [lsort -real $projected] 0]]

    set handle [open $out/report.md w]
    puts $handle [join $report "\n"]
    close $handle
    puts "\n[join $report "\n"]\n\nreport in $out/report.md"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "trim_im2: $message"
        exit 1
    }
}
