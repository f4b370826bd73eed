#!/usr/bin/env tclsh
# Tone measurement tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tones.tcl]

set passed 0
set failed 0
set misses {}

# Cases known to fail, printed as misses without failing the run
set listed_misses {}
set scratch [file join [pwd] build tests tones]
file mkdir $scratch
set pi [expr {acos(-1)}]

# Write a uniformly sampled table from column expressions in t
proc write_case {name columns {count 20001} {step 5e-11} {start 3e-7}} {
    global scratch pi
    set path [file join $scratch $name.dat]
    set handle [open $path w]
    puts $handle "time [dict keys $columns]"
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$start + $index * $step}]
        set row [format %.10e $t]
        dict for {column formula} $columns {
            append row " " [format %.10e [expr $formula]]
        }
        puts $handle $row
    }
    close $handle
    return $path
}

proc check {name figures key expected tolerance} {
    global passed failed misses
    set value [dict get $figures $key]
    if {abs($value - $expected) <= $tolerance} {
        incr passed
        puts "pass $name: $key = [format %.4f $value] (expected $expected)"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL $name: $key = [format %.4f $value], expected $expected within $tolerance"
    }
}

proc must_fail {name script pattern} {
    global passed failed misses
    if {[catch {uplevel #0 $script} message]} {
        if {[string match $pattern $message]} {
            incr passed
            puts "pass $name: refused ($message)"
            return
        }
        incr failed
        lappend misses $name
        puts "FAIL $name: refused for the wrong reason ($message)"
        return
    }
    incr failed
    lappend misses $name
    puts "FAIL $name: accepted a bad input"
}

# Amplitudes for -20 dBm per tone in 50 ohm
set tone [expr {sqrt(2 * 50 * 1e-5)}]
set w1 "2*\$pi*870e6*\$t"
set w2 "2*\$pi*873e6*\$t"
set i1 "2*\$pi*2e6*\$t"
set i2 "2*\$pi*5e6*\$t"
set m2 "2*\$pi*3e6*\$t"
set m3l "2*\$pi*1e6*\$t"
set m3h "2*\$pi*8e6*\$t"

puts "gain: one tone, 10 dB"
set path [write_case gain [dict create \
    rfd "0.01*cos($w1)" \
    ifp "0.5*0.0316228*cos($i1+0.3)+0.9" \
    ifn "-0.5*0.0316228*cos($i1+0.3)+0.9"]]
set figures [tones::gain [tones::read_table $path]]
check gain_known $figures cg_db 10.0 0.01
check gain_input $figures pin_dbm -30.0 0.01

puts "gain: outputs in phase carry no differential signal"
set path [write_case gain_common [dict create \
    rfd "0.01*cos($w1)" \
    ifp "0.0316228*cos($i1)+0.9" \
    ifn "0.0316228*cos($i1)+0.9+1e-6*cos($i1)"]]
set figures [tones::gain [tones::read_table $path]]
check gain_sign $figures cg_db -80.0 0.1

# Two tones: IFP has IM2 60 dB under its tones, IFN 50 dB under
proc twotone_case {name gain1 gain2 im2p im2n im3l im3h} {
    global tone w1 w2 i1 i2 m2 m3l m3h
    set a1 [expr {$tone * pow(10, $gain1 / 20.0)}]
    set a2 [expr {$tone * pow(10, $gain2 / 20.0)}]
    return [write_case $name [dict create \
        rfd "$tone*cos($w1)+$tone*cos($w2+1.1)" \
        ifp "0.5*$a1*cos($i1)+0.5*$a2*cos($i2+0.7)+$im2p*cos($m2+0.2)+0.5*$im3l*cos($m3l)+0.5*$im3h*cos($m3h)+0.8" \
        ifn "-0.5*$a1*cos($i1)-0.5*$a2*cos($i2+0.7)+$im2n*cos($m2-0.4)-0.5*$im3l*cos($m3l)-0.5*$im3h*cos($m3h)+0.8"]]
}

puts "twotone: IFP worse in IIP2, 1 MHz worse in IIP3"
set a [expr {$tone * pow(10, 10 / 20.0)}]
set path [twotone_case twotone_a 10 9 [expr {0.5 * $a * 1e-2}] [expr {0.5 * $a * 1e-3}] [expr {$a * 1e-2}] [expr {$a * 1e-3}]]
set figures [tones::twotone [tones::read_table $path]]
check twotone_a_pin $figures pin_dbm -20.0 0.01
check twotone_a_gain $figures cg_db 9.0 0.01
check twotone_a_iip2 $figures iip2_se_dbm 19.5 0.05
check twotone_a_iip2_n $figures iip2_n_dbm 39.5 0.05
check twotone_a_iip3 $figures iip3_dbm -0.25 0.05
check twotone_a_iip3_high $figures iip3_high_dbm 9.75 0.05

puts "twotone: IFN worse in IIP2, 8 MHz worse in IIP3, first tone lower in gain"
set path [twotone_case twotone_b 8 10 [expr {0.5 * $a * 1e-3}] [expr {0.5 * $a * 1e-2}] [expr {$a * 1e-3}] [expr {$a * 1e-2}]]
set figures [tones::twotone [tones::read_table $path]]
check twotone_b_gain $figures cg_db 8.0 0.01
check twotone_b_iip2 $figures iip2_se_dbm 19.0 0.05
check twotone_b_iip2_p $figures iip2_p_dbm 39.0 0.05
check twotone_b_iip3 $figures iip3_dbm -0.5 0.05
check twotone_b_iip3_low $figures iip3_low_dbm 9.5 0.05

puts "twotone: IM2 read at 3 MHz, not at a tone"
set path [write_case twotone_im2 [dict create \
    rfd "$tone*cos($w1)+$tone*cos($w2)" \
    ifp "0.05*cos($i1)+0.05*cos($i2)+5e-5*cos($m2)+1e-5*cos($m3l)+1e-5*cos($m3h)" \
    ifn "-0.05*cos($i1)-0.05*cos($i2)+5e-5*cos($m2)-1e-5*cos($m3l)-1e-5*cos($m3h)"]]
set figures [tones::twotone [tones::read_table $path]]
check twotone_im2_iip2 $figures iip2_se_dbm 40.0 0.05

puts "bad inputs"
must_fail missing_file {tones::read_table [file join $scratch absent.dat]} "cannot read*"
must_fail garbled {tones::read_table [file join $here cases garbled.dat]} "*is not a number"
must_fail short_row {tones::read_table [file join $here cases short_row.dat]} "*fields, expected*"
must_fail no_time {tones::read_table [file join $here cases no_time.dat]} "*not time"
must_fail empty {tones::read_table [file join $here cases empty.dat]} "*no samples"
set path [write_case no_ifn [dict create rfd "0.01*cos($w1)" ifp "0.01*cos($i1)"]]
must_fail missing_vector {tones::gain [tones::read_table $path]} "vector 'ifn' is missing"
set path [write_case short_window [dict create rfd "0.01*cos($w1)" ifp "0.01*cos($i1)" ifn "0"] 501 5e-11]
must_fail short_window {tones::gain [tones::read_table $path]} "only 501 samples*"
set path [write_case odd_window [dict create rfd "0.01*cos($w1)" ifp "0.01*cos($i1)" ifn "0"] 15001 5e-11]
must_fail odd_window {tones::gain [tones::read_table $path]} "*not a whole number"
set path [write_case coarse [dict create rfd "0.01*cos($w1)" ifp "0.01*cos($i1)" ifn "0"] 1201 1e-9]
must_fail above_nyquist {tones::gain [tones::read_table $path]} "*above the Nyquist*"
set path [file join $scratch uneven.dat]
set source [open [file join $scratch gain.dat] r]
set lines [split [string trim [read $source]] "\n"]
close $source
lset lines 100 [regsub {^\S+} [lindex $lines 100] [format %.10e [expr {3e-7 + 98.5 * 5e-11}]]]
set handle [open $path w]
puts $handle [join $lines "\n"]
close $handle
must_fail uneven_time {tones::gain [tones::read_table $path]} "*off the uniform grid"
set path [write_case silent [dict create rfd "0.01*cos($w1)" ifp "0" ifn "0"]]
must_fail zero_output {tones::gain [tones::read_table $path]} "*zero amplitude"

set unlisted {}
foreach name $misses {
    if {$name in $listed_misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
