# Mixer model bench

package require Tcl 8.6

namespace eval model {
    variable root [pwd]
    variable samples 200
    variable draw_seed 868
    variable source_ohm 50.0
    variable rf_dbm -20.0
    variable lo_hz 868e6
    variable tone1_hz 870e6
    variable tone2_hz 873e6
    variable step 10e-12
    variable settle 100e-9
    variable window 1e-6
    variable rank 11
    variable balanced_code 32
    variable typical_alo 0.40
}

source [file join $model::root benches tones.tcl]
source [file join $model::root model blocks.tcl]

# Block parameters

# Relative second-order coefficient from the single-ended IIP2,
# iip2_SE = 1/(pi eta alpha2') with eta = 0.5, iip2 the peak pin voltage per tone
proc model::alpha2_from_iip2 {iip2_dbm} {
    variable source_ohm
    set amplitude [expr {sqrt(2.0 * $source_ohm * 1e-3 * pow(10.0, $iip2_dbm / 10.0))}]
    return [expr {1.0 / (acos(-1) * 0.5 * $amplitude)}]
}

# Phase of the second-order current from the common-mode IM2 at the outputs
# The outputs fall as the current rises, and the load pole lags, so both come off
# the measured phase; a phase beyond 90 degrees turns the sign of alpha2'.
proc model::second_order_phase {output_deg pole_deg} {
    set phase [expr {$output_deg - 180.0 + $pole_deg}]
    set phase [expr {$phase - 360.0 * round($phase / 360.0)}]
    if {$phase > 90.0} {
        return [list -1 [expr {$phase - 180.0}]]
    } elseif {$phase <= -90.0} {
        return [list -1 [expr {$phase + 180.0}]]
    }
    return [list 1 $phase]
}

# Parameters of one part from its block runs
proc model::block_parameters {folder temperature} {
    set values [measure_blocks $folder]
    set pole_deg [expr {atan(2.0 * acos(-1) * 3e6 * [dict get $values rl] * 1e-12) * 180.0 / acos(-1)}]
    lassign [second_order_phase [dict get $values im2_common_deg] $pole_deg] sign phase
    return [dict merge $values [dict create alpha2 [expr {$sign * [alpha2_from_iip2 [dict get $values iip2_se_dbm]]}] \
        phi2 $phase temp_c $temperature]]
}

# The model session
# Instances 1 to N are the samples, then the nominal model at codes 32, 0 and 63.

proc model::dft_lines {name frequency} {
    return "let ${name}_c = cos(2*pi*$frequency*tw)\nlet ${name}_s = sin(2*pi*$frequency*tw)\n"
}

proc model::phasor_lines {prefix vector} {
    set text {}
    foreach bin {b3 b2 b5} {
        append text "let ${prefix}_${bin}_r = 2*mean(${vector}*${bin}_c)\nlet ${prefix}_${bin}_i = -2*mean(${vector}*${bin}_s)\n"
    }
    return $text
}

proc model::difference_line {instance last} {
    return "let d = v(IFP$instance)\[0,$last\] - v(IFN$instance)\[0,$last\]\n"
}

