#!/usr/bin/env tclsh
# Crossing corners sweep

set config sweeps/crossings.toml
set out build/crossings
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 3}]
set benches {trim gain idle twotone}
if {$argc > 0} {
    set benches $argv
}

# Read the corners that this configuration adds
proc read_corners {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set corners {}
    set corner {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {[dict size $corner] > 0} {
                lappend corners $corner
            }
            set corner [dict create res - cap - hbt -]
        } elseif {[string match {\[*} $line]} {
            if {[dict size $corner] > 0} {
                lappend corners $corner
            }
            set corner {}
        } elseif {[dict size $corner] > 0
                  && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set corner $key $value
        }
    }
    if {[dict size $corner] > 0} {
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        error "$path adds no corners"
    }
    return $corners
}

# Drop the corner's own temperature and supply from a run's conditions
proc row_conditions {conditions} {
    set kept {}
    foreach condition [split [string trim $conditions]] {
        if {$condition ne "" && ![string match temp=* $condition] && ![string match vdd=* $condition]} {
            lappend kept $condition
        }
    }
    return [join $kept " "]
}

# Split one result line of signoff sim into corner, conditions and figures
proc parse_line {bench line} {
    if {![regexp "^$bench (\\S+)(\[^:\]*): (\\S+=.*)$" $line -> corner conditions figures]} {
        return {}
    }
    set values [dict create]
    foreach pair [split $figures ","] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            dict set values $name $value
        }
    }
    return [list $corner [row_conditions $conditions] $values]
}

set corners [read_corners $config]
file mkdir $out

# Group the corners by temperature
set groups [dict create]
foreach corner $corners {
    dict lappend groups [dict get $corner temp] [dict get $corner name]
}

# Run one bench at every crossing
# The temperature is forced with --at because the own rows of the included
# configuration sweep it, which would run every crossing at both ends.
proc run_bench {bench} {
    global config out jobs groups
    file delete -force {*}[glob -nocomplain $out/$bench.*]
    set results {}
    set failures 0
    dict for {temp names} $groups {
        set folder $out/$bench.[string map {- m} $temp]
        set command [list signoff sim $config $bench --corner [join $names ,] \
            --at temp=$temp --samples 0 -j $jobs --out $folder]
        puts "== $bench at $temp C: [join $names {, }]"
        set log [open $folder.log w]
        set pipe [open |[concat $command [list 2>@1]] r]
        set seen {}
        while {[gets $pipe line] >= 0} {
            puts $line
            puts $log $line
            set parsed [parse_line $bench $line]
            if {[llength $parsed] > 0} {
                lappend results $parsed
                lappend seen [lindex $parsed 0]
            } elseif {[regexp "^$bench (\\S+)(\[^:\]*)" $line -> name conditions] && $name in $names} {
                puts "run without figures: $bench $name$conditions"
                lappend results [list $name [row_conditions $conditions] [dict create status failed]]
                lappend seen $name
                incr failures
            }
        }
        close $log
        if {[catch {close $pipe} message]} {
            puts "signoff sim failed for $bench at $temp C: $message"
            incr failures
        }
        foreach name $names {
            if {$name ni $seen} {
                puts "no figures for $bench at $name"
                lappend results [list $name "" [dict create status failed]]
                incr failures
            }
        }
    }
    return [list $results $failures]
}

# Write one bench's figures as CSV and as a table
proc write_tables {bench results} {
    global out corners
    set figures {}
    foreach result $results {
        foreach figure [dict keys [lindex $result 2]] {
            if {$figure ni $figures} {
                lappend figures $figure
            }
        }
    }

    set csv [open $out/$bench.csv w]
    puts $csv [join [concat {corner process vdd temp res cap hbt conditions} $figures] ,]
    set header [concat {corner process vdd temp passives conditions} $figures]
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach corner $corners {
        dict with corner {}
        foreach result $results {
            lassign $result result_name conditions values
            if {$result_name ne $name} {
                continue
            }
            set row {}
            foreach figure $figures {
                lappend row [expr {[dict exists $values $figure] ? [dict get $values $figure] : "-"}]
            }
            puts $csv [join [concat [list $name $process $vdd $temp $res $cap $hbt $conditions] $row] ,]
            set label [expr {$conditions eq "" ? "-" : $conditions}]
            lappend lines "| [join [concat [list $name $process $vdd $temp $res/$cap/$hbt $label] $row] { | }] |"
        }
    }
    close $csv

    set table [open $out/$bench.md w]
    puts $table [join $lines "\n"]
    close $table
    puts "\n$bench\n[join $lines "\n"]\n"
}

# Run and tabulate each bench
set failures 0
foreach bench $benches {
    lassign [run_bench $bench] results count
    incr failures $count
    write_tables $bench $results
}

puts "figures in $out/BENCH.csv and $out/BENCH.md for: [join $benches {, }]"
if {$failures > 0} {
    puts "crossings: $failures runs failed"
    exit 1
}
