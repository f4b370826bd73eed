# Mixer model bench

package require Tcl 8.6

namespace eval model {
    variable root [pwd]
    variable copies 40
    variable parts 4
    variable samples 200
    variable draw_seed 868
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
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

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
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

# Give one part of the block copies its own mismatch draws
# Each part's seed follows from the header's seed and the part's number, so
# every corner draws the same numbers.
proc model::part_seed {text part} {
    if {![regexp {(\.option\s[^\n]*\mseed=)([0-9]+)} $text -> prefix seed]} {
        error "header has no seed option"
    }
    return [regsub {(\.option\s[^\n]*\mseed=)[0-9]+} $text "\\1[expr {1000 * $seed + $part}]"]
}

# Accept a finite decimal number only (Tcl takes nan and inf as doubles)
proc model::finite {field} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]
}

# Read a table written by wrdata with vector names
proc model::read_columns {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "$path holds no data"
    }
    set names [lindex $lines 0]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$path: row '$line' has [llength $line] fields, not [llength $names]"
        }
        foreach name $names field $line {
            if {![finite $field]} {
                error "$path: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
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
    set sign 1
    if {$phase > 90.0} {
        set phase [expr {$phase - 180.0}]
        set sign -1
    } elseif {$phase <= -90.0} {
        set phase [expr {$phase + 180.0}]
        set sign -1
    }
    return [list $sign $phase]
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
        set first [expr {1.0 - rand()}]
        set second [expr {rand()}]
        set radius [expr {sqrt(-2.0 * log($first))}]
        lappend result [expr {$radius * cos(2.0 * acos(-1) * $second)}]
        lappend result [expr {$radius * sin(2.0 * acos(-1) * $second)}]
    }
    return [lrange $result 0 [expr {$count - 1}]]
}

# Run decks side by side, each in its own folder, and check every one
proc model::simulate {folders} {
    set script {}
    foreach folder $folders {
        append script "(cd '$folder' && ngspice -b deck.sp > deck.log 2>&1; echo \$? > status) & "
    }
    append script wait
    exec sh -c $script
    foreach folder $folders {
        set handle [open [file join $folder status]]
        set status [string trim [read $handle]]
        close $handle
        set handle [open [file join $folder deck.log]]
        set log [read $handle]
        close $handle
        if {$status ne "0" || [regexp -line {^\s*Error|simulation\(s\) aborted|Simulation interrupted|Transient op failed} $log]} {
            error "simulation in $folder failed, see [file join $folder deck.log]"
        }
    }
}

proc model::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Decks of the transistor blocks

proc model::deck_start {title header netlist} {
    variable root
    return "* $title\n$header\n.include $netlist\n.include [file join $root cells mixer.spice]\n"
}

# Two tones on the whole mixer, with the LO at the quad bases
proc model::twotone_deck {title header netlist} {
    set deck [deck_start $title $header $netlist]
    append deck {.include benches/twotone_sources.inc
.save v(RFP) v(RFN) v(IFP) v(IFN) v(xdut.BP) v(xdut.BN)
.tran 25p 1.5u 500n 25p
.control
run
linearize v(RFP) v(RFN) v(IFP) v(IFN) v(xdut.BP) v(xdut.BN)
let rfd = v(RFP) - v(RFN)
let ifp = v(IFP)
let ifn = v(IFN)
let lod = v(xdut.BP) - v(xdut.BN)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat rfd ifp ifn
wrdata lo.dat lod
.endc
.end}
    return $deck
}

# Two copies at codes 0 and 63 in one netlist, for the trim's IM2 vector
# Both copies take the same time steps, so the numerical error of the
# differential IM2 falls out of their difference. Copy A also gives the LO.
proc model::pair_deck {title header netlist} {
    variable root
    set handle [open [file join $root benches twotone_pair.sp]]
    set body [read $handle]
    close $handle
    set edits {
        ".include cells/mixer.spice\n" ""
        ".save v(RFP_A)" ".save v(xa.BP) v(xa.BN) v(RFP_A)"
        "linearize v(RFP_A)" "linearize v(xa.BP) v(xa.BN) v(RFP_A)"
        "wrdata pair_b.dat rfd ifp ifn\n" "wrdata pair_b.dat rfd ifp ifn\nlet lod = v(xa.BP) - v(xa.BN)\nwrdata lo.dat lod\n"
    }
    foreach {old new} $edits {
        if {[string first $old $body] < 0} {
            error "benches/twotone_pair.sp has no '[string trim $old]'"
        }
        set body [string map [list $old $new] $body]
    }
    set body [join [lrange [split $body \n] 1 end] \n]
    return "[deck_start $title $header $netlist]$body"
}