# At the typical corner the run with every code at 32 would repeat the first
# run, so fixed is 0 there and the first run stands for it.
proc model::session_deck {typical corner draws sigmas_typical sigmas_corner {fixed 1}} {
    foreach name {samples step settle window rf_dbm lo_hz tone1_hz tone2_hz balanced_code} {
        variable $name
    }
    set total [expr {$samples + 3}]
    set nominal [expr {$samples + 1}]
    set points [expr {round($window / $step) + 1}]
    set last [expr {$points - 2}]
    set table_typical [dict get $typical table]
    set table_corner [dict get $corner table]

    # Sources and instances
    set deck "* Model samples\n.param rf_amp=[expr {sqrt(0.1 * pow(10.0, $rf_dbm / 10.0))}]\n"
    append deck "Vrfp1 RFSP1 0 sin(0 {rf_amp} $tone1_hz)\nVrfp2 RFSP RFSP1 sin(0 {rf_amp} $tone2_hz)\n"
    append deck "Vrfn1 RFSN1 0 sin(0 {-rf_amp} $tone1_hz)\nVrfn2 RFSN RFSN1 sin(0 {-rf_amp} $tone2_hz)\n"
    append deck "Vlo LO 0 sin(0 1 $lo_hz)\n.model mixer_sample mixer_model it=0"
    append deck [join [lmap name {gm alpha2 alpha3 phi2 alo rl temp_c} {string cat " $name=" [dict get $typical $name]}] ""]\n
    set saves "v(RFP$total) v(RFN$total)"
    for {set instance 1} {$instance <= $total} {incr instance} {
        if {$instance <= $samples} {
            lassign [lindex $draws [expr {$instance - 1}]] zp zn zr zg
            set values [format "dvbe_p=%.6e dvbe_n=%.6e dr=%.6e dgm=%.6e trim=%.8e" \
                [expr {$zp * [dict get $sigmas_typical dvbe]}] [expr {$zn * [dict get $sigmas_typical dvbe]}] \
                [expr {$zr * [dict get $sigmas_typical dr]}] [expr {$zg * [dict get $sigmas_typical dgm]}] \
                [lindex $table_typical $balanced_code]]
        } else {
            set code [lindex [list $balanced_code 0 63] [expr {$instance - $nominal}]]
            set values [format "trim=%.8e" [lindex $table_typical $code]]
        }
        append deck "Rp$instance RFSP RFP$instance 25\nRn$instance RFSN RFN$instance 25\n"
        append deck "N$instance RFP$instance RFN$instance LO IFP$instance IFN$instance mixer_sample $values\n"
        append deck "Cp$instance IFP$instance 0 1p\nCn$instance IFN$instance 0 1p\n"
        append saves " v(IFP$instance) v(IFN$instance)"
    }
    append deck ".save $saves\n.options reltol=1e-6 abstol=1e-15 vntol=1e-10 trtol=1000\n"
    append deck ".tran $step [expr {$settle + $window}] $settle $step\n"

    # Analysis of one run: grid check, bins, a line per instance
    set analysis "let count = length(time)\nif count <> $points\n  echo \"model_error time steps \$&count, not $points\"\n  quit 1\nend\n"
    append analysis "let tw = time\[0,$last\]\n"
    append analysis [dft_lines b3 3e6][dft_lines b2 2e6][dft_lines b5 5e6][dft_lines t1 $tone1_hz][dft_lines t2 $tone2_hz]
    append analysis "let rfd = v(RFP$total)\[0,$last\] - v(RFN$total)\[0,$last\]\n"
    append analysis "let t1_a = 2*sqrt(mean(rfd*t1_c)^2 + mean(rfd*t1_s)^2)\n"
    append analysis "let t2_a = 2*sqrt(mean(rfd*t2_c)^2 + mean(rfd*t2_s)^2)\n"
    append analysis "echo \"RUN input \$&t1_a \$&t2_a\"\n"
    append analysis "let e = v(IFP$nominal)\[0,$last\]\n[phasor_lines y e]"
    append analysis "echo \"RUN single \$&y_b3_r \$&y_b3_i \$&y_b2_r \$&y_b2_i \$&y_b5_r \$&y_b5_i\"\n"
    for {set instance 1} {$instance <= $total} {incr instance} {
        append analysis [difference_line $instance $last][phasor_lines x d]
        append analysis "echo \"RUN $instance \$&x_b3_r \$&x_b3_i \$&x_b2_r \$&x_b2_i \$&x_b5_r \$&x_b5_i\"\n"
    }
    append deck ".control\nset numdgt=10\nrun\n[string map {RUN typical} $analysis]"

    # Choose each code at typical from its phasor and the trim table
    append deck "let table_typical = vector(64)\nlet table_corner = vector(64)\nlet codes = vector(64)\n"
    for {set code 0} {$code < 64} {incr code} {
        append deck [format "let table_typical\[%d\] = %.10e\nlet table_corner\[%d\] = %.10e\n" \
            $code [lindex $table_typical $code] $code [lindex $table_corner $code]]
    }
    append deck [difference_line [expr {$samples + 2}] $last][phasor_lines low d]
    append deck [difference_line $total $last][phasor_lines high d]
    append deck "let span = table_typical\[63\] - table_typical\[0\]\n"
    append deck "let slope_r = (high_b3_r - low_b3_r)/span\nlet slope_i = (high_b3_i - low_b3_i)/span\n"
    append deck "let slope_2 = slope_r^2 + slope_i^2\n"
    for {set instance 1} {$instance <= $samples} {incr instance} {
        append deck [difference_line $instance $last]
        append deck "let im_r = 2*mean(d*b3_c)\nlet im_i = -2*mean(d*b3_s)\n"
        append deck "let target = table_typical\[$balanced_code\] - (im_r*slope_r + im_i*slope_i)/slope_2\n"
        append deck "let distance = abs(table_typical - target)\n"
        append deck "let code = vecmax((distance le vecmin(distance))*codes)\n"
        append deck "echo \"code $instance \$&code\"\n"
        append deck "let trim = table_corner\[code\]\nalter n$instance trim = \$&trim\n"
    }
    append deck "destroy all\n[session_corner $corner $draws $sigmas_corner $analysis $fixed].endc\n.end"
    return $deck
}

