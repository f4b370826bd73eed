#!/usr/bin/env tclsh
# Tone measurement

namespace eval tones {
    variable lo_hz 868e6
    variable tone1_hz 870e6
    variable tone2_hz 873e6
    variable source_ohm 50.0
    variable min_points 1000
}

# Read a wrdata table with one scale column, time unless named, and named vectors
proc tones::read_table {path {scale time}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "$path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        error "$path: first column is '[lindex $names 0]', not $scale"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $row: [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "$path line $row: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# Check the time base and return the window
proc tones::window {columns frequencies} {
    variable min_points
    set time [dict get $columns time]
    set count [llength $time]
    if {$count < $min_points + 1} {
        error "only $count samples, at least [expr {$min_points + 1}] needed"
    }
    set start [lindex $time 0]
    set step [expr {([lindex $time end] - $start) / ($count - 1)}]
    if {$step <= 0} {
        error "time does not increase"
    }
    for {set index 1} {$index < $count} {incr index} {
        set expected [expr {$start + $index * $step}]
        if {abs([lindex $time $index] - $expected) > 1e-3 * $step} {
            error "sample $index at [lindex $time $index] s is off the uniform grid"
        }
    }

    # Drop the closing sample, which repeats the phase of the first
    set length [expr {($count - 1) * $step}]
    foreach frequency $frequencies {
        set cycles [expr {$frequency * $length}]
        if {abs($cycles - round($cycles)) > 1e-3} {
            error "window of $length s holds $cycles cycles of $frequency Hz, not a whole number"
        }
        if {$frequency >= 0.5 / $step} {
            error "$frequency Hz is above the Nyquist frequency of the samples"
        }
    }
    return [list $start $step [expr {$count - 1}]]
}

# Evaluate one exact bin as a cosine phasor referred to t = 0
proc tones::phasor {samples window frequency} {
    lassign $window start step count
    set omega [expr {2.0 * acos(-1) * $frequency * $step}]
    set real 0.0
    set imaginary 0.0
    for {set index 0} {$index < $count} {incr index} {
        set value [lindex $samples $index]
        set phase [expr {$omega * $index}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
    }

    # Turn the window's start back to t = 0
    set shift [expr {-2.0 * acos(-1) * $frequency * $start}]
    set scale [expr {2.0 / $count}]
    return [list [expr {$scale * ($real * cos($shift) - $imaginary * sin($shift))}] \
        [expr {$scale * ($real * sin($shift) + $imaginary * cos($shift))}]]
}

proc tones::amplitude {samples window frequency} {
    lassign [phasor $samples $window $frequency] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc tones::db {ratio} {
    if {$ratio <= 0} {
        error "cannot take the level of a zero amplitude"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Convert a differential pin amplitude to dBm in the source resistance
proc tones::dbm {amplitude} {
    variable source_ohm
    if {$amplitude <= 0} {
        error "zero input amplitude"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $source_ohm) / 1e-3)}]
}

proc tones::column {columns name} {
    if {![dict exists $columns $name]} {
        error "vector '$name' is missing"
    }
    return [dict get $columns $name]
}

proc tones::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Measure the single-tone gain
proc tones::gain {columns} {
    variable lo_hz
    variable tone1_hz
    set if_hz [expr {$tone1_hz - $lo_hz}]
    set window [window $columns [list $tone1_hz $if_hz]]
    set input [amplitude [column $columns rfd] $window $tone1_hz]
    set output [amplitude [difference [column $columns ifp] [column $columns ifn]] $window $if_hz]
    return [dict create pin_dbm [dbm $input] cg_db [db [expr {$output / $input}]]]
}

# Measure gain, IIP3 and single-ended IIP2 from two tones
# With the run of inverted RF drive as well, the differential IM2 is the mean of
# both runs, which cancels the odd-order products that also land at 3 MHz.
proc tones::twotone {columns {inverted {}}} {
    variable lo_hz
    variable tone1_hz
    variable tone2_hz
    set if1 [expr {$tone1_hz - $lo_hz}]
    set if2 [expr {$tone2_hz - $lo_hz}]
    set im2 [expr {$if2 - $if1}]
    set im3_low [expr {2 * $if1 - $if2}]
    set im3_high [expr {2 * $if2 - $if1}]
    if {$im3_low < 0} {
        set im3_low [expr {-$im3_low}]
    }
    set window [window $columns [list $tone1_hz $tone2_hz $if1 $if2 $im2 $im3_low $im3_high]]

    # Input tones at the pins
    set rf [column $columns rfd]
    set input1 [amplitude $rf $window $tone1_hz]
    set input2 [amplitude $rf $window $tone2_hz]
    set pin [expr {([dbm $input1] + [dbm $input2]) / 2.0}]

    # Gain of each tone, the lower one counts
    set positive [column $columns ifp]
    set negative [column $columns ifn]
    set differential [difference $positive $negative]
    set out1 [amplitude $differential $window $if1]
    set out2 [amplitude $differential $window $if2]
    set gain1 [db [expr {$out1 / $input1}]]
    set gain2 [db [expr {$out2 / $input2}]]
    set gain [expr {min($gain1, $gain2)}]

    # Third order on the differential output
    set fundamental [expr {([db $out1] + [db $out2]) / 2.0}]
    set iip3_low [expr {$pin + ($fundamental - [db [amplitude $differential $window $im3_low]]) / 2.0}]
    set iip3_high [expr {$pin + ($fundamental - [db [amplitude $differential $window $im3_high]]) / 2.0}]

    # Second order on each output alone
    set result [dict create pin_dbm $pin cg_db $gain iip3_low_dbm $iip3_low iip3_high_dbm $iip3_high \
        iip3_dbm [expr {min($iip3_low, $iip3_high)}]]
    foreach side {p n} samples [list $positive $negative] {
        set level [expr {([db [amplitude $samples $window $if1]] + [db [amplitude $samples $window $if2]]) / 2.0}]
        dict set result iip2_${side}_dbm [expr {$pin + $level - [db [amplitude $samples $window $im2]]}]
    }
    dict set result iip2_se_dbm [expr {min([dict get $result iip2_p_dbm], [dict get $result iip2_n_dbm])}]

    # Second order on the differential output, as a phasor
    lassign [phasor $differential $window $im2] real imaginary
    if {$inverted ne {}} {
        set other [window $inverted [list $tone1_hz $tone2_hz $if1 $if2 $im2]]
        if {$other ne $window} {
            error "inverted run has another time window"
        }
        foreach frequency [list $tone1_hz $tone2_hz] {
            lassign [phasor $rf $window $frequency] a_real a_imaginary
            lassign [phasor [column $inverted rfd] $window $frequency] b_real b_imaginary
            if {hypot($a_real + $b_real, $a_imaginary + $b_imaginary) > 0.01 * hypot($a_real, $a_imaginary)} {
                error "inverted run does not carry the inverted RF drive at $frequency Hz"
            }
        }
        lassign [phasor [difference [column $inverted ifp] [column $inverted ifn]] $window $im2] b_real b_imaginary
        dict set result im2_odd_uv [expr {0.5e6 * hypot($real - $b_real, $imaginary - $b_imaginary)}]
        dict set result im2_odd_re_uv [expr {0.5e6 * ($real - $b_real)}]
        dict set result im2_odd_im_uv [expr {0.5e6 * ($imaginary - $b_imaginary)}]
        set real [expr {0.5 * ($real + $b_real)}]
        set imaginary [expr {0.5 * ($imaginary + $b_imaginary)}]
    }
    set magnitude [expr {hypot($real, $imaginary)}]
    dict set result im2_diff_uv [expr {1e6 * $magnitude}]
    dict set result im2_diff_re_uv [expr {1e6 * $real}]
    dict set result im2_diff_im_uv [expr {1e6 * $imaginary}]
    dict set result im2_diff_deg [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    dict set result iip2_diff_dbm [expr {$pin + $fundamental - [db $magnitude]}]
    return $result
}

# Compare the differential IM2 before and after trim
# The trimmed run has the upright drive only, so the odd-order part measured at
# the untrimmed code is taken off it.
proc tones::trim {upright inverted trimmed} {
    set before [twotone $upright $inverted]
    set time [dict get $upright time]
    if {[lindex $time 0] != [lindex [dict get $trimmed time] 0] || [llength $time] != [llength [dict get $trimmed time]]} {
        error "trimmed run has another time window"
    }
    set after [twotone $trimmed]
    set real [expr {[dict get $after im2_diff_re_uv] - [dict get $before im2_odd_re_uv]}]
    set imaginary [expr {[dict get $after im2_diff_im_uv] - [dict get $before im2_odd_im_uv]}]
    set magnitude [expr {hypot($real, $imaginary)}]
    set trimmed_iip2 [expr {[dict get $after iip2_diff_dbm] + [db [dict get $after im2_diff_uv]] - [db $magnitude]}]
    return [dict create \
        im2_untrimmed_uv [dict get $before im2_diff_uv] \
        im2_untrimmed_re_uv [dict get $before im2_diff_re_uv] \
        im2_untrimmed_im_uv [dict get $before im2_diff_im_uv] \
        im2_odd_uv [dict get $before im2_odd_uv] \
        iip2_untrimmed_dbm [dict get $before iip2_diff_dbm] \
        im2_trimmed_uv $magnitude \
        im2_trimmed_re_uv $real \
        im2_trimmed_im_uv $imaginary \
        iip2_trimmed_dbm $trimmed_iip2 \
        trim_gain_db [expr {$trimmed_iip2 - [dict get $before iip2_diff_dbm]}]]
}

# Half the difference of the differential IM2 between two trim codes
# Both runs have the upright drive, so the odd-order part, which the load code
# barely moves, falls out of the difference.
proc tones::span {low high} {
    variable tone1_hz
    variable tone2_hz
    variable lo_hz
    set im2 [expr {$tone2_hz - $tone1_hz}]
    set frequencies [list $tone1_hz $tone2_hz [expr {$tone1_hz - $lo_hz}] [expr {$tone2_hz - $lo_hz}] $im2]
    set window [window $low $frequencies]
    if {[window $high $frequencies] ne $window} {
        error "second code's run has another time window"
    }
    foreach frequency [list $tone1_hz $tone2_hz] {
        lassign [phasor [column $low rfd] $window $frequency] a_real a_imaginary
        lassign [phasor [column $high rfd] $window $frequency] b_real b_imaginary
        if {hypot($a_real - $b_real, $a_imaginary - $b_imaginary) > 0.01 * hypot($a_real, $a_imaginary)} {
            error "second code's run does not carry the same RF drive at $frequency Hz"
        }
    }
    lassign [phasor [difference [column $low ifp] [column $low ifn]] $window $im2] a_real a_imaginary
    lassign [phasor [difference [column $high ifp] [column $high ifn]] $window $im2] b_real b_imaginary
    set real [expr {0.5e6 * ($b_real - $a_real)}]
    set imaginary [expr {0.5e6 * ($b_imaginary - $a_imaginary)}]
    return [dict create half_span_uv [expr {hypot($real, $imaginary)}] half_span_re_uv $real \
        half_span_im_uv $imaginary half_span_deg [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]]
}

proc tones::main {arguments} {
    set mode [lindex $arguments 0]
    if {!(($mode eq "gain" && [llength $arguments] == 2) ||
          ($mode eq "twotone" && [llength $arguments] in {2 3}) ||
          ($mode eq "trim" && [llength $arguments] == 4) ||
          ($mode eq "span" && [llength $arguments] == 3))} {
        puts stderr "usage: tones.tcl gain FILE | twotone FILE ?INVERTED_FILE? | trim UPRIGHT INVERTED TRIMMED | span LOW_CODE HIGH_CODE"
        exit 2
    }
    if {[catch {
        set tables {}
        foreach path [lrange $arguments 1 end] {
            lappend tables [read_table $path]
        }
        set figures [$mode {*}$tables]
    } message]} {
        puts stderr "tones: $message"
        exit 1
    }

    # Leave out the differential IM2 of a single run, which at the bench's
    # tolerances is numerical noise
    if {$mode eq "twotone" && [llength $tables] == 1} {
        set figures [dict remove $figures im2_diff_uv im2_diff_re_uv im2_diff_im_uv im2_diff_deg iip2_diff_dbm]
    }
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    tones::main $argv
}
