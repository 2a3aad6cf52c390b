#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
source [file join $here .. benches decks.tcl]

lassign $argv sweep startup plots
if {$plots eq ""} { error "usage: plots.tcl SWEEP_FOLDER STARTUP_DAT PLOT_FOLDER" }
file mkdir $plots
set corners {tt ss_cold ss_hot ff_cold ff_hot}

proc write_rows {file rows} {
    set handle [open $file w]
    foreach row $rows { puts $handle $row }
    close $handle
}

# transistor points of the model bench: frequency and swing after the 1 us settling
foreach corner $corners {
    set folder [file join $sweep params spec model $corner]
    if {![file exists [file join $sweep $corner.dat]]} { error "no model sweep for $corner in $sweep" }
    set rows {}
    foreach vset $decks::vsets {
        set columns [measure::read [file join $folder osc_[string map {. p} $vset].dat]]
        set time [measure::column $columns time]
        set f [measure::frequency $time [measure::column $columns v(sq)] 1e-6]
        lassign [measure::extremes $time [measure::column $columns v(tri)] 1e-6 [lindex $time end]] low high
        lappend rows [format "%.2f %.6g %.5g" $vset [expr {$f / 1e6}] [expr {$high - $low}]]
    }
    write_rows [file join $plots ${corner}_transistors.dat] $rows
}

# TRI and SQ at tt, Vset 0.3 V: the last three periods of the bench's run
set columns [measure::read [file join $sweep params spec model tt osc_0p3.dat]]
set time [measure::column $columns time]
set rises [measure::edges $time [measure::column $columns v(sq)] $measure::level $measure::band rise]
if {[llength $rises] < 4} { error "too few periods for the TRI and SQ plot" }
set from [lindex $rises end-3]
set rows {}
foreach t $time tri [measure::column $columns v(tri)] sq [measure::column $columns v(sq)] {
    if {$t >= $from} { lappend rows [format "%.5f %.5f %.5f" [expr {($t - $from) * 1e9}] $tri $sq] }
}
write_rows [file join $plots tri_sq.dat] $rows

# start-up from the supply ramp, first 4 us
set columns [measure::read $startup]
set rows {}
foreach t [measure::column $columns time] vdd [measure::column $columns v(vdd)] \
        tri [measure::column $columns v(tri)] sq [measure::column $columns v(sq)] {
    if {$t <= 4e-6} { lappend rows [format "%.5f %.4f %.5f %.5f" [expr {$t * 1e6}] $vdd $tri $sq] }
}
write_rows [file join $plots startup.dat] $rows