# Held runs at the corner, with the codes chosen at typical, then every code at 32
# altermod takes only the first of a list, so each parameter has its own line.
proc model::session_corner {corner draws sigmas analysis {fixed 1}} {
    variable samples
    variable balanced_code
    set table [dict get $corner table]
    set text [join [lmap name {gm alpha2 alpha3 phi2 alo rl temp_c} {
        string cat "altermod mixer_sample $name = " [dict get $corner $name]
    }] \n]\n
    for {set instance 1} {$instance <= $samples} {incr instance} {
        lassign [lindex $draws [expr {$instance - 1}]] zp zn zr zg
        foreach name {dvbe_p dvbe_n dr dgm} number [list $zp $zn $zr $zg] sigma {dvbe dvbe dr dgm} {
            append text [format "alter n%d %s = %.6e\n" $instance $name [expr {$number * [dict get $sigmas $sigma]}]]
        }
    }
    foreach instance [list [expr {$samples + 1}] [expr {$samples + 2}] [expr {$samples + 3}]] \
        code [list $balanced_code 0 63] {
        append text [format "alter n%d trim = %.10e\n" $instance [lindex $table $code]]
    }
    append text "run\n[string map {RUN held} $analysis]"
    if {!$fixed} {
        return "${text}quit 0\n"
    }
    append text "destroy all\n"
    for {set instance 1} {$instance <= $samples} {incr instance} {
        append text [format "alter n%d trim = %.10e\n" $instance [lindex $table $balanced_code]]
    }
    return "${text}run\n[string map {RUN fixed} $analysis]quit 0\n"
}

# Read the session's lines per label and instance, and each sample's code
proc model::parse_session {path {labels {typical held fixed}}} {
    variable samples
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set result [dict create]
    foreach line [split [read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set label [lindex $fields 0]
        if {$label in {typical held fixed} && ([llength $fields] == 8 || [lindex $fields 1] in {input single})} {
            dict set result $label [lindex $fields 1] [lrange $fields 2 end]
        } elseif {$label eq "code" && [llength $fields] == 3} {
            dict set result code [lindex $fields 1] [expr {int(round([lindex $fields 2]))}]
        }
    }
    foreach label $labels {
        for {set instance 1} {$instance <= $samples + 3} {incr instance} {
            if {![dict exists $result $label $instance]} {
                error "$path has no $label line for instance $instance"
            }
        }
        foreach part {input single} {
            if {![dict exists $result $label $part]} {
                error "$path has no $label $part line"
            }
        }
    }
    for {set instance 1} {$instance <= $samples} {incr instance} {
        if {![dict exists $result code $instance]} {
            error "$path has no code for sample $instance"
        }
    }
    dict for {label entries} $result {
        dict for {key values} $entries {
            foreach value $values {
                if {![finite $value]} {
                    error "$path: $label $key holds '$value', not a number"
                }
            }
        }
    }
    return $result
}

# Figures of the session

# Pick the value of a given rank from the lowest
proc model::lowest {values rank} {
    if {[llength $values] < $rank} {
        error "only [llength $values] values for rank $rank"
    }
    return [lindex [lsort -real $values] [expr {$rank - 1}]]
}

# Draw seeded standard normal numbers (Box-Muller on a fixed generator)
proc model::normals {count seed} {
    expr {srand($seed)}
    set result {}
    while {[llength $result] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * acos(-1) * rand()}]
        lappend result [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $result 0 [expr {$count - 1}]]
}

