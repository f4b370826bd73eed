#!/usr/bin/env tclsh
# Model bench tests

set here [file dirname [file normalize [info script]]]
cd [file join $here ..]
source model/bench.tcl
source [file join $here checks.tcl]
set scratch [file join [pwd] build tests model]
file delete -force $scratch
file mkdir $scratch

puts "header: typical and mismatch sections from a corner header"
set corner {* fast_hot
.lib /kit/cornerMOSlv.lib mos_ff
.lib /kit/cornerMOShv.lib mos_ff
.lib /kit/cornerRES.lib res_bcs
.lib /kit/cornerCAP.lib cap_bcs
.lib /kit/cornerHBT.lib hbt_bcs
.lib /kit/cornerDIO.lib dio_ff
.option seed=1 method=gear reltol=1e-4
.temp 125
.param vdd=2.625}
set mismatch [model::header $corner 0 1]
check corner_mismatch_hbt [regexp -line {^\.lib /kit/cornerHBT\.lib hbt_bcs_mismatch$} $mismatch] 1
check corner_mismatch_res [regexp -line {^\.lib /kit/cornerRES\.lib res_bcs_mismatch$} $mismatch] 1
check diode_unchanged [regexp -line {^\.lib /kit/cornerDIO\.lib dio_ff$} $mismatch] 1
check corner_temperature [regexp -line {^\.temp 125$} $mismatch] 1
set typical [model::header $corner 1 1]
check typical_mos [regexp -line {^\.lib /kit/cornerMOSlv\.lib mos_tt_mismatch$} $typical] 1
check typical_cap [regexp -line {^\.lib /kit/cornerCAP\.lib cap_typ_mismatch$} $typical] 1
check typical_temperature [regexp -line {^\.temp 27$} $typical] 1
check typical_supply [regexp -line {^\.param vdd=2\.5$} $typical] 1
check nominal_kept [regexp -line {^\.lib /kit/cornerHBT\.lib hbt_bcs$} [model::header $corner]] 1
must_fail header_without_hbt {model::header [string map {cornerHBT cornerXYZ} $corner]} "*no .lib line for the HBT*"

puts "sigmas_only: the bench parameter, unset, set and garbled"
unset -nocomplain ::env(SIGNOFF_SIGMAS_ONLY)
check sigmas_only_unset [model::sigmas_only] 0
set ::env(SIGNOFF_SIGMAS_ONLY) 1
check sigmas_only_set [model::sigmas_only] 1
set ::env(SIGNOFF_SIGMAS_ONLY) 1.0
check sigmas_only_float [model::sigmas_only] 1
set ::env(SIGNOFF_SIGMAS_ONLY) 0.0
check sigmas_only_zero [model::sigmas_only] 0
set ::env(SIGNOFF_SIGMAS_ONLY) 2
must_fail sigmas_only_two {model::sigmas_only} "*not 0 or 1*"
set ::env(SIGNOFF_SIGMAS_ONLY) yes
must_fail sigmas_only_garbled {model::sigmas_only} "*not 0 or 1*"
unset ::env(SIGNOFF_SIGMAS_ONLY)

