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

# Two tones with a differential IM2 phasor and a common-mode IM2 on top
proc im2_case {name differential degrees common} {
    global tone w1 w2 i1 i2 m2
    set a [expr {$tone * pow(10, 10 / 20.0)}]
    set half [expr {0.5 * $differential}]
    set radians [expr {$degrees * acos(-1) / 180.0}]
    return [write_case $name [dict create \
        rfd "$tone*cos($w1)+$tone*cos($w2)" \
        ifp "0.5*$a*cos($i1)+0.5*$a*cos($i2)+$half*cos($m2+$radians)+$common*cos($m2-0.5)+0.8" \
        ifn "-0.5*$a*cos($i1)-0.5*$a*cos($i2)-$half*cos($m2+$radians)+$common*cos($m2-0.5)+0.8"]]
}
set level [expr {20.0 * log10($tone * pow(10, 10 / 20.0))}]

puts "twotone: differential IM2 of 20 uV at +35 degrees under 100 uV common mode"
set figures [tones::twotone [tones::read_table [im2_case im2_plus 20e-6 35 100e-6]]]
check im2_plus_magnitude $figures im2_diff_uv 20.0 0.01
check im2_plus_phase $figures im2_diff_deg 35.0 0.05
check im2_plus_real $figures im2_diff_re_uv [expr {20.0 * cos(35 * acos(-1) / 180)}] 0.01
check im2_plus_imaginary $figures im2_diff_im_uv [expr {20.0 * sin(35 * acos(-1) / 180)}] 0.01
check im2_plus_iip2 $figures iip2_diff_dbm [expr {-20.0 + $level - 20.0 * log10(20e-6)}] 0.01

puts "twotone: the same IM2 with the sign reversed, 5 uV"
set figures [tones::twotone [tones::read_table [im2_case im2_minus -5e-6 35 100e-6]]]
check im2_minus_magnitude $figures im2_diff_uv 5.0 0.01
check im2_minus_phase $figures im2_diff_deg -145.0 0.1
check im2_minus_real $figures im2_diff_re_uv [expr {-5.0 * cos(35 * acos(-1) / 180)}] 0.01
check im2_minus_iip2 $figures iip2_diff_dbm [expr {-20.0 + $level - 20.0 * log10(5e-6)}] 0.01

puts "twotone: common-mode IM2 alone reads zero differentially"
set figures [tones::twotone [tones::read_table [im2_case im2_common 0 0 300e-6]]]
check im2_common_magnitude $figures im2_diff_uv 0.0 0.001

puts "twotone: the phase is referred to t = 0, whatever the window start"
set figures [tones::twotone [tones::read_table [write_case im2_late [dict create \
    rfd "$tone*cos($w1)+$tone*cos($w2)" \
    ifp "0.05*cos($i1)+0.05*cos($i2)+4e-6*cos($m2-1.2)" \
    ifn "-0.05*cos($i1)-0.05*cos($i2)-4e-6*cos($m2-1.2)"] 20001 5e-11 4.5e-7]]]
check im2_late_phase $figures im2_diff_deg [expr {-1.2 * 180 / acos(-1)}] 0.05
check im2_late_magnitude $figures im2_diff_uv 8.0 0.01

# Two tones with even and odd parts at 3 MHz, the drive sign given
proc polarity_case {name sign even even_degrees odd odd_degrees {count 20001}} {
    global tone w1 w2 i1 i2 m2
    set drive [expr {$sign * $tone}]
    set e [expr {0.5 * $even}]
    set o [expr {0.5 * $sign * $odd}]
    set ea [expr {$even_degrees * acos(-1) / 180.0}]
    set oa [expr {$odd_degrees * acos(-1) / 180.0}]
    return [write_case $name [dict create \
        rfd "$drive*cos($w1)+$drive*cos($w2)" \
        ifp "$sign*0.05*cos($i1)+$sign*0.05*cos($i2)+$e*cos($m2+$ea)+$o*cos($m2+$oa)+0.8" \
        ifn "-$sign*0.05*cos($i1)-$sign*0.05*cos($i2)-$e*cos($m2+$ea)-$o*cos($m2+$oa)+0.8"] $count]
}