# Three mixers at -3, 0 and +3 dBm of LO, for the LO amplitude
proc model::lo_deck {title header netlist} {
    variable root
    set handle [open [file join $root benches lo.sp]]
    set body [read $handle]
    close $handle
    set include ".include cells/mixer.spice\n"
    if {[string first $include $body] < 0} {
        error "benches/lo.sp has no '[string trim $include]'"
    }
    set body [string map [list $include ""] $body]
    set body [join [lrange [split $body \n] 1 end] \n]
    return "[deck_start $title $header $netlist]$body"
}

# A figure that a deck printed as "name = number"
proc model::log_figure {path name} {
    set handle [open $path]
    set log [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value]} {
        error "$path prints no $name"
    }
    if {![finite $value]} {
        error "$path: $name is '$value', not a number"
    }
    return $value
}

# Transconductor sweep and trim table, nominal devices
proc model::blocks_deck {title header netlist} {
    set deck [deck_start $title $header $netlist]
    append deck {VDD VDD 0 {vdd}

* Whole mixer at rest for the emitter level, code 32
Iref VDD IREF 50u
Xmixer VDD 0 RFPM RFNM LOPM LONM IFPM IFNM IREF VDD 0 0 0 0 0 mixer

* Transconductor with its own bias, drains held at the emitter level
Iref2 VDD IREF2 50u
Xbias VDD 0 IREF2 VBN VBP VGCM VLOCM mixer_bias
Xgm RFP RFN EP EN VGCM VBN 0 mixer_gm
Vin RFP VGCM 0
Ein RFN VGCM VGCM RFP 1
Vep EP 0 0.8
Ven EN 0 0.8

* Core with the quad off for the trim table
Xcore VDD 0 IFPC IFNC 0 0 0 0 T5 T4 T3 T2 T1 T0 mixer_core
Vcode CODE 0 0
Bt5 T5 0 V = {vdd} * (floor((v(CODE) + 0.5)/32) - 2*floor((v(CODE) + 0.5)/64))
Bt4 T4 0 V = {vdd} * (floor((v(CODE) + 0.5)/16) - 2*floor((v(CODE) + 0.5)/32))
Bt3 T3 0 V = {vdd} * (floor((v(CODE) + 0.5)/8) - 2*floor((v(CODE) + 0.5)/16))
Bt2 T2 0 V = {vdd} * (floor((v(CODE) + 0.5)/4) - 2*floor((v(CODE) + 0.5)/8))
Bt1 T1 0 V = {vdd} * (floor((v(CODE) + 0.5)/2) - 2*floor((v(CODE) + 0.5)/4))
Bt0 T0 0 V = {vdd} * (floor(v(CODE) + 0.5) - 2*floor((v(CODE) + 0.5)/2))
Ip IFPC 0 1m
In IFNC 0 1m

.control
set wr_singlescale
set wr_vecnames
op
let emitter = (v(xmixer.EP) + v(xmixer.EN))/2
alter vep dc = $&emitter
alter ven dc = $&emitter
echo "emitter_v = $&emitter"
dc vin -0.05 0.05 0.0025
let vd = 2*v(RFP) - 2*v(VGCM)
let ip = -i(vep)
let in = -i(ven)
wrdata gm.dat vd ip in
dc vcode 0 63 1
let rp = (v(VDD) - v(IFPC))/1m
let rn = (v(VDD) - v(IFNC))/1m
wrdata trim.dat rp rn
.endc
.end}
    return $deck
}

