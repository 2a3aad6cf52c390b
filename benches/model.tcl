#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here decks.tcl]

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set osdi [file join $root build model sentry_ramp.osdi]

proc run {name body} {
    decks::run $::dir $name $body
}

# the top cell is one of the bench's cells, so the netlist holds it
proc transistors {} {
    return ".include $::header\n.include $::netlist"
}

# lead resistor, integ alone with RAMP held and TRI driven

set text [run integ_alone ".include $header
.include $netlist
vramp ramp 0 0.9
vtri tri 0 dc 0.9 ac 1
xinteg ramp tri 0 integ

.control
set num_threads=1
ac lin 1 1meg 1meg
let y_re = real(-i(vtri)) * 1e6
let y_im = imag(-i(vtri)) * 1e6
echo \"y_re = \$&y_re\"
echo \"y_im = \$&y_im\"
.endc"]
set rz [measure::series_resistance [lmap part {y_re y_im} {expr {[decks::value $text $part] * 1e-6}}]]

# both sides of the lead resistor and the X levels, TRI held at mid-band. The AC point
# is 1 MHz because part of RAMP's capacitance falls away above a few MHz, and the
# ramps see the low-frequency value.

set text [run tri_node "[transistors]
[decks::supplies 0.15]
vtri tri 0 dc 0.9 ac 1

.control
set num_threads=1
op
let idd_static = -i(vsup) * 1e6
let xhigh = max(v(xdut.xp), v(xdut.xn))
let xlow = min(v(xdut.xp), v(xdut.xn))
echo \"idd_static = \$&idd_static\"
echo \"xhigh = \$&xhigh\"
echo \"xlow = \$&xlow\"
ac lin 1 1meg 1meg
let y_re = real(-i(vtri)) * 1e6
let y_im = imag(-i(vtri)) * 1e6
let drop_re = real(1 - v(xdut.ramp))
let drop_im = imag(1 - v(xdut.ramp))
echo \"y_re = \$&y_re\"
echo \"y_im = \$&y_im\"
echo \"drop_re = \$&drop_re\"
echo \"drop_im = \$&drop_im\"
.endc"]
# a bias that stayed off in the operating point would leave the X levels at a rail
if {[decks::value $text idd_static] < 20} { error "the oscillator did not bias up in the operating point" }
set admittance [lmap part {y_re y_im} {expr {[decks::value $text $part] * 1e-6}}]
# RAMP's drop below TRI is printed rather than RAMP itself, to keep its digits at 1 MHz
set ramp [list [expr {1 - [decks::value $text drop_re]}] [expr {-[decks::value $text drop_im]}]]
lassign [measure::split_capacitance 1e6 $admittance $ramp $rz] c_tri c_ramp
set xhigh [decks::value $text xhigh]
set xlow [decks::value $text xlow]

# mult alone at the driver's X levels

set points {0.06 0.10 0.14 0.18 0.22 0.26 0.30}
set sweep ""
foreach vset $points {
    set tag [string map {. p} $vset]
    append sweep "
alter vyp dc = [expr {0.9 + $vset / 2}]
alter vyn dc = [expr {0.9 - $vset / 2}]
alter vxp dc = $xhigh
alter vxn dc = $xlow
alter vck dc = $env(SIGNOFF_VDD)
op
let current = i(vout) * 1e6
echo \"ipos_$tag = \$&current\"
alter vxp dc = $xlow
alter vxn dc = $xhigh
alter vck dc = 0
op
let current = i(vout) * 1e6
echo \"ineg_$tag = \$&current\""
}
set text [run mult_alone "[transistors]
vsup vdd 0 {vdd}
vxp xp 0 $xhigh
vxn xn 0 $xlow
vyp yp 0 0.9
vyn yn 0 0.9
ib vdd ib 2u
vout out 0 0.9
vck ck 0 0
xmult vdd 0 xp xn yp yn out ib ck mult

.control
set num_threads=1
$sweep
.endc"]
set odd {}
set even {}
foreach vset $points {
    set tag [string map {. p} $vset]
    set positive [expr {[decks::value $text ipos_$tag] * 1e-6}]
    set negative [expr {[decks::value $text ineg_$tag] * 1e-6}]
    lappend odd [expr {($positive - $negative) / 2}]
    lappend even [expr {($positive + $negative) / 2}]
}
lassign [measure::line $points $odd] slope intercept
set k [expr {$slope / 0.3}]
set yos [expr {-$intercept / $slope}]
set ios [lindex $even 2]

# loop delay of comp, driver and the mult reversal, at the slope of each Vset

# TRI starts below VREFL, where only SQ high is consistent, is set just under each
# threshold, ramps through it for 5 ns more and holds while the current reverses
proc forced {slope} {
    set lead 60e-9
    set hold 120e-9
    set over [expr {$slope * 5e-9}]
    set t 50e-9
    set points "0 0.7 $t 0.7"
    foreach {level sign} {1.05 1 0.75 -1} {
        set start [expr {$level - $sign * $slope * $lead}]
        set t [expr {$t + 10e-9}]
        append points " $t $start"
        set t [expr {$t + $lead + 5e-9}]
        append points " $t [expr {$level + $sign * $over}]"
        set t [expr {$t + $hold}]
        append points " $t [expr {$level + $sign * $over}]"
    }
    return [list $points $t]
}

set node [dict create k $k yos $yos c_tri $c_tri c_ramp $c_ramp rz $rz]
set delays {}
set levels {}
set charges {}
foreach vset $decks::vsets {
    lassign [forced [decks::slope $node $vset]] points stop

    # the same TRI at Vset = 0 carries only the offsets and the route switch charge, so the
    # difference of the two mult currents is the reversal alone; linearize puts both on one grid
    set runs {}
    foreach {run_tag supply} [list [string map {. p} $vset] $vset zero_[string map {. p} $vset] 0] {
        set name delay_$run_tag
        run $name "[transistors]
[decks::supplies $supply]
vtri tri 0 pwl($points)
.tran 0.02n $stop 0 0.05n
.save v(tri) v(xdut.ramp) v(sq) i(vtri)

.control
set num_threads=1
run
linearize v(tri) v(xdut.ramp) v(sq) i(vtri)
set wr_singlescale
set wr_vecnames
wrdata $dir/$name.dat v(tri) v(xdut.ramp) v(sq) i(vtri)
.endc"
        set columns [measure::read [file join $dir $name.dat]]
        set time [measure::column $columns time]
        set tri [measure::column $columns v(tri)]
        set ramp [measure::column $columns v(xdut.ramp)]

        # through rz into TRI, then what mult drives into RAMP
        set current [measure::node_current $time $tri [measure::column $columns i(vtri)] $c_tri]
        set current [measure::node_current $time $ramp $current $c_ramp]
        lappend runs [list $time $ramp $current [measure::column $columns v(sq)]]
    }
    lassign [lindex $runs 0] time ramp current sq
    lassign [lindex $runs 1] zero_time zero_ramp zero
    set name delay_[string map {. p} $vset]
    if {$zero_time ne $time} { error "$name: the two runs are not on one time grid" }

    # the comparator sees RAMP, which leads TRI by the drop across rz
    set difference [lmap a $ramp b $sq {expr {$a - $b}}]

    # first crossings only: kickback onto SQ can recross it within a nanosecond
    set up [lindex [measure::crossings $time $difference 0 rise] 0]
    set down {}
    foreach edge [measure::crossings $time $difference 0 fall] {
        if {$up ne "" && $edge > $up + 100e-9} { set down $edge; break }
    }
    if {$up eq "" || $down eq ""} { error "$name: RAMP never crossed SQ both ways" }

    # SQ halfway after each crossing: the comparator and driver alone
    set switched {}
    foreach at [list $up $down] direction {fall rise} {
        foreach edge [measure::crossings $time $sq 0.9 $direction] {
            if {$edge > $at} { lappend switched [expr {$edge - $at}]; break }
        }
    }
    if {[llength $switched] != 2} { error "$name: SQ did not switch after both crossings" }
    set logic [expr {([lindex $switched 0] + [lindex $switched 1]) / 2}]

    # charge-weighted delay of the reversal alone: the whole loop
    set reversal [lmap a $current b $zero {expr {$a - $b}}]
    set loop [expr {([measure::charge_delay $time $reversal $up 30e-9 100e-9] + \
        [measure::charge_delay $time $reversal $down 30e-9 100e-9]) / 2}]
    if {$loop <= $logic} { error "$name: the current reverses before SQ switches" }

    # switch charge at each turnover against the RAMP level there
    foreach at [list $up $down] {
        lappend levels [measure::interpolate $time $zero_ramp $at]
        lappend charges [measure::edge_charge $time $zero $at 100e-9]
    }

    # a lag passes its halfway point after ln 2 of its time constant
    set tag [string map {. p} $vset]
    measure::print sq_${tag}_ns [expr {$logic * 1e9}]
    measure::print loop_${tag}_ns [expr {$loop * 1e9}]
    dict set delays $vset [list [expr {$logic / log(2)}] [expr {$loop - $logic}]]
}

# the charge that leaves RAMP at an edge, c_sw (RAMP - v_sw)
lassign [measure::line $levels $charges] slope intercept
set c_sw [expr {-$slope}]
set v_sw [expr {-$intercept / $slope}]
measure::print c_sw_ff [expr {$c_sw * 1e15}]
measure::print v_sw_v $v_sw

# transistors and model

set models {}
set transistors {}
foreach vset $decks::vsets {
    set tag [string map {. p} $vset]
    lassign [dict get $delays $vset] tau tau_m

    # settle 1 us, then about six periods
    set parameters [dict merge $node [dict create ios $ios tau $tau tau_m $tau_m c_sw $c_sw v_sw $v_sw]]
    set period [decks::period $parameters $vset]
    set settle 1e-6
    set tstop [expr {$settle + 6.5 * $period}]

    run osc_$tag "[transistors]\n[decks::oscillator $dir osc_$tag $tstop $vset]"
    set columns [measure::read [file join $dir osc_$tag.dat]]
    set time [measure::column $columns time]
    set transistor [measure::frequency $time [measure::column $columns v(sq)] $settle]
    if {$vset == 0.3} {
        set idd [expr {-[measure::mean $time [measure::column $columns i(vsup)] $settle [lindex $time end]]}]
    }

    run model_$tag "[decks::model $osdi $env(SIGNOFF_VDD) $parameters]\n[decks::oscillator $dir model_$tag $tstop $vset]"
    set columns [measure::read [file join $dir model_$tag.dat]]
    set model [measure::frequency [measure::column $columns time] [measure::column $columns v(sq)] $settle]

    lappend models $model
    lappend transistors $transistor
    measure::print tau_${tag}_ns [expr {$tau * 1e9}]
    measure::print tau_m_${tag}_ns [expr {$tau_m * 1e9}]
    measure::print f_tran_${tag}_mhz [expr {$transistor / 1e6}]
    measure::print f_model_${tag}_mhz [expr {$model / 1e6}]
    measure::print err_${tag}_pct [measure::agreement_pct $model $transistor]
}

measure::print k_ua_v2 [expr {$k * 1e6}]
measure::print yos_mv [expr {$yos * 1e3}]
measure::print ios_na [expr {$ios * 1e9}]
measure::print c_tri_pf [expr {$c_tri * 1e12}]
measure::print c_ramp_ff [expr {$c_ramp * 1e15}]
measure::print rz_ohm $rz
measure::print idd_ua [expr {$idd * 1e6}]
measure::print freq_err_pct [measure::agreement_pct $models $transistors]