puts "twotone: the inverted drive keeps the even part and cancels the odd part"
set upright [tones::read_table [polarity_case even_odd_up 1 6e-6 20 2e-6 100]]
set inverted [tones::read_table [polarity_case even_odd_down -1 6e-6 20 2e-6 100]]
set figures [tones::twotone $upright $inverted]
check even_magnitude $figures im2_diff_uv 6.0 0.01
check even_phase $figures im2_diff_deg 20.0 0.1
check odd_magnitude $figures im2_odd_uv 2.0 0.01
set figures [tones::twotone $inverted $upright]
check even_magnitude_swapped $figures im2_diff_uv 6.0 0.01
check odd_magnitude_swapped $figures im2_odd_uv 2.0 0.01
set figures [tones::twotone $upright]
check one_run_sum $figures im2_diff_uv [expr {hypot(6 * cos(0.349066) + 2 * cos(1.745329), 6 * sin(0.349066) + 2 * sin(1.745329))}] 0.01

puts "twotone: the command prints no differential IM2 from one run, and prints it from two"
proc printed {arguments} {
    global here
    set figures [dict create]
    foreach line [split [exec tclsh [file join $here .. benches tones.tcl] {*}$arguments] "\n"] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    return $figures
}
set one [printed [list twotone [file join $scratch even_odd_up.dat]]]
foreach key {im2_diff_uv im2_diff_deg iip2_diff_dbm} {
    if {[dict exists $one $key]} {
        incr failed
        lappend misses one_run_$key
        puts "FAIL one_run_$key: printed from one run"
    } else {
        incr passed
        puts "pass one_run_$key: left out"
    }
}
check one_run_gain_kept $one cg_db [dict get [tones::twotone $upright] cg_db] 0.001
set two [printed [list twotone [file join $scratch even_odd_up.dat] [file join $scratch even_odd_down.dat]]]
check two_runs_im2 $two im2_diff_uv 6.0 0.01

puts "twotone: a second run that is not inverted, or on another window, is refused"
must_fail not_inverted {tones::twotone $upright $upright} "*not carry the inverted RF drive*"
set longer [tones::read_table [polarity_case even_odd_long -1 6e-6 20 2e-6 100 40001]]
must_fail other_window {tones::twotone $upright $longer} "*another time window"
set path [write_case inverted_no_ifn [dict create rfd "-$tone*cos($w1)-$tone*cos($w2)" ifp "0.01*cos($i1)"]]
must_fail inverted_missing_vector {tones::twotone $upright [tones::read_table $path]} "vector 'ifn' is missing"

puts "trim: 6 uV before, 0.6 uV after, the odd part of the upright run taken off"
set trimmed [tones::read_table [polarity_case trimmed_up 1 0.6e-6 -70 2e-6 100]]
set figures [tones::trim $upright $inverted $trimmed]
check trim_before $figures im2_untrimmed_uv 6.0 0.01
check trim_after $figures im2_trimmed_uv 0.6 0.005
check trim_after_real $figures im2_trimmed_re_uv [expr {0.6 * cos(-70 * acos(-1) / 180)}] 0.005
check trim_gain $figures trim_gain_db 20.0 0.1

puts "trim: a trim that makes the IM2 worse reads a negative gain"
set worse [tones::read_table [polarity_case trimmed_worse 1 12e-6 20 2e-6 100]]
set figures [tones::trim $upright $inverted $worse]
check trim_loss $figures trim_gain_db [expr {-20.0 * log10(2.0)}] 0.05

puts "trim: a trimmed run on another window is refused"
must_fail trim_other_window {tones::trim $upright $inverted $longer} "*another time window"

puts "span: 6 uV at 20 degrees at the low code, 2 uV at 100 degrees at the high code"
set low [tones::read_table [polarity_case span_low 1 6e-6 20 1e-6 -40]]
set high [tones::read_table [polarity_case span_high 1 2e-6 100 1e-6 -40]]
set expected_re [expr {0.5 * (2 * cos(100 * $pi / 180) - 6 * cos(20 * $pi / 180))}]
set expected_im [expr {0.5 * (2 * sin(100 * $pi / 180) - 6 * sin(20 * $pi / 180))}]
set figures [tones::span $low $high]
check span_magnitude $figures half_span_uv [expr {hypot($expected_re, $expected_im)}] 0.005
check span_real $figures half_span_re_uv $expected_re 0.005
check span_imaginary $figures half_span_im_uv $expected_im 0.005
set figures [tones::span $high $low]
check span_swapped_real $figures half_span_re_uv [expr {-$expected_re}] 0.005
check span_swapped_magnitude $figures half_span_uv [expr {hypot($expected_re, $expected_im)}] 0.005

puts "span: a second run with the inverted drive, or on another window, is refused"
must_fail span_inverted {tones::span $low $inverted} "*not carry the same RF drive*"
must_fail span_other_window {tones::span $low $longer} "*another time window"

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