puts "parts: each part of the copies with its own seed, copies numbered across parts"
set seeded [model::part_seed $mismatch 3]
check part_seed [regexp -line {^\.option seed=1003 method=gear reltol=1e-4$} $seeded] 1
check part_seed_other [regexp -line {^\.option seed=7002 } [model::part_seed [string map {seed=1 seed=7} $mismatch] 2]] 1
check part_seed_rest [string equal [string map {seed=1003 seed=1} $seeded] $mismatch] 1
must_fail part_no_seed {model::part_seed [string map {seed=1 x=1} $mismatch] 1} "*no seed option*"
set numbering [file join $scratch numbering]
foreach part {1 2 3 4} {
    set names {}
    set row 0.0
    for {set copy 1} {$copy <= 10} {incr copy} {
        lappend names cp$copy
        lappend row [expr {100 * $part + $copy}]
    }
    model::write_file [file join $numbering mismatch part$part quad.dat] " v-sweep [join $names]\n [join $row]"
}
set numbered [model::read_copies $numbering quad.dat]
check copies_forty [dict size $numbered] 40
check copy_first [dict get $numbered cp1] 101
check copy_tenth [dict get $numbered cp10] 110
check copy_second_part [dict get $numbered cp11] 201
check copy_last [dict get $numbered cp40] 410
file delete [file join $numbering mismatch part3 quad.dat]
must_fail copies_missing_part {model::read_copies $numbering quad.dat} "*cannot read*part3*quad.dat*"
set decks [model::copy_decks [file join $scratch written] corner $mismatch /cells.spice]
check copy_decks_four [llength $decks] 4
set deck [model::read_file [file join [lindex $decks 1] deck.sp]]
check copy_deck_seed [regexp -line {^\.option seed=1002 } $deck] 1
check copy_deck_plain [regexp -line "^\\.include [file join [pwd] benches model_copies.sp]\$" $deck] 1

puts "fit: transconductance and third order of a known cubic"
set inputs {}
set outputs {}
foreach step {-4 -3 -2 -1 0 1 2 3 4} {
    set v [expr {0.025 * $step}]
    lappend inputs $v
    lappend outputs [expr {8.5e-3 * ($v - 2.0 * $v**3)}]
}
lassign [model::fit_odd $inputs $outputs] gm alpha3
check fit_gm $gm 8.5e-3 1e-9
check fit_alpha3 $alpha3 -2.0 1e-6
set reversed {}
foreach value $outputs {
    lappend reversed [expr {-$value}]
}
must_fail fit_negative {model::fit_odd $inputs $reversed} "*not positive*"
must_fail fit_short {model::fit_odd {0.1 0.2} {1 2}} "*at least four points*"

puts "alpha2: from a single-ended IIP2 of +34 dBm"
check alpha2_34dbm [model::alpha2_from_iip2 34.0] 0.040168 2e-6
check alpha2_scales [expr {[model::alpha2_from_iip2 28.0] / [model::alpha2_from_iip2 34.0]}] 1.995262 1e-5

puts "phase: sign and angle of the second-order current, both ways"
lassign [model::second_order_phase -160.0 1.0] sign phase
check phase_falling_sign $sign 1
check phase_falling_angle $phase 21.0 1e-9
lassign [model::second_order_phase 20.0 1.0] sign phase
check phase_rising_sign $sign -1
check phase_rising_angle $phase 21.0 1e-9
lassign [model::second_order_phase 170.0 0.0] sign phase
check phase_near_180_sign $sign 1
check phase_near_180_angle $phase -10.0 1e-9

puts "sigma: known spread, zero spread refused"
check sigma_known [model::sigma {1 2 3 4}] 1.2909944 1e-6
check sigma_order [model::sigma {4 1 3 2}] 1.2909944 1e-6
must_fail sigma_zero {model::sigma {0.5 0.5 0.5}} "*zero*"
must_fail sigma_single {model::sigma {0.5}} "*at least two*"

puts "rank: the eleventh lowest of unequal values in either order"
set values {}
for {set index 1} {$index <= 200} {incr index} {
    lappend values [expr {50.0 + 0.1 * $index}]
}
check rank_rising [model::lowest $values 11] 51.1 1e-9
check rank_falling [model::lowest [lreverse $values] 11] 51.1 1e-9
must_fail rank_short {model::lowest {1 2 3} 11} "*only 3 values*"

puts "draws: seeded, centred and of unit spread"
set first [model::normals 4000 868]
set second [model::normals 4000 868]
check draws_repeat [expr {$first eq $second}] 1
check draws_mean [expr {[tcl::mathop::+ {*}$first] / 4000.0}] 0.0 0.05
check draws_sigma [model::sigma $first] 1.0 0.05
check draws_other_seed [expr {$first eq [model::normals 4000 869]}] 0

