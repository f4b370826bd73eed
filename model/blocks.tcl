# Transistor block runs for the mixer model

namespace eval model {
    variable copies 10
    variable parts 4
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# The bench parameter sigmas_only: 1 runs the block copies alone, 0 or unset all
proc model::sigmas_only {} {
    if {![info exists ::env(SIGNOFF_SIGMAS_ONLY)]} {
        return 0
    }
    set value [string trim $::env(SIGNOFF_SIGMAS_ONLY)]
    if {![finite $value] || ($value != 0 && $value != 1)} {
        error "sigmas_only is '$value', not 0 or 1"
    }
    return [expr {$value == 1}]
}

# Accept a finite decimal number only (Tcl takes nan and inf as doubles)
proc model::finite {field} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]
}

# Rewrite a corner header for the typical corner or for mismatch
# The kit's diode library has no mismatch section, so it keeps its own.
proc model::header {text {typical 0} {mismatch 0}} {
    set typical_sections {MOSlv mos_tt MOShv mos_tt RES res_typ CAP cap_typ HBT hbt_typ DIO dio_tt}
    set found {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s+(\S*corner(MOSlv|MOShv|RES|CAP|HBT|DIO)\.lib)\s+(\S+)\s*$} $line -> path kind section]} {
            if {$typical} {
                set section [dict get $typical_sections $kind]
            }
            if {$mismatch && $kind ne "DIO"} {
                set section ${section}_mismatch
            }
            set line ".lib $path $section"
            lappend found $kind
        } elseif {$typical && [regexp {^\.temp\s} $line]} {
            set line ".temp 27"
        } elseif {$typical && [regexp {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=2.5"
        }
        lappend lines $line
    }
    foreach kind {MOSlv MOShv RES CAP HBT} {
        if {$kind ni $found} {
            error "header has no .lib line for the $kind corner"
        }
    }
    return [join $lines \n]
}

# Give each part of the block copies its own mismatch draws
# The seed follows from the header's seed and the part's number, so every
# corner draws the same numbers.
proc model::part_seed {text part} {
    if {![regexp {(\.option\s[^\n]*\mseed=)([0-9]+)} $text -> prefix seed]} {
        error "header has no seed option"
    }
    return [regsub {(\.option\s[^\n]*\mseed=)[0-9]+} $text "\\1[expr {1000 * $seed + $part}]"]
}

proc model::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc model::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Write a deck that runs a plain bench deck on a header and the cells
# The bench deck's own includes are found on the project's source path.
proc model::bench_deck {folder title header netlist deck} {
    variable root
    write_file [file join $folder deck.sp] \
        "* $title\n$header\n.include $netlist\n.include [file join $root $deck]\n.end"
    return $folder
}

# Run decks side by side, each in its own folder, and check every one
proc model::simulate {folders} {
    set script {}
    foreach folder $folders {
        append script "(cd '$folder' && ngspice -b deck.sp > deck.log 2>&1; echo \$? > status) & "
    }
    exec sh -c "${script}wait"
    foreach folder $folders {
        set status [string trim [read_file [file join $folder status]]]
        set log [read_file [file join $folder deck.log]]
        if {$status ne "0" || [regexp -line {^\s*Error|simulation\(s\) aborted|Simulation interrupted|Transient op failed} $log]} {
            error "simulation in $folder failed, see [file join $folder deck.log]"
        }
    }
}

# A figure that a deck printed as "name = number"
proc model::log_figure {path name} {
    set log [read_file $path]
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value]} {
        error "$path prints no $name"
    }
    if {![finite $value]} {
        error "$path: $name is '$value', not a number"
    }
    return $value
}

# Write the copies' decks, a part each with its own seed
# One deck of 40 copies needed 4 min of gmin stepping at slow_cold and
# fast_hot, and ten copies need 6 s, so the copies run in parts.
proc model::copy_decks {base label header netlist} {
    variable parts
    set folders {}
    for {set part 1} {$part <= $parts} {incr part} {
        lappend folders [bench_deck [file join $base mismatch part$part] "Block copies, part $part, $label" \
            [part_seed $header $part] $netlist benches/model_copies.sp]
    }
    return $folders
}

# Write and run the block decks of every part side by side
# The corner takes a pair at codes 0 and 63, and typical, where it is another
# part, one mixer at code 32.
proc model::run_blocks {folder parts headers netlist} {
    set folders {}
    foreach part $parts {
        set base [file join $folder $part]
        set header [dict get $headers $part]
        if {$part eq "corner"} {
            lappend folders [bench_deck [file join $base pair] "Two tones on a pair, $part" $header $netlist benches/twotone_pair.sp]
        } else {
            lappend folders [bench_deck [file join $base twotone] "Two tones, $part" $header $netlist benches/twotone.sp]
        }
        lappend folders {*}[copy_decks $base $part [dict get $headers ${part}_mismatch] $netlist]
        lappend folders [bench_deck [file join $base blocks] "Model blocks, $part" $header $netlist benches/model_blocks.sp]
    }
    simulate $folders
}

# Fit the odd part of a transfer, d = a1 v + a3 v^3, by least squares
proc model::fit_odd {inputs outputs} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 4} {
        error "the sweep needs at least four points of input and output"
    }
    lassign {0.0 0.0 0.0 0.0 0.0} s2 s4 s6 sd1 sd3
    foreach v $inputs d $outputs {
        set s2 [expr {$s2 + $v**2}]
        set s4 [expr {$s4 + $v**4}]
        set s6 [expr {$s6 + $v**6}]
        set sd1 [expr {$sd1 + $d * $v}]
        set sd3 [expr {$sd3 + $d * $v**3}]
    }
    set determinant [expr {$s2 * $s6 - $s4 * $s4}]
    if {$determinant <= 0} {
        error "the sweep does not span enough input"
    }
    set a1 [expr {($sd1 * $s6 - $sd3 * $s4) / $determinant}]
    set a3 [expr {($s2 * $sd3 - $s4 * $sd1) / $determinant}]
    if {$a1 <= 0} {
        error "transconductance is not positive ($a1 S)"
    }
    return [list $a1 [expr {$a3 / $a1}]]
}

