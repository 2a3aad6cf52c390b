#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
source [file join $here .. benches decks.tcl]

lassign $argv parameters out record
if {$record eq ""} { error "usage: sweep.tcl PARAMETER_FOLDER OUT_FOLDER RECORD" }
set osdi [file normalize build/model/sentry_ramp.osdi]
if {![file exists $osdi]} { error "no compiled model at $osdi" }
file mkdir $out

set vsets {}
for {set k 1} {$k <= 35} {incr k} { lappend vsets [format %.2f [expr {$k / 100.0}]] }
set order {tt ss_cold ss_hot ff_cold ff_hot}

proc read_text {file} {
    if {![file readable $file]} { error "no file $file" }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return $text
}

# model parameters of one corner, from the model bench's own printout
proc corner_parameters {folder} {
    set log [read_text [file join $folder command.log]]
    set header [read_text [file join $folder header.spice]]
    if {![regexp -line {^\.param vdd=(\S+)$} $header - vdd]} { error "$folder: no supply in header.spice" }
    set result [dict create vdd $vdd]
    foreach {name figure scale} {k k_ua_v2 1e-6 yos yos_mv 1e-3 ios ios_na 1e-9 c_tri c_tri_pf 1e-12 c_ramp c_ramp_ff 1e-15
            rz rz_ohm 1 c_sw c_sw_ff 1e-15 v_sw v_sw_v 1 idd idd_ua 1e-6} {
        dict set result $name [expr {[decks::value $log $figure] * $scale}]
    }
    foreach name {tau tau_m} {
        dict set result $name [lmap vset $decks::vsets {expr {[decks::value $log ${name}_[string map {. p} $vset]_ns] * 1e-9}}]
    }
    return $result
}

proc model_for {corner vset} {
    set parameters [dict remove $corner vdd]
    foreach name {tau tau_m} {
        dict set parameters $name [measure::interpolate $decks::vsets [dict get $corner $name] $vset]
    }
    set period [decks::period $parameters $vset]
    return [list [decks::model $::osdi [dict get $corner vdd] $parameters] $period]
}

set names [lsort [lmap folder [glob -nocomplain -type d -directory $parameters *] {file tail $folder}]]
set corners {}
foreach name [concat $order $names] {
    if {$name in $names && $name ni $corners} { lappend corners $name }
}
if {[llength $corners] == 0} { error "no corner folders in $parameters" }

set summary {}
set misses {}
set step_rows {}
foreach name $corners {
    set corner [corner_parameters [file join $parameters $name]]
    set folder [file join $out $name]
    file mkdir $folder

    # frequency, duty and swing over Vset
    set table [open [file join $out $name.dat] w]
    puts $table "# vset_v freq_mhz duty_pct tri_pp_v"
    set frequencies {}
    set swings {}
    set duties {}
    foreach vset $vsets {
        lassign [model_for $corner $vset] model period
        set run sweep_[string map {. p} $vset]
        set tstop [expr {1e-6 + 12.5 * $period}]
        decks::run $folder $run "$model\n[decks::oscillator $folder $run $tstop $vset]"
        set figures [measure::oscillation [measure::read [file join $folder $run.dat]]]
        file delete [file join $folder $run.dat]
        dict with figures {
            puts $table [format "%.2f %.6g %.4g %.5g" $vset $freq_mhz $duty_pct $tri_pp_v]
            lappend frequencies $freq_mhz
            lappend swings $tri_pp_v
            lappend duties $duty_pct
            if {$tri_pp_v < 0.27 || $tri_pp_v > 0.33} { lappend misses "$name, Vset $vset V: triangle [format %.4f $tri_pp_v] V, outside 0.27 to 0.33 V" }
            if {$duty_pct < 45 || $duty_pct > 55} { lappend misses "$name, Vset $vset V: duty [format %.2f $duty_pct]%, outside 45 to 55%" }
        }
    }
    close $table

    set inner_x {}
    set inner_y {}
    foreach vset $vsets f $frequencies {
        if {$vset >= 0.06 && $vset <= 0.30} { lappend inner_x $vset; lappend inner_y $f }
    }
    lassign [measure::line_error_pct $inner_x $inner_y] inner_error gain
    lassign [measure::line_error_pct $vsets $frequencies] full_error
    if {$inner_error > 6} { lappend misses "$name: fit error [format %.2f $inner_error]% over 0.06 to 0.3 V, over 6%" }
    if {$full_error > 6} { lappend misses "$name: fit error [format %.2f $full_error]% over 0.01 to 0.35 V, over 6%" }
    lappend summary [list $name $gain $inner_error $full_error \
        [tcl::mathfunc::min {*}$swings] [tcl::mathfunc::max {*}$swings] \
        [tcl::mathfunc::min {*}$duties] [tcl::mathfunc::max {*}$duties] \
        [lindex $frequencies [lsearch $vsets 0.30]]]

    # steps of 5% of Vset, up and down, 2 us into the run
    foreach vset $decks::vsets {
        foreach direction {up down} {
            set after [expr {$direction eq "up" ? 1.05 * $vset : $vset / 1.05}]
            lassign [model_for $corner [expr {min($vset, $after)}]] model period
            set run step_[string map {. p} $vset]_$direction
            set tstop [expr {2e-6 + 12.5 * $period}]
            decks::run $folder $run "$model\n[decks::oscillator $folder $run $tstop $vset $after 2e-6]"
            set columns [measure::read [file join $folder $run.dat]]
            file delete [file join $folder $run.dat]
            set time [measure::column $columns time]
            set rises [measure::edges $time [measure::column $columns v(sq)] $measure::level $measure::band rise]
            set settle [measure::settling $rises 2e-6 0.005]
            lassign [measure::extremes $time [measure::column $columns v(tri)] 2e-6 [lindex $time end]] low high
            lappend step_rows [list $name $vset $after $settle [expr {$high - $low}] $period]
        }
    }
}