# Repeated block copies with the mismatch sections
# Quad copies run from a supply equal to the collector level, so their loads
# carry no current and each source reads one collector alone.
# One DC sweep of two points serves all three blocks: SHARE moves the quad's
# current from pair P to pair N and the transconductor's drive from -10 to
# +10 mV. A second analysis in the same session took ten times as long.
# A deck holds copies first to last; at slow_cold and fast_hot the operating
# point needs gmin stepping, which took 4 min for 40 copies and 6 s for 10.
proc model::mismatch_deck {title header netlist first last} {
    set deck [deck_start $title $header $netlist]
    append deck "VDD VDD 0 {vdd}\nVcol VCOL 0 1.7\nVbase VBASE 0 1.6\nVshare SHARE 0 0\n"
    append deck "Bdrive DRIVE 0 V = 0.02*v(SHARE) - 0.01\n"
    append deck "Iref VDD IREF 50u\nXbias VDD 0 IREF VBN VBP VGCM VLOCM mixer_bias\n"
    for {set copy $first} {$copy <= $last} {incr copy} {
        append deck "\n* Copy $copy\n"
        append deck "Xquad$copy VCOL 0 CP$copy CN$copy VBASE VBASE EP$copy EN$copy 0 0 0 0 0 0 mixer_core\n"
        append deck "Vcp$copy VCOL CP$copy 0\nVcn$copy VCOL CN$copy 0\n"
        append deck "Bep$copy EP$copy 0 I = 1m*(1 - v(SHARE))\nBen$copy EN$copy 0 I = 1m*v(SHARE)\n"
        append deck "Xload$copy VDD 0 LP$copy LN$copy 0 0 0 0 VDD 0 0 0 0 0 mixer_core\n"
        append deck "Ilp$copy LP$copy 0 1m\nIln$copy LN$copy 0 1m\n"
        append deck "Xgm$copy GP$copy GN$copy GEP$copy GEN$copy VGCM VBN 0 mixer_gm\n"
        append deck "Egp$copy GP$copy VGCM DRIVE 0 0.5\nEgn$copy GN$copy VGCM DRIVE 0 -0.5\n"
        append deck "Vgep$copy GEP$copy 0 0.8\nVgen$copy GEN$copy 0 0.8\n"
    }
    append deck "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "dc vshare 0 1 1\n"
    set quad {}
    set load {}
    set gm {}
    for {set copy $first} {$copy <= $last} {incr copy} {
        append deck "let cp$copy = i(vcp$copy)\nlet cn$copy = i(vcn$copy)\n"
        append deck "let rl$copy = 2*(v(LN$copy) - v(LP$copy))/(2*v(VDD) - v(LP$copy) - v(LN$copy))\n"
        lappend quad cp$copy cn$copy
        lappend load rl$copy
    }
    append deck "wrdata quad.dat $quad\nwrdata load.dat $load\n"
    for {set copy $first} {$copy <= $last} {incr copy} {
        append deck "let gp$copy = -i(vgep$copy)\nlet gn$copy = -i(vgen$copy)\n"
        lappend gm gp$copy gn$copy
    }
    append deck "wrdata gm.dat $gm\n.endc\n.end"
    return $deck
}

# Parameters of one corner from its block runs

proc model::thermal_voltage {temperature} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temperature + 273.15) / $charge}]
}

