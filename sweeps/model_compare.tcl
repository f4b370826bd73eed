#!/usr/bin/env tclsh
# Model against the transistors

set here [file dirname [file normalize [info script]]]
source [file join $here trim_im2.tcl]

# Seeded transistor samples at tt, schematic, fine two-tone deck: the IIP2 at
# code 32 and the projected IIP2 at the best code, in dBm, from the differential
# IM2 records (section Trim vector and seeded samples), seeds 1 to 12
set transistor_untrimmed {108.1 88.9 89.8 80.2 95.0 82.5 87.7 108.5 93.3 86.6 97.0 96.1}
set transistor_improvement {6.4 11.5 7.0 12.1 7.8 9.0 9.7 10.5 15.2 9.8 22.8 4.4}

# Compare two phasors given by magnitude and degrees
proc vector_error {model_uv model_deg transistor_uv transistor_deg} {
    if {$model_uv <= 0 || $transistor_uv <= 0} {
        error "a zero half span cannot be compared"
    }
    set phase [expr {$model_deg - $transistor_deg}]
    set phase [expr {$phase - 360.0 * round($phase / 360.0)}]
    return [list [expr {20.0 * log10($model_uv / $transistor_uv)}] $phase]
}

# Read one column of the model's sample table
proc sample_column {path name} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set header [split [lindex $lines 0] ,]
    set index [lsearch -exact $header $name]
    if {$index < 0} {
        error "$path has no column $name"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set value [lindex [split $line ,] $index]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$path: '$value' is not a number"
        }
        lappend values $value
    }
    return $values
}

proc compare_main {} {
    global transistor_untrimmed transistor_improvement
    set out build/model_compare
    set corners {tt slow_cold fast_hot}
    simulate [list sweeps/twotone_pair.toml twotone_pair_fine --corner [join $corners ,] -j 3 --out $out/pair]
    simulate [list signoff/mixer.toml model --corner [join $corners ,] -j 1 --out $out/model]

    set report [list "# Model against the transistors" "" \
        "| Corner | Transistors, half span | Model, half span | Magnitude | Phase | Within 2 dB and 5 degrees |" \
        "|---|---|---|---|---|---|"]
    foreach corner $corners {
        set transistor [figures $out/pair/spec/twotone_pair_fine/$corner post.log]
        set model [figures $out/model/spec/model/$corner command.log]
        need $transistor {half_span_uv half_span_deg} $corner
        need $model {model_span_uv model_span_deg} $corner
        lassign [vector_error [dict get $model model_span_uv] [dict get $model model_span_deg] \
            [dict get $transistor half_span_uv] [dict get $transistor half_span_deg]] decibels degrees
        set verdict [expr {abs($decibels) <= 2.0 && abs($degrees) <= 5.0 ? "yes" : "no"}]
        lappend report [format "| %s | %.3f uV at %.1f deg | %.3f uV at %.1f deg | %+.2f dB | %+.1f deg | %s |" \
            $corner [dict get $transistor half_span_uv] [dict get $transistor half_span_deg] \
            [dict get $model model_span_uv] [dict get $model model_span_deg] $decibels $degrees $verdict]
    }

    # Seeded samples at tt, median and spread
    set samples $out/model/spec/model/tt/model_samples.csv
    set untrimmed [sample_column $samples iip2_untrimmed_dbm]
    set trimmed [sample_column $samples iip2_trimmed_dbm]
    set transistor_trimmed {}
    foreach before $transistor_untrimmed gain $transistor_improvement {
        lappend transistor_trimmed [expr {$before + $gain}]
    }
    lappend report "" "| Seeded samples at tt | Transistors (12) | Model (200) | Difference | Within 3 dB |" "|---|---|---|---|---|"
    foreach {label transistors models} [list "median IIP2 at code 32" $transistor_untrimmed $untrimmed \
        "median IIP2 at the best code" $transistor_trimmed $trimmed] {
        set difference [expr {[median $models] - [median $transistors]}]
        lappend report [format "| %s | %+.1f dBm | %+.1f dBm | %+.1f dB | %s |" $label [median $transistors] \
            [median $models] $difference [expr {abs($difference) <= 3.0 ? "yes" : "no"}]]
    }
    set sorted [lsort -real $untrimmed]
    lappend report [format "| spread at code 32, lowest to highest (model: 5th to 95th percentile) | %+.1f to %+.1f dBm | %+.1f to %+.1f dBm | | |" \
        [lindex [lsort -real $transistor_untrimmed] 0] [lindex [lsort -real $transistor_untrimmed] end] \
        [lindex $sorted 10] [lindex $sorted 189]]
    lappend report "" "The transistors' trimmed IIP2 is projected from each sample's phasor at code 32, not simulated."

    file mkdir $out
    set handle [open $out/report.md w]
    puts $handle [join $report "\n"]
    close $handle
    puts [join $report "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {compare_main} message]} {
        puts stderr "model_compare: $message"
        exit 1
    }
}
