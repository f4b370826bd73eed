#!/usr/bin/env tclsh
# Model comparison tests

set tests [file dirname [file normalize [info script]]]
source [file join $tests .. sweeps model_compare.tcl]
source [file join $tests checks.tcl]
set scratch [file join [pwd] build tests model_compare]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

puts "vector error: magnitude and phase, both signs and across 180 degrees"
lassign [vector_error 2.0 10.0 1.0 -5.0] decibels degrees
check larger_model $decibels 6.0206 1e-4
check later_model $degrees 15.0 1e-9
lassign [vector_error 1.0 -5.0 2.0 10.0] decibels degrees
check smaller_model $decibels -6.0206 1e-4
check earlier_model $degrees -15.0 1e-9
lassign [vector_error 1.0 170.0 1.0 -170.0] decibels degrees
check across_half_turn $degrees -20.0 1e-9
must_fail zero_span {vector_error 0.0 0.0 1.0 0.0} "*zero half span*"

puts "sample table: a column, a garbled value and a missing column"
set table [write samples.csv "sample,code,iip2_untrimmed_dbm,iip2_trimmed_dbm\n1,31,84.5,110.2\n2,40,92.0,101.5\n"]
set column [sample_column $table iip2_trimmed_dbm]
check column_first [lindex $column 0] 110.2 0
check column_second [lindex $column 1] 101.5 0
must_fail garbled_sample {sample_column [write bad.csv "sample,iip2_trimmed_dbm\n1,nan\n"] iip2_trimmed_dbm} "*not a number*"
must_fail missing_column {sample_column $table iip2_other} "*no column iip2_other*"
must_fail missing_table {sample_column [file join $scratch none.csv] iip2_trimmed_dbm} "*missing*"

puts "logs: a command log's figures read, nan refused"
file mkdir [file join $scratch run]
write run/command.log "model_span_uv = 1.3948\nnoise line\nmodel_span_deg = -167.13\n"
set values [figures [file join $scratch run] command.log]
check log_span [dict get $values model_span_uv] 1.3948 0
check log_phase [dict get $values model_span_deg] -167.13 0
write run/bad.log "model_span_uv = nan\n"
must_fail log_nan {figures [file join $scratch run] bad.log} "*not a figure*"
must_fail log_missing {figures [file join $scratch run] none.log} "*missing*"

finish
