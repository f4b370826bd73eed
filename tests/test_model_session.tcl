# Model session tests

# Three samples with known draws run through the compiled model. The typical
# and corner parameters are equal, so every difference between the runs comes
# from the trim tables and the sigmas. The tables step 0.04% a code, and the
# corner's lies 0.3% above the typical one. A load draw dr and a trim t add to
# one load imbalance dr + t, and the differential IM2 follows it.
#
#   sample  draw of dr  dr at tt  code chosen  dr held  trim held  held / code 32  at code 32 / code 32
#   1       +1          +0.4%     22           +0.8%    -0.1%      0.7/0.3         1.1/0.3
#   2        0           0        32            0       +0.3%      1               1
#   3       -0.5        -0.2%     37           -0.4%    +0.5%      0.1/0.3        -0.1/0.3
#
# The ratios take each sample's IM2 phasor against that of the nominal
# instance at code 32 of the same run, whose imbalance is the corner table's
# 0.3%. With tclsh tests/test_model_session.tcl BENCH the checks run on
# another copy of the model bench, which is how the deliberate test bugs under
# tests/bugs are run.

set root [pwd]
source [file join $root tests checks.tcl]
set bench [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root model bench.tcl]}]
source $bench

set scratch [file join $root build tests model_session]
file delete -force $scratch
file mkdir $scratch

# Load the compiled model, one thread
set osdi [file join $root build model mixer_model.osdi]
if {![file readable $osdi]} {
    puts "FAIL osdi: $osdi is missing, run make model"
    exit 1
}
set init [file join $scratch init]
model::write_file [file join $init .spiceinit] "set num_threads=1\nosdi $osdi"
set ::env(SPICE_USERINIT_DIR) $init

# Parameters and tables
set model::samples 3
set step 4e-4
set shift 3e-3
set typical_table {}
set corner_table {}
for {set code 0} {$code < 64} {incr code} {
    lappend typical_table [expr {($code - 32) * $step}]
    lappend corner_table [expr {($code - 32) * $step + $shift}]
}
set parameters [dict create gm 8.7e-3 alpha2 0.056 alpha3 -1.85 phi2 44.0 alo 0.40 rl 700.0 temp_c 27.0]
set typical [dict merge $parameters [dict create table $typical_table]]
set corner [dict merge $parameters [dict create table $corner_table]]
set sigmas_typical [dict create dvbe 1e-3 dr 4e-3 dgm 1e-4]
set sigmas_corner [dict create dvbe 2e-3 dr 8e-3 dgm 2e-4]
set draws {{0 0 1 0} {0 0 0 0} {0 0 -0.5 0}}

# Run the session
puts "session: three samples, typical, held and code 32 runs"
set folder [file join $scratch session]
model::write_file [file join $folder deck.sp] \
    [model::session_deck $typical $corner $draws $sigmas_typical $sigmas_corner 1]
model::simulate [list $folder]
set results [model::parse_session [file join $folder deck.log]]

# Real ratio of one instance's IM2 phasor to the nominal one at code 32
proc ratio {results label instance} {
    lassign [dict get $results $label $instance] real imaginary
    lassign [dict get $results $label 4] nominal_real nominal_imaginary
    set norm [expr {$nominal_real**2 + $nominal_imaginary**2}]
    return [expr {($real * $nominal_real + $imaginary * $nominal_imaginary) / $norm}]
}

puts "codes: chosen at tt from the typical table"
check code_load_up [dict get $results code 1] 22
check code_balanced [dict get $results code 2] 32
check code_load_down [dict get $results code 3] 37

puts "held run: corner table at the chosen codes, corner sigmas"
check held_load_up [ratio $results held 1] [expr {0.7 / 0.3}] 0.02
check held_balanced [ratio $results held 2] 1.0 0.02
check held_load_down [ratio $results held 3] [expr {0.1 / 0.3}] 0.02

puts "code 32 run: corner sigmas"
check fixed_load_up [ratio $results fixed 1] [expr {1.1 / 0.3}] 0.02
check fixed_balanced [ratio $results fixed 2] 1.0 0.02
check fixed_load_down [ratio $results fixed 3] [expr {-0.1 / 0.3}] 0.02

puts "typical run: the nominal instance at code 32 reads the balanced load"
lassign [dict get $results typical 4] real imaginary
check typical_nominal_uv [expr {1e6 * hypot($real, $imaginary)}] 0.0 0.01

finish