# record, named by its commit before the record itself makes the tree dirty
if {[catch {exec git describe --always --dirty} commit]} { set commit "a tree outside git" }
set handle [open $record w]
puts $handle "# Model sweep"
puts $handle ""
puts $handle "Generated by `make sweep` (scripts/sweep.tcl) on $commit from the Verilog-A model, with the"
puts $handle "parameters that the model bench took from the transistors at each corner (mult and integ"
puts $handle "extracted); no figure here is a transistor figure."
puts $handle "Vset runs from 0.01 to 0.35 V in 10 mV steps. The delay at each Vset is interpolated between the"
puts $handle "bench's three slopes and held beyond them."
puts $handle ""
puts $handle "| Corner | Gain (MHz/V) | Fit error 0.06 to 0.3 V | Fit error 0.01 to 0.35 V | Triangle (V) | Duty (%) | f at 0.3 V (MHz) |"
puts $handle "|---|---|---|---|---|---|---|"
foreach row $summary {
    lassign $row name gain inner full low high dlow dhigh f30
    puts $handle [format "| %s | %.2f | %.2f%% | %.2f%% | %.4f to %.4f | %.2f to %.2f | %.3f |" $name $gain $inner $full $low $high $dlow $dhigh $f30]
}
puts $handle ""
puts $handle "Vset steps of 5% up and down, as a frequency-lock loop makes them. Settling is the time from the"
puts $handle "step until every later period lies within 0.5% of the final one; the triangle is its largest"
puts $handle "peak-to-peak swing after the step."
puts $handle ""
puts $handle "| Corner | Vset step (V) | Settling (us) | Periods | Triangle after the step (V) |"
puts $handle "|---|---|---|---|---|"
foreach row $step_rows {
    lassign $row name from to settle swing period
    puts $handle [format "| %s | %.3f to %.4f | %.2f | %.1f | %.4f |" $name $from $to [expr {$settle * 1e6}] [expr {$settle / $period}] $swing]
}
puts $handle ""
puts $handle "## Misses"
puts $handle ""
if {[llength $misses] == 0} {
    puts $handle "None: every Vset of the sweep keeps the triangle within 0.27 to 0.33 V and the duty within 45 to"
    puts $handle "55%, and both fits stay within 6%."
} else {
    puts $handle "Against the limits of the specification (triangle 0.27 to 0.33 V, duty 45 to 55%, fit error 6%),"
    puts $handle "applied at every Vset of the sweep. The specification sets the fit over 0.06 to 0.3 V only. The"
    puts $handle "frequency runs through the origin while a line fitted over the whole sweep does not, so the"
    puts $handle "error in % of a small reading grows as Vset falls."
    puts $handle ""
    foreach miss $misses { puts $handle "- $miss" }
}
close $handle
puts "sweep: [llength $corners] corners, [llength $misses] misses, record in $record"