# IIP2 from the input tones and one instance's bins
proc model::iip2 {input bins} {
    lassign $input first second
    lassign $bins r3 i3 r2 i2 r5 i5
    set pin [expr {([tones::dbm $first] + [tones::dbm $second]) / 2.0}]
    set fundamental [expr {([tones::db [expr {hypot($r2, $i2)}]] + [tones::db [expr {hypot($r5, $i5)}]]) / 2.0}]
    return [expr {$pin + $fundamental - [tones::db [expr {hypot($r3, $i3)}]]}]
}

proc model::gain {input bins} {
    lassign $input first second
    lassign $bins r3 i3 r2 i2 r5 i5
    return [expr {min([tones::db [expr {hypot($r2, $i2) / $first}]], [tones::db [expr {hypot($r5, $i5) / $second}]])}]
}

# Half the change of the differential IM2 from code 0 to code 63, in uV and degrees
proc model::half_span {low high} {
    set real [expr {0.5e6 * ([lindex $high 0] - [lindex $low 0])}]
    set imaginary [expr {0.5e6 * ([lindex $high 1] - [lindex $low 1])}]
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]]
}

proc model::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

proc model::main {} {
    foreach name {typical_alo samples draw_seed rank} {
        variable $name
    }
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set temperature [environment SIGNOFF_TEMP]
    set netlist [environment SIGNOFF_NETLIST]
    set text [read_file [environment SIGNOFF_HEADER]]
    set headers [dict create corner [header $text] corner_mismatch [header $text 0 1] \
        typical [header $text 1 0] typical_mismatch [header $text 1 1]]

    # With sigmas_only set, the block copies of the corner alone, for the sigmas
    if {[sigmas_only]} {
        puts "model: block copies and LO amplitude at $corner"
        set lo [bench_deck [file join $folder corner lo] "LO amplitude, corner" [dict get $headers corner] $netlist benches/lo.sp]
        simulate [list $lo {*}[copy_decks [file join $folder corner] corner [dict get $headers corner_mismatch] $netlist]]
        set sigmas [mismatch_sigmas [file join $folder corner] $temperature]
        set alo_low [log_figure [file join $lo deck.log] a_lo_low_v]
        if {$alo_low <= 0} {
            error "LO amplitude at -3 dBm is $alo_low V"
        }
        set dvbe_mv [expr {1e3 * [dict get $sigmas dvbe]}]
        print [dict create sigma_dvbe_mv $dvbe_mv a_lo_low_v $alo_low \
            sigma_dvbe_low_lo_mv [expr {$dvbe_mv * $typical_alo / $alo_low}] \
            sigma_dr_pct [expr {100.0 * [dict get $sigmas dr]}] sigma_dgm_pct [expr {100.0 * [dict get $sigmas dgm]}]]
        return
    }

    # Run the blocks side by side
    set parts [expr {$corner eq "tt" ? {corner} : {corner typical}}]
    puts "model: block runs at $corner[expr {$corner ne "tt" ? " and tt" : ""}]"
    run_blocks $folder $parts $headers $netlist

    # Take the parameters, the typical corner's own where the corner is another
    foreach part $parts {
        set part_temperature [expr {$part eq "typical" ? 27.0 : $temperature}]
        dict set parameters $part [block_parameters [file join $folder $part] $part_temperature]
        dict set sigmas $part [mismatch_sigmas [file join $folder $part] $part_temperature]
    }
    if {$corner eq "tt"} {
        dict set parameters typical [dict get $parameters corner]
        dict set sigmas typical [dict get $sigmas corner]
    }

    # Draw four numbers per sample, the same at every corner
    set numbers [normals [expr {4 * $samples}] $draw_seed]
    set draws {}
    for {set index 0} {$index < 4 * $samples} {incr index 4} {
        lappend draws [lrange $numbers $index [expr {$index + 3}]]
    }

    # Run every sample in one session: at tt for the codes, held at the corner,
    # then every code at 32 where the corner is not tt
    puts "model: $samples samples"
    set session [file join $folder session]
    set fixed [expr {$corner ne "tt"}]
    write_file [file join $session deck.sp] [session_deck [dict get $parameters typical] \
        [dict get $parameters corner] $draws [dict get $sigmas typical] [dict get $sigmas corner] $fixed]
    simulate [list $session]
    if {$fixed} {
        set results [parse_session [file join $session deck.log]]
    } else {
        set results [parse_session [file join $session deck.log] {typical held}]
        dict set results fixed [dict get $results typical]
    }

    # Take every sample's IIP2, trimmed and at code 32
    set held [dict get $results held]
    lassign {} trimmed untrimmed
    set rows [list "sample,code,iip2_untrimmed_dbm,iip2_trimmed_dbm"]
    for {set instance 1} {$instance <= $samples} {incr instance} {
        lappend trimmed [iip2 [dict get $held input] [dict get $held $instance]]
        lappend untrimmed [iip2 [dict get $results fixed input] [dict get $results fixed $instance]]
        lappend rows [format "%d,%d,%.3f,%.3f" $instance [dict get $results code $instance] [lindex $untrimmed end] [lindex $trimmed end]]
    }
    write_file [file join $folder model_samples.csv] [join $rows \n]

    # Compare the model from block parameters alone with the transistors
    set values [dict get $parameters corner]
    set model_gain [gain [dict get $held input] [dict get $held [expr {$samples + 1}]]]
    lassign [half_span [dict get $held [expr {$samples + 2}]] [dict get $held [expr {$samples + 3}]]] span span_deg
    set p5_trimmed [lowest $trimmed $rank]
    set p5_untrimmed [lowest $untrimmed $rank]
    print [dict create \
        iip2_trimmed_p5_dbm $p5_trimmed \
        iip2_untrimmed_p5_dbm $p5_untrimmed \
        iip2_improvement_db [expr {$p5_trimmed - $p5_untrimmed}] \
        cg_error_db [expr {abs($model_gain - [dict get $values cg_db])}] \
        cg_model_db $model_gain \
        cg_transistor_db [dict get $values cg_db] \
        iip2_se_transistor_dbm [dict get $values iip2_se_dbm] \
        iip2_se_model_dbm [iip2 [dict get $held input] [dict get $held single]] \
        half_span_uv [dict get $values half_span_uv] \
        half_span_deg [dict get $values half_span_deg] \
        model_span_uv $span \
        model_span_deg $span_deg \
        trim_vector_error_db [expr {abs(20.0 * log10($span / [dict get $values half_span_uv]))}] \
        gm_ms [expr {1e3 * [dict get $values gm]}] \
        alpha2_per_v [dict get $values alpha2] \
        alpha3_per_v2 [dict get $values alpha3] \
        phi2_deg [dict get $values phi2] \
        alo_v [dict get $values alo] \
        rl_ohm [dict get $values rl] \
        sigma_dvbe_mv [expr {1e3 * [dict get $sigmas corner dvbe]}] \
        sigma_dr_pct [expr {100.0 * [dict get $sigmas corner dr]}] \
        sigma_dgm_pct [expr {100.0 * [dict get $sigmas corner dgm]}] \
        sigma_dvbe_typical_mv [expr {1e3 * [dict get $sigmas typical dvbe]}] \
        sigma_dr_typical_pct [expr {100.0 * [dict get $sigmas typical dr]}] \
        sigma_dgm_typical_pct [expr {100.0 * [dict get $sigmas typical dgm]}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