proc model::block_parameters {folder temperature} {
    variable balanced_code
    variable lo_hz
    variable tone1_hz
    variable tone2_hz

    # Transconductor
    set gm [read_columns [file join $folder blocks gm.dat]]
    set inputs [dict get $gm vd]
    set positive [dict get $gm ip]
    set negative [dict get $gm in]
    set outputs {}
    set middle [expr {[llength $inputs] / 2}]
    foreach p $positive n $negative {
        lappend outputs [expr {$p - $n}]
    }
    lassign [fit_odd $inputs $outputs] transconductance alpha3
    set tail [expr {[lindex $positive $middle] + [lindex $negative $middle]}]

    # Trim table against the balanced N load
    set trim [read_columns [file join $folder blocks trim.dat]]
    set load [lindex [dict get $trim rn] $balanced_code]
    set table {}
    foreach resistance [dict get $trim rp] {
        lappend table [expr {$resistance / $load - 1.0}]
    }
    if {[llength $table] != 64} {
        error "trim table has [llength $table] codes, not 64"
    }

    # Single-ended IM2 and gain of the transistors, the mean of both copies of a pair
    set runs [file join $folder twotone]
    set files [list [file join $runs twotone.dat]]
    if {[file exists [file join $folder pair]]} {
        set runs [file join $folder pair]
        set files [list [file join $runs pair_a.dat] [file join $runs pair_b.dat]]
    }
    lassign {0.0 0.0 0.0 0.0 0.0} gain iip2_se iip3 real imaginary
    foreach path $files {
        set columns [tones::read_table $path]
        set figures [tones::twotone $columns]
        set window [tones::window $columns [list $tone1_hz $tone2_hz 2e6 3e6 5e6 1e6 8e6]]
        set common {}
        foreach p [dict get $columns ifp] n [dict get $columns ifn] {
            lappend common [expr {0.5 * ($p + $n)}]
        }
        lassign [tones::phasor $common $window 3e6] part_real part_imaginary
        set share [expr {1.0 / [llength $files]}]
        set real [expr {$real + $share * $part_real}]
        set imaginary [expr {$imaginary + $share * $part_imaginary}]
        set gain [expr {$gain + $share * [dict get $figures cg_db]}]
        set iip3 [expr {$iip3 + $share * [dict get $figures iip3_dbm]}]
        set iip2_se [expr {$iip2_se + $share * 0.5 * ([dict get $figures iip2_p_dbm] + [dict get $figures iip2_n_dbm])}]
    }
    set output_deg [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    set pole_deg [expr {atan(2.0 * acos(-1) * 3e6 * $load * 1e-12) * 180.0 / acos(-1)}]
    lassign [second_order_phase $output_deg $pole_deg] sign phase
    set values [dict create]
    if {[llength $files] == 2} {
        set span [tones::span [tones::read_table [lindex $files 0]] [tones::read_table [lindex $files 1]]]
        dict set values half_span_uv [dict get $span half_span_uv]
        dict set values half_span_deg [dict get $span half_span_deg]
    }

    # LO amplitude at the quad bases
    set lo [tones::read_table [file join $runs lo.dat]]
    set alo [tones::amplitude [dict get $lo lod] [tones::window $lo [list $lo_hz]] $lo_hz]

    return [dict merge $values [dict create gm $transconductance alpha3 $alpha3 it $tail \
        alpha2 [expr {$sign * [alpha2_from_iip2 $iip2_se]}] phi2 $phase \
        alo $alo rl $load temp_c $temperature table $table \
        iip2_se_dbm $iip2_se cg_db $gain iip3_dbm $iip3]]
}

# Folders of the parts of the block copies, and the copies each part holds
proc model::mismatch_parts {folder} {
    variable copies
    variable parts
    set result {}
    set size [expr {($copies + $parts - 1) / $parts}]
    for {set part 1} {$part <= $parts} {incr part} {
        set first [expr {($part - 1) * $size + 1}]
        set last [expr {min($part * $size, $copies)}]
        if {$first <= $last} {
            lappend result [file join $folder mismatch part$part] $part $first $last
        }
    }
    return $result
}

# Write the decks of every part under base, each with its own seed; return their folders
proc model::write_mismatch_decks {base label header netlist} {
    set folders {}
    foreach {path number first last} [mismatch_parts $base] {
        write_file [file join $path deck.sp] [mismatch_deck "Block copies $first to $last, $label" \
            [part_seed $header $number] $netlist $first $last]
        lappend folders $path
    }
    return $folders
}

# One table of every part, its columns named by the copies' numbers
proc model::read_parts {folder name} {
    set columns [dict create]
    foreach {path part first last} [mismatch_parts $folder] {
        set columns [dict merge $columns [read_columns [file join $path $name]]]
    }
    return $columns
}

proc model::mismatch_sigmas {folder temperature} {
    variable copies
    set thermal [thermal_voltage $temperature]

    # Pair offsets, pair P driven first, then pair N
    set quad [read_parts $folder quad.dat]
    set offsets {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        foreach point {0 1} {
            set collector_p [lindex [dict get $quad cp$copy] $point]
            set collector_n [lindex [dict get $quad cn$copy] $point]
            if {$collector_p <= 0 || $collector_n <= 0} {
                error "copy $copy: collector currents $collector_p and $collector_n A are not positive"
            }
            lappend offsets [expr {$thermal * log($collector_p / $collector_n)}]
        }
    }

    # Load pair at code 32
    set load [read_parts $folder load.dat]
    set loads {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend loads [lindex [dict get $load rl$copy] 0]
    }

    # Transconductor halves
    set gm [read_parts $folder gm.dat]
    set halves {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        set positive [dict get $gm gp$copy]
        set negative [dict get $gm gn$copy]
        set gp [expr {([lindex $positive 1] - [lindex $positive 0]) / 0.02}]
        set gn [expr {([lindex $negative 0] - [lindex $negative 1]) / 0.02}]
        lappend halves [expr {($gp - $gn) / ($gp + $gn)}]
    }
    return [dict create dvbe [sigma $offsets] dr [sigma $loads] dgm [sigma $halves]]
}


# The model session
# Instances 1 to N are the samples, then the nominal model at codes 32, 0 and 63.

proc model::dft_lines {name frequency} {
    return "let ${name}_c = cos(2*pi*$frequency*tw)\nlet ${name}_s = sin(2*pi*$frequency*tw)\n"
}

proc model::phasor_lines {prefix vector} {
    set text {}
    foreach bin {b3 b2 b5} {
        append text "let ${prefix}_${bin}_r = 2*mean(${vector}*${bin}_c)\n"
        append text "let ${prefix}_${bin}_i = -2*mean(${vector}*${bin}_s)\n"
    }
    return $text
}

proc model::report_lines {label instance} {
    variable step
    variable window
    set last [expr {round($window / $step) - 1}]
    set text "let d = v(IFP$instance)\[0,$last\] - v(IFN$instance)\[0,$last\]\n"
    append text [phasor_lines x d]
    append text "echo \"$label $instance \$&x_b3_r \$&x_b3_i \$&x_b2_r \$&x_b2_i \$&x_b5_r \$&x_b5_i\"\n"
    return $text
}

proc model::model_line {parameters} {
    set text ".model mixer_sample mixer_model it=0"
    foreach name {gm alpha2 alpha3 phi2 alo rl temp_c} {
        append text " $name=[dict get $parameters $name]"
    }
    return $text
}

# Alter one model parameter a line, since altermod takes only the first of a list
proc model::altermod_line {parameters} {
    set lines {}
    foreach name {gm alpha2 alpha3 phi2 alo rl temp_c} {
        lappend lines "altermod mixer_sample $name = [dict get $parameters $name]"
    }
    return [join $lines \n]
}

# At the typical corner the run with every code at 32 would repeat the first
# run, so fixed is 0 there and the first run stands for it.
proc model::session_deck {typical corner draws sigmas_typical sigmas_corner {fixed 1}} {
    variable samples
    variable step
    variable settle
    variable window
    variable rf_dbm
    variable lo_hz
    variable tone1_hz
    variable tone2_hz
    variable balanced_code
    set total [expr {$samples + 3}]
    set stop [expr {$settle + $window}]
    set points [expr {round($window / $step) + 1}]
    set last [expr {$points - 2}]
    set table_typical [dict get $typical table]
    set table_corner [dict get $corner table]

    set deck "* Model samples\n.param rf_amp=[expr {sqrt(0.1 * pow(10.0, $rf_dbm / 10.0))}]\n"
    append deck "Vrfp1 RFSP1 0 sin(0 {rf_amp} $tone1_hz)\nVrfp2 RFSP RFSP1 sin(0 {rf_amp} $tone2_hz)\n"
    append deck "Vrfn1 RFSN1 0 sin(0 {-rf_amp} $tone1_hz)\nVrfn2 RFSN RFSN1 sin(0 {-rf_amp} $tone2_hz)\n"
    append deck "Vlo LO 0 sin(0 1 $lo_hz)\n"
    append deck "[model_line $typical]\n"
    for {set instance 1} {$instance <= $total} {incr instance} {
        if {$instance <= $samples} {
            lassign [lindex $draws [expr {$instance - 1}]] zp zn zr zg
            set values [format "dvbe_p=%.6e dvbe_n=%.6e dr=%.6e dgm=%.6e trim=%.8e" \
                [expr {$zp * [dict get $sigmas_typical dvbe]}] [expr {$zn * [dict get $sigmas_typical dvbe]}] \
                [expr {$zr * [dict get $sigmas_typical dr]}] [expr {$zg * [dict get $sigmas_typical dgm]}] \
                [lindex $table_typical $balanced_code]]
        } else {
            set code [lindex [list $balanced_code 0 63] [expr {$instance - $samples - 1}]]
            set values [format "trim=%.8e" [lindex $table_typical $code]]
        }
        append deck "Rp$instance RFSP RFP$instance 25\nRn$instance RFSN RFN$instance 25\n"
        append deck "N$instance RFP$instance RFN$instance LO IFP$instance IFN$instance mixer_sample $values\n"
        append deck "Cp$instance IFP$instance 0 1p\nCn$instance IFN$instance 0 1p\n"
    }
    set saves "v(RFP$total) v(RFN$total)"
    set nominal [expr {$samples + 1}]
    for {set instance 1} {$instance <= $total} {incr instance} {
        append saves " v(IFP$instance) v(IFN$instance)"
    }
    append deck ".save $saves\n"
    append deck ".options reltol=1e-6 abstol=1e-15 vntol=1e-10 trtol=1000\n"
    append deck ".tran $step $stop $settle $step\n"

    # Analysis of one run: grid check, bins, a line per instance
    set analysis "let count = length(time)\nif count <> $points\n  echo \"model_error time steps \$&count, not $points\"\n  quit 1\nend\n"
    append analysis "let tw = time\[0,$last\]\n"
    append analysis [dft_lines b3 3e6][dft_lines b2 2e6][dft_lines b5 5e6]
    append analysis [dft_lines t1 $tone1_hz][dft_lines t2 $tone2_hz]
    append analysis "let rfd = v(RFP$total)\[0,$last\] - v(RFN$total)\[0,$last\]\n"
    append analysis "let t1_a = 2*sqrt(mean(rfd*t1_c)^2 + mean(rfd*t1_s)^2)\n"
    append analysis "let t2_a = 2*sqrt(mean(rfd*t2_c)^2 + mean(rfd*t2_s)^2)\n"
    append analysis "echo \"RUN input \$&t1_a \$&t2_a\"\n"
    append analysis "let e = v(IFP$nominal)\[0,$last\]\n"
    append analysis [phasor_lines y e]
    append analysis "echo \"RUN single \$&y_b3_r \$&y_b3_i \$&y_b2_r \$&y_b2_i \$&y_b5_r \$&y_b5_i\"\n"
    for {set instance 1} {$instance <= $total} {incr instance} {
        append analysis [report_lines RUN $instance]
    }

    append deck ".control\nset numdgt=10\nrun\n"
    append deck [string map {RUN typical} $analysis]

    # Choose each code at typical from its phasor and the trim table
    set first [expr {$samples + 2}]
    set second [expr {$samples + 3}]
    append deck "let table_typical = vector(64)\nlet table_corner = vector(64)\nlet codes = vector(64)\n"
    for {set code 0} {$code < 64} {incr code} {
        append deck [format "let table_typical\[%d\] = %.10e\nlet table_corner\[%d\] = %.10e\n" \
            $code [lindex $table_typical $code] $code [lindex $table_corner $code]]
    }
    append deck "let d = v(IFP$first)\[0,$last\] - v(IFN$first)\[0,$last\]\n[phasor_lines low d]"
    append deck "let d = v(IFP$second)\[0,$last\] - v(IFN$second)\[0,$last\]\n[phasor_lines high d]"
    append deck "let span = table_typical\[63\] - table_typical\[0\]\n"
    append deck "let slope_r = (high_b3_r - low_b3_r)/span\nlet slope_i = (high_b3_i - low_b3_i)/span\n"
    append deck "let slope_2 = slope_r^2 + slope_i^2\n"
    for {set instance 1} {$instance <= $samples} {incr instance} {
        append deck "let d = v(IFP$instance)\[0,$last\] - v(IFN$instance)\[0,$last\]\n"
        append deck "let im_r = 2*mean(d*b3_c)\nlet im_i = -2*mean(d*b3_s)\n"
        append deck "let target = table_typical\[$balanced_code\] - (im_r*slope_r + im_i*slope_i)/slope_2\n"
        append deck "let distance = abs(table_typical - target)\n"
        append deck "let code = vecmax((distance le vecmin(distance))*codes)\n"
        append deck "echo \"code $instance \$&code\"\n"
        append deck "let trim = table_corner\[code\]\nalter n$instance trim = \$&trim\n"
    }
    append deck "destroy all\n"
    append deck [session_corner $corner $draws $sigmas_corner $analysis $fixed]
    append deck ".endc\n.end"
    return $deck
}

# Held runs at the corner, with the codes chosen at typical, then every code at 32
proc model::session_corner {corner draws sigmas analysis {fixed 1}} {
    variable samples
    variable balanced_code
    set table [dict get $corner table]
    set text "[altermod_line $corner]\n"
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
    append text "run\n[string map {RUN fixed} $analysis]quit 0\n"
    return $text
}

# Figures of the session

proc model::parse_session {path {labels {typical held fixed}}} {
    variable samples
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set label [lindex $fields 0]
        if {$label in {typical held fixed} && [llength $fields] == 8} {
            dict set result $label [lindex $fields 1] [lrange $fields 2 end]
        } elseif {$label in {typical held fixed} && [lindex $fields 1] in {input single}} {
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

# Differential IIP2 from the input tones and one instance's bins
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

proc model::main {} {
    variable root
    variable typical_alo
    variable samples
    variable draw_seed
    variable rank
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set temperature [environment SIGNOFF_TEMP]
    set netlist [environment SIGNOFF_NETLIST]
    set handle [open [environment SIGNOFF_HEADER]]
    set text [read $handle]
    close $handle

    # Headers of the corner and of the typical corner
    set headers [dict create corner [header $text] corner_mismatch [header $text 0 1] \
        typical [header $text 1 0] typical_mismatch [header $text 1 1]]
    set parts [list corner]
    if {$corner ne "tt"} {
        lappend parts typical
    }

    # With sigmas_only set, the block copies of the corner alone, for the sigmas
    if {[sigmas_only]} {
        puts "model: block copies and LO amplitude at $corner"
        set lo [file join $folder corner lo]
        write_file [file join $lo deck.sp] [lo_deck "LO amplitude, corner" [dict get $headers corner] $netlist]
        simulate [list $lo {*}[write_mismatch_decks [file join $folder corner] corner \
            [dict get $headers corner_mismatch] $netlist]]
        set sigmas [mismatch_sigmas [file join $folder corner] $temperature]
        set alo_low [log_figure [file join $lo deck.log] a_lo_low_v]
        if {$alo_low <= 0} {
            error "LO amplitude at -3 dBm is $alo_low V"
        }
        puts [format "sigma_dvbe_mv = %.4f" [expr {1e3 * [dict get $sigmas dvbe]}]]
        puts [format "a_lo_low_v = %.4f" $alo_low]
        puts [format "sigma_dvbe_low_lo_mv = %.4f" [expr {1e3 * [dict get $sigmas dvbe] * $typical_alo / $alo_low}]]
        puts [format "sigma_dr_pct = %.4f" [expr {100.0 * [dict get $sigmas dr]}]]
        puts [format "sigma_dgm_pct = %.4f" [expr {100.0 * [dict get $sigmas dgm]}]]
        return
    }

    # Block runs, side by side
    puts "model: block runs at $corner[expr {$corner ne "tt" ? " and tt" : ""}]"
    set folders {}
    foreach part $parts {
        set base [file join $folder $part]
        if {$part eq "corner"} {
            write_file [file join $base pair deck.sp] [pair_deck "Two tones on a pair, $part" [dict get $headers $part] $netlist]
            lappend folders [file join $base pair]
        } else {
            write_file [file join $base twotone deck.sp] [twotone_deck "Two tones, $part" [dict get $headers $part] $netlist]
            lappend folders [file join $base twotone]
        }
        write_file [file join $base blocks deck.sp] [blocks_deck "Model blocks, $part" [dict get $headers $part] $netlist]
        lappend folders {*}[write_mismatch_decks $base $part [dict get $headers ${part}_mismatch] $netlist]
        lappend folders [file join $base blocks]
    }
    simulate $folders

    # Parameters, with the typical corner's own where the corner is another
    set parameters [dict create]
    set sigmas [dict create]
    foreach part $parts {
        set part_temperature [expr {$part eq "typical" ? 27.0 : $temperature}]
        set values [block_parameters [file join $folder $part] $part_temperature]
        dict set parameters $part $values
        dict set sigmas $part [mismatch_sigmas [file join $folder $part] $part_temperature]
    }
    if {$corner eq "tt"} {
        dict set parameters typical [dict get $parameters corner]
        dict set sigmas typical [dict get $sigmas corner]
    }

    # Seeded draws, four per sample, kept across both corners
    set numbers [normals [expr {4 * $samples}] $draw_seed]
    set draws {}
    for {set index 0} {$index < $samples} {incr index} {
        lappend draws [lrange $numbers [expr {4 * $index}] [expr {4 * $index + 3}]]
    }

    # All samples in one session, first at tt for the codes, then held at the corner,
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

    # Differential IIP2 of every sample, trimmed and at code 32
    set trimmed {}
    set untrimmed {}
    set rows [list "sample,code,iip2_untrimmed_dbm,iip2_trimmed_dbm"]
    for {set instance 1} {$instance <= $samples} {incr instance} {
        set after [iip2 [dict get $results held input] [dict get $results held $instance]]
        set before [iip2 [dict get $results fixed input] [dict get $results fixed $instance]]
        lappend trimmed $after
        lappend untrimmed $before
        lappend rows [format "%d,%d,%.3f,%.3f" $instance [dict get $results code $instance] $before $after]
    }
    write_file [file join $folder model_samples.csv] [join $rows \n]

    # Gain of the model from block parameters alone, against the transistors
    set nominal [expr {$samples + 1}]
    set held_input [dict get $results held input]
    set model_gain [gain $held_input [dict get $results held $nominal]]
    set corner_values [dict get $parameters corner]
    set transistor_gain [dict get $corner_values cg_db]
    lassign [dict get $results held single] r3 i3 r2 i2 r5 i5
    lassign $held_input first second
    set model_iip2_se [expr {([tones::dbm $first] + [tones::dbm $second]) / 2.0 \
        + ([tones::db [expr {hypot($r2, $i2)}]] + [tones::db [expr {hypot($r5, $i5)}]]) / 2.0 \
        - [tones::db [expr {hypot($r3, $i3)}]]}]
    lassign [half_span [dict get $results held [expr {$samples + 2}]] \
        [dict get $results held [expr {$samples + 3}]]] span span_deg

    set transistor_span [dict get $corner_values half_span_uv]
    set transistor_span_deg [dict get $corner_values half_span_deg]

    set p5_trimmed [lowest $trimmed $rank]
    set p5_untrimmed [lowest $untrimmed $rank]
    set figures [dict create \
        iip2_trimmed_p5_dbm $p5_trimmed \
        iip2_untrimmed_p5_dbm $p5_untrimmed \
        iip2_improvement_db [expr {$p5_trimmed - $p5_untrimmed}] \
        cg_error_db [expr {abs($model_gain - $transistor_gain)}] \
        cg_model_db $model_gain \
        cg_transistor_db $transistor_gain \
        iip2_se_transistor_dbm [dict get $corner_values iip2_se_dbm] \
        iip2_se_model_dbm $model_iip2_se \
        half_span_uv $transistor_span \
        half_span_deg $transistor_span_deg \
        model_span_uv $span \
        model_span_deg $span_deg \
        trim_vector_error_db [expr {abs(20.0 * log10($span / $transistor_span))}] \
        gm_ms [expr {1e3 * [dict get $corner_values gm]}] \
        alpha2_per_v [dict get $corner_values alpha2] \
        alpha3_per_v2 [dict get $corner_values alpha3] \
        phi2_deg [dict get $corner_values phi2] \
        alo_v [dict get $corner_values alo] \
        rl_ohm [dict get $corner_values rl] \
        sigma_dvbe_mv [expr {1e3 * [dict get $sigmas corner dvbe]}] \
        sigma_dr_pct [expr {100.0 * [dict get $sigmas corner dr]}] \
        sigma_dgm_pct [expr {100.0 * [dict get $sigmas corner dgm]}] \
        sigma_dvbe_typical_mv [expr {1e3 * [dict get $sigmas typical dvbe]}] \
        sigma_dr_typical_pct [expr {100.0 * [dict get $sigmas typical dr]}] \
        sigma_dgm_typical_pct [expr {100.0 * [dict get $sigmas typical dgm]}]]
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