puts "iip2 and gain: a known output"
set input [list 0.0316228 0.0316228]
set bins [list 1e-6 0.0 0.1 0.0 0.0 0.1]
check iip2_known [model::iip2 $input $bins] 80.0 0.01
check iip2_phase_free [model::iip2 $input [list 0.0 -1e-6 0.0 0.1 0.1 0.0]] 80.0 0.01
check gain_lower_tone [model::gain $input [list 0.0 0.0 0.1 0.0 0.05 0.0]] [expr {20.0 * log10(0.05 / 0.0316228)}] 1e-6
check gain_lower_first [model::gain $input [list 0.0 0.0 0.05 0.0 0.1 0.0]] [expr {20.0 * log10(0.05 / 0.0316228)}] 1e-6

puts "half span: from code 0 to code 63"
lassign [model::half_span {1e-6 0.0} {-1e-6 0.0}] magnitude angle
check span_magnitude $magnitude 1.0 1e-9
check span_angle $angle 180.0 1e-9
lassign [model::half_span {0.0 -1e-6} {0.0 1e-6}] magnitude angle
check span_up_angle $angle 90.0 1e-9

puts "session log: complete, garbled and short"
set model::samples 2
proc session_log {name lines} {
    global scratch
    set path [file join $scratch $name.log]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
set lines {"code 1 31" "code 2 40"}
foreach label {typical held fixed} {
    lappend lines "$label input 0.0316 0.0316" "$label single 1e-4 0 0.06 0 0.06 0"
    foreach instance {1 2 3 4 5} {
        lappend lines "$label $instance 1e-6 2e-7 -0.119 0.001 -0.119 0.002"
    }
}
set results [model::parse_session [session_log good $lines]]
check session_code [dict get $results code 2] 40
check session_bin [lindex [dict get $results held 3] 1] 2e-7 0
must_fail session_garbled {model::parse_session [session_log garbled [lreplace $lines 4 4 "typical 1 1e-6 nan -0.1 0 -0.1 0"]]} "*not a number*"
must_fail session_short {model::parse_session [session_log short [lrange $lines 0 end-1]]} "*no fixed line for instance 5*"
must_fail session_no_code {model::parse_session [session_log nocode [lrange $lines 1 end]]} "*no code for sample 1*"
must_fail session_missing {model::parse_session [file join $scratch none.log]} "*cannot read*"
set typical_held [lsearch -all -inline -not -glob $lines "fixed *"]
set results [model::parse_session [session_log two_runs $typical_held] {typical held}]
check session_two_runs [lindex [dict get $results typical 5] 4] -0.119 0
must_fail session_two_runs_all {model::parse_session [session_log two_runs_all $typical_held]} "*no fixed line for instance 1*"
must_fail session_held_missing {model::parse_session [session_log typical_only [lsearch -all -inline -glob $lines "typical *"]] {typical held}} "*no held line for instance 1*"
set model::samples 200

puts "phasor lines: ngspice reads a known 3 MHz phasor"
set deck "* Phasor check\nB1 X 0 V = 0.5 + 2e-6*cos(2*pi*3e6*time + pi/6) + 0.1*cos(2*pi*2e6*time) + 0.02*sin(2*pi*5e6*time)\n"
append deck "R1 X 0 1k\n.tran 10p 1.1u 0.1u 10p\n.control\nset numdgt=10\nrun\n"
append deck "let tw = time\[0,99999\]\n[model::dft_lines b3 3e6][model::dft_lines b2 2e6][model::dft_lines b5 5e6]"
append deck "let d = v(X)\[0,99999\]\n[model::phasor_lines x d]"
append deck "echo \"bins \$&x_b3_r \$&x_b3_i \$&x_b2_r \$&x_b2_i \$&x_b5_r \$&x_b5_i\"\nquit 0\n.endc\n.end"
model::write_file [file join $scratch phasor deck.sp] $deck
model::simulate [list [file join $scratch phasor]]
set handle [open [file join $scratch phasor deck.log]]
regexp -line {^bins (.*)$} [read $handle] -> bins
close $handle
lassign $bins r3 i3 r2 i2 r5 i5
check phasor_3_real $r3 [expr {2e-6 * cos(acos(-1) / 6)}] 1e-9
check phasor_3_imaginary $i3 [expr {2e-6 * sin(acos(-1) / 6)}] 1e-9
check phasor_2_real $r2 0.1 1e-6
check phasor_5_imaginary $i5 -0.02 1e-6

puts "bench decks: a plain deck on the header and the cells"
set folder [model::bench_deck [file join $scratch wrapped] "LO" "* header" /cells.spice benches/lo.sp]
set wrapped [model::read_file [file join $folder deck.sp]]
check wrapped_title [string match "\* LO\n\* header\n*" $wrapped] 1
check wrapped_netlist [regexp -line {^\.include /cells\.spice$} $wrapped] 1
check wrapped_deck [regexp -line "^\\.include [file join [pwd] benches lo.sp]\$" $wrapped] 1
check wrapped_end [string match "*\n.end\n" $wrapped] 1

puts "committed decks: the pair and the one-mixer run write the LO for the model"
foreach {name deck node} {pair benches/twotone_pair.sp xa twotone benches/twotone.sp xdut} {
    set text [model::read_file $deck]
    check ${name}_lo_saved [regexp -line "^\\.save .* v\\($node\\.BP\\) v\\($node\\.BN\\)" $text] 1
    check ${name}_lo_linearized [regexp -line "^linearize .* v\\($node\\.BP\\) v\\($node\\.BN\\)\$" $text] 1
    check ${name}_lo_written [regexp -line {^wrdata lo\.dat lod$} $text] 1
}

puts "log figures: read by name, garbled or absent refused"
model::write_file [file join $scratch figures.log] "a_lo_v = 0.4012\nxa_lo_low_v = 9\na_lo_low_v = 0.3815\na_lo_low_v_extra = 7"
check log_low [model::log_figure [file join $scratch figures.log] a_lo_low_v] 0.3815 1e-9
check log_nominal [model::log_figure [file join $scratch figures.log] a_lo_v] 0.4012 1e-9
model::write_file [file join $scratch nan.log] "a_lo_low_v = nan"
must_fail log_nan {model::log_figure [file join $scratch nan.log] a_lo_low_v} "*is 'nan', not a number"
must_fail log_absent {model::log_figure [file join $scratch figures.log] a_lo_high_v} "*prints no a_lo_high_v"

puts "tables: a DC table read by its scale, a garbled, missing or other table refused"
model::write_file [file join $scratch sweep.dat] " v-sweep ip\n 0.0 1e-3\n 1.0 2e-3"
check table_scale [lindex [dict get [tones::read_table [file join $scratch sweep.dat] v-sweep] ip] 1] 2e-3
must_fail table_time {tones::read_table [file join $scratch sweep.dat]} "*first column is 'v-sweep', not time*"
model::write_file [file join $scratch table.dat] " v-sweep ip\n 0.0 1e-3\n 1.0 inf"
must_fail table_inf {tones::read_table [file join $scratch table.dat] v-sweep} "*'inf' is not a number*"
model::write_file [file join $scratch short.dat] " v-sweep ip\n 0.0"
must_fail table_short {tones::read_table [file join $scratch short.dat] v-sweep} "*1 fields, expected 2*"
must_fail table_missing {tones::read_table [file join $scratch none.dat] v-sweep} "*cannot read*"

puts "mismatch: block copies under the nominal and the mismatch header"
set init [file join $scratch init]
file mkdir $init
set lines {"set num_threads=1"}
foreach library [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi] {
    lappend lines "osdi $library"
}
model::write_file [file join $init .spiceinit] [join $lines \n]
set ::env(SPICE_USERINIT_DIR) $init
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set nominal "* tt\n"
foreach {file section} {cornerMOSlv mos_tt cornerMOShv mos_tt cornerRES res_typ cornerCAP cap_typ cornerHBT hbt_typ cornerDIO dio_tt} {
    append nominal ".lib $models/$file.lib $section\n"
}
append nominal ".option seed=1\n.temp 27\n.param vdd=2.5"
set cells [file join $scratch cells.spice]
set text {}
foreach cell {mixer_bias mixer_gm mixer_lo_buffer mixer_replica mixer_core} {
    append text [model::read_file cells/$cell.spice] \n
}
model::write_file $cells $text
set model::parts 2
foreach {name header} [list nominal $nominal mismatch [model::header $nominal 0 1]] {
    model::simulate [model::copy_decks [file join $scratch $name] $name $header $cells]
}
must_fail nominal_header {model::mismatch_sigmas [file join $scratch nominal] 27.0} "*sigma of 40 samples is zero*"
set sigmas [model::mismatch_sigmas [file join $scratch mismatch] 27.0]
check mismatch_offset_drawn [expr {[dict get $sigmas dvbe] > 1e-5 && [dict get $sigmas dvbe] < 1e-2}] 1
check mismatch_load_drawn [expr {[dict get $sigmas dr] > 1e-5 && [dict get $sigmas dr] < 1e-2}] 1
check mismatch_gm_drawn [expr {[dict get $sigmas dgm] > 1e-6 && [dict get $sigmas dgm] < 1e-2}] 1
set quad [model::read_copies [file join $scratch mismatch] quad.dat]
check parts_drawn_apart [expr {[lindex [dict get $quad cp1] 0] != [lindex [dict get $quad cp11] 0]}] 1
file delete [file join $scratch mismatch mismatch part2 gm.dat]
must_fail parts_missing_table {model::mismatch_sigmas [file join $scratch mismatch] 27.0} "*cannot read*part2*gm.dat*"
set model::parts 4

puts "trim pins: the code as a parameter and as a swept node give the code's bits"
set deck "* Trim pins\n.param vdd=2.5\n.include [file join [pwd] benches trim_pins.inc]\n"
append deck "Xfixed F5 F4 F3 F2 F1 F0 trim_pins code=37\nVcode CODE 0 0\nXswept CODE S5 S4 S3 S2 S1 S0 trim_pins_swept\n"
foreach pin {F5 F4 F3 F2 F1 F0 S5 S4 S3 S2 S1 S0} {
    append deck "R$pin $pin 0 1k\n"
}
append deck ".control\nset wr_singlescale\nset wr_vecnames\nop\n"
append deck "echo \"fixed \$&v(F5) \$&v(F4) \$&v(F3) \$&v(F2) \$&v(F1) \$&v(F0)\"\n"
append deck "dc vcode 0 63 1\nwrdata swept.dat v(S5) v(S4) v(S3) v(S2) v(S1) v(S0)\n.endc\n.end"
model::write_file [file join $scratch trim deck.sp] $deck
model::simulate [list [file join $scratch trim]]
check trim_pins_fixed [regexp -line {^fixed 2\.5 0 0 2\.5 0 2\.5$} [model::read_file [file join $scratch trim deck.log]]] 1
set swept [tones::read_table [file join $scratch trim swept.dat] v-sweep]
set wrong 0
for {set code 0} {$code < 64} {incr code} {
    foreach pin {5 4 3 2 1 0} {
        if {[lindex [dict get $swept "v(S$pin)"] $code] != 2.5 * (($code >> $pin) & 1)} {
            incr wrong
        }
    }
}
check trim_pins_swept_codes $wrong 0

finish