# Measure one part's transconductor, trim table, two tones and LO
# A pair gives the mean of both copies and the half span between them.
proc model::measure_blocks {folder} {
    variable balanced_code
    variable lo_hz
    variable tone1_hz
    variable tone2_hz

    # Transconductor
    set gm [tones::read_table [file join $folder blocks gm.dat] v-sweep]
    lassign [fit_odd [dict get $gm vd] [tones::difference [dict get $gm ip] [dict get $gm in]]] transconductance alpha3
    set result [dict create gm $transconductance alpha3 $alpha3]

    # Trim table against the balanced N load
    set trim [tones::read_table [file join $folder blocks trim.dat] v-sweep]
    set load [lindex [dict get $trim rn] $balanced_code]
    set table [lmap resistance [dict get $trim rp] {expr {$resistance / $load - 1.0}}]
    if {[llength $table] != 64} {
        error "trim table has [llength $table] codes, not 64"
    }
    dict set result rl $load
    dict set result table $table

    # Gain, IIP3, single-ended IIP2 and common-mode IM2 phasor
    set runs [file join $folder twotone]
    set files [list [file join $runs twotone.dat]]
    if {[file exists [file join $folder pair]]} {
        set runs [file join $folder pair]
        set files [list [file join $runs pair_a.dat] [file join $runs pair_b.dat]]
    }
    set share [expr {1.0 / [llength $files]}]
    lassign {0.0 0.0 0.0 0.0 0.0} gain iip2_se iip3 real imaginary
    foreach path $files {
        set columns [tones::read_table $path]
        set figures [tones::twotone $columns]
        set window [tones::window $columns [list $tone1_hz $tone2_hz 2e6 3e6 5e6 1e6 8e6]]
        set common [lmap p [dict get $columns ifp] n [dict get $columns ifn] {expr {0.5 * ($p + $n)}}]
        lassign [tones::phasor $common $window 3e6] part_real part_imaginary
        set real [expr {$real + $share * $part_real}]
        set imaginary [expr {$imaginary + $share * $part_imaginary}]
        set gain [expr {$gain + $share * [dict get $figures cg_db]}]
        set iip3 [expr {$iip3 + $share * [dict get $figures iip3_dbm]}]
        set iip2_se [expr {$iip2_se + $share * 0.5 * ([dict get $figures iip2_p_dbm] + [dict get $figures iip2_n_dbm])}]
    }
    dict set result cg_db $gain
    dict set result iip3_dbm $iip3
    dict set result iip2_se_dbm $iip2_se
    dict set result im2_common_deg [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    if {[llength $files] == 2} {
        set span [tones::span {*}[lmap path $files {tones::read_table $path}]]
        set result [dict merge $result [dict filter $span key half_span_uv half_span_deg]]
    }

    # LO amplitude at the quad bases
    set lo [tones::read_table [file join $runs lo.dat]]
    dict set result alo [tones::amplitude [dict get $lo lod] [tones::window $lo [list $lo_hz]] $lo_hz]
    return $result
}

# Read one table of every part, copy c of part p as number (p - 1) * copies + c
proc model::read_copies {folder name} {
    variable copies
    variable parts
    set columns [dict create]
    for {set part 1} {$part <= $parts} {incr part} {
        dict for {key values} [tones::read_table [file join $folder mismatch part$part $name] v-sweep] {
            if {[regexp {^([a-z]+)([0-9]+)$} $key -> stem copy]} {
                dict set columns $stem[expr {($part - 1) * $copies + $copy}] $values
            }
        }
    }
    return $columns
}

proc model::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs at least two samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    set result [expr {sqrt($sum / ($count - 1))}]
    if {$result == 0.0} {
        error "sigma of $count samples is zero, so the header drew no mismatch"
    }
    return $result
}

# Sigmas of the pair offset, the load ratio and the transconductor halves
proc model::mismatch_sigmas {folder temperature} {
    variable copies
    variable parts
    variable boltzmann
    variable charge
    set thermal [expr {$boltzmann * ($temperature + 273.15) / $charge}]
    set quad [read_copies $folder quad.dat]
    set load [read_copies $folder load.dat]
    set gm [read_copies $folder gm.dat]
    lassign {} offsets loads halves
    for {set copy 1} {$copy <= $copies * $parts} {incr copy} {

        # Pair offsets, pair P driven first, then pair N
        foreach collector_p [dict get $quad cp$copy] collector_n [dict get $quad cn$copy] {
            if {$collector_p <= 0 || $collector_n <= 0} {
                error "copy $copy: collector currents $collector_p and $collector_n A are not positive"
            }
            lappend offsets [expr {$thermal * log($collector_p / $collector_n)}]
        }

        # Load pair at code 32, and transconductor halves over the 20 mV step
        lappend loads [lindex [dict get $load rl$copy] 0]
        lassign [dict get $gm gp$copy] p0 p1
        lassign [dict get $gm gn$copy] n0 n1
        set gp [expr {($p1 - $p0) / 0.02}]
        set gn [expr {($n0 - $n1) / 0.02}]
        lappend halves [expr {($gp - $gn) / ($gp + $gn)}]
    }
    return [dict create dvbe [sigma $offsets] dr [sigma $loads] dgm [sigma $halves]]
}
