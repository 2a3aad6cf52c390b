load comp -silent
snap internal

set cell comp
source [file join [file dirname [info script]] draw.tcl]

# a diode: strip k joined in metal1 to the gate contacts on one side
proc diode {name k side} {
    set x [expr {[lindex $::span($name) 0] / 2.0 + [lindex $::span($name) 1] / 2.0}]
    set s $::sx($name,$k)
    set g $::gy($name,$side)
    rect metal1 [expr {min($x, $s) - 0.115}] [expr {$g - 0.115}] [expr {max($x, $s) + 0.115}] [expr {$g + 0.115}]
    rect metal1 [expr {$s - 0.115}] [expr {min($g, $::sy($name))}] [expr {$s + 0.115}] [expr {max($g, $::sy($name))}]
}

# The kit's contact on a single gate of 0.25 um or longer is under the metal1 area rule, so
# an unused one is lengthened away from the device.
proc lengthen {name side} {
    set x [expr {[lindex $::span($name) 0] / 2.0 + [lindex $::span($name) 1] / 2.0}]
    set g $::gy($name,$side)
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.145}] [expr {$g - 0.115}] [expr {$x + 0.145}] [expr {$g + 0.245}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$g - 0.245}] [expr {$x + 0.145}] [expr {$g + 0.115}]
    }
}

# rows: nmos tails (n1) centred on yn1, nmos pairs and logic (n2) hanging from ytop, pmos
# loads and logic (p) standing on ybot, so that every drain and gate meets pm at the same
# height whatever its width
set yn1 0
set ytop 7.2
set ybot 12.1
proc nrow {name model w l x} { device $name $model $w $l 1 $x [expr {$::ytop - $w / 2.0}] }
proc prow {name model w l x} { device $name $model $w $l 1 $x [expr {$::ybot + $w / 2.0}] }

# channels: nb under the tails, nm between the nmos rows, pm between nmos and pmos, pt
# over the pmos row; nets in braces share a height, their spans being apart
array set track {nb,NB -2.0}
foreach {nets y} {{T1 IB} 2.1 {T2 NB} 2.8 VSS 3.5} { foreach net $nets { set track(nm,$net) $y } }
# C and D, which move apart, are kept off neighbouring tracks, and X, Y and OUT have no
# moving neighbour over their spans
foreach {nets y} {ENB 7.95 {INP INN OUT X} 8.65 B 9.35 {EN C} 10.05 {A E Y} 10.75 D 11.45} {
    foreach net $nets { set track(pm,$net) $y }
}
# OUT crosses the cell in pt, away from the first and second stage, whose nodes it kicked
# through a run beside them in pm
foreach {nets y} {{VP OM} 15.2 VDD 15.9 OUT 16.6} { foreach net $nets { set track(pt,$net) $y } }

# input pair on the axis, M1 and M2 mirrored with their drains inside and a dummy at each
# end; the second pair the same way to its left
foreach {n w x} {D1a 4 -2.4  M1 4 -0.8  M2 4 0.8  D1b 4 2.4  D3a 1.5 -9.6  M3 1.5 -8.0  M4 1.5 -6.4  D3b 1.5 -4.8} {
    nrow $n nfet_01v8_lvt $w 0.25 $x
}
foreach {n s d dx gnet dnet snet} {
    M1 0 1 -0.75 INP A T1  M2 1 0 0.75 INN B T1  M3 0 1 -0.75 A C T2  M4 1 0 0.75 B D T2
} {
    strip $n $s $snet nm -1
    strip $n $d $dnet pm 1
    gate $n top $gnet pm $dx
    lengthen $n bottom
}
foreach {n k} {D1a 1 D1b 0 D3a 0 D3b 1} {
    tie $n
    strip $n $k VSS nm -1
}

# enable and bias left of the pairs
foreach {n x} {MBO -14.2 MBS -12.8 MEN -11.4} {
    nrow $n nfet_01v8 0.42 0.15 $x
}
slim MBO 0 VSS nm
slim MBO 1 NB nm
gate MBO top ENB pm -0.7
slim MBS 0 NB nm
slim MBS 1 IB nm
# MBS's gate joins MEN's in metal1, clear of their strips
rect metal1 -12.8 [expr {$gy(MBS,top) - 0.115}] -11.4 [expr {$gy(MBS,top) + 0.115}]
slim MEN 0 ENB pm
slim MEN 1 VSS nm
gate MEN top EN pm 0.75

# push-pull pull-downs and the output gate right of the pairs, each under its pmos
# M7 and M8 in two fingers with their drains in the middle, under M6 and M5
foreach {n w x} {M7 1 5.41  M8 0.85 7.76} {
    device $n nfet_01v8 $w 0.25 2 $x [expr {$ytop - $w / 2.0}]
}
strip M7 0 VSS nm 0
strip M8 0 VSS nm 0
nrow MXO nfet_01v8 0.42 0.15 9.45
nrow MI1N nfet_01v8 0.42 0.15 11.5
nrow MO3 nfet_01v8 0.84 0.15 13.0
nrow MO4 nfet_01v8 0.42 0.15 14.5
# M8's gate reaches the diode M7 along the gate row, so that E has no drop beside X
rect metal1 5.41 [expr {$gy(M7,top) - 0.115}] 7.76 [expr {$gy(M7,top) + 0.115}]
diode M7 1 top
strip M7 1 E pm 0
strip M8 1 X pm 0
foreach {n d s dx gnet dnet} {
    MXO 0 1 0.75 ENB X  MI1N 1 0 -0.75 X Y  MO3 1 0 0 - OUT  MO4 1 0 -0.75 ENB OUT
} {
    if {$hw($n) < 0.3} {
        slim $n $d $dnet pm
        slim $n $s VSS nm
    } else {
        strip $n $d $dnet pm 1
        strip $n $s VSS nm -1
    }
    if {$gnet ne "-"} { gate $n top $gnet pm $dx }
}

# tails side by side under the input pair, drains up to nm and gates down to nb, and the
# bias diode left of them
device MT1 nfet_01v8 2 1 4 -3.0 $yn1
device MT2 nfet_01v8 2 1 6 4.29 $yn1
foreach {n net dx} {MT1 T1 -0.645 MT2 T2 0.645} {
    for {set k 0} {$k <= $fingers($n)} {incr k} {
        strip $n $k [expr {$k % 2 ? $net : "VSS"}] nm 0.5
    }
    gate $n bottom NB nb $dx
}
device MB nfet_01v8 2 1 1 -11.0 $yn1
diode MB 0 bottom
lengthen MB top
strip MB 0 IB nm 0.5
strip MB 1 VSS nm 0.5

# the outer sources of M7 and M8 meet the VSS track in metal2 beside MT2's vias, which are
# too near for vias of their own
foreach {n k} {M7 4 M8 6} {
    via1 $sx($n,2) $sy($n)
    rect metal2 [expr {$sx($n,2) - 0.13}] $track(nm,VSS) [expr {$sx($n,2) + 0.13}] $sy($n)
    rect metal2 $sx(MT2,$k) [expr {$track(nm,VSS) - 0.19}] [expr {$sx($n,2) + 0.13}] [expr {$track(nm,VSS) + 0.19}]
}

# pmos row: loads over their pairs in the same orientation, dummies at the row ends of each
# group, sources up to pt and drains and gates down to pm
foreach {n w x} {
    PD1a 0.42 -2.4  MD1 0.42 -0.8  MD2 0.42 0.8  PD1b 0.42 2.4
    PD3a 1.5 -9.6   MD3 1.5 -8.0   MD4 1.5 -6.4  PD3b 1.5 -4.8
    PD5a 2 3.6      PD5b 2 9.68
} {
    prow $n pfet_01v8_lvt $w 0.35 $x
}
foreach {n source drain} {MD1 VDD A  MD2 VDD B  MD3 VP C  MD4 VP D} {
    diode $n 1 bottom
    strip $n 0 $source pt 1
    strip $n 1 $drain pm -1
}
# M6 and M5 in two fingers, drains in the middle over those of M7 and M8
foreach {n x dx gnet dnet} {M6 5.52 -0.75 C E  M5 7.76 0.75 D X} {
    device $n pfet_01v8_lvt 2 0.35 2 $x [expr {$ybot + 1.0}]
    foreach k {0 2} { strip $n $k VP pt 1 }
    strip $n 1 $dnet pm -1
    gate $n bottom $gnet pm $dx
}
foreach n {MD1 MD2 MD3 MD4} { lengthen $n top }
foreach {n k} {PD1a 0 PD1b 1 PD3a 0 PD3b 1 PD5a 0 PD5b 1} {
    tie $n
    strip $n $k VDD pt 1
}

# header and enable inverter on the left, output gate on the right over its nmos
prow MH pfet_01v8 4 0.3 -13.0
prow MEP pfet_01v8 0.42 0.15 -11.4
prow MI1P pfet_01v8 1 0.15 11.5
prow MO2 pfet_01v8 2 0.15 13.0
prow MO1 pfet_01v8 2 0.15 14.5
strip MH 0 VDD pt 1
strip MH 1 VP pt 1
gate MH bottom ENB pm
lengthen MH top
slim MEP 0 ENB pm
slim MEP 1 VDD pt
gate MEP bottom EN pm 0.75
strip MI1P 1 Y pm -1
strip MI1P 0 VDD pt 1
gate MI1P bottom X pm -0.75
strip MO2 1 OUT pm -1
strip MO2 0 OM pt 1

# Y reaches the gates of MO3 and MO2 in metal1 beside each row, from the drains of MI1N and
# MI1P, rather than in a second column across the channel
set yx [expr {$sx(MO3,0) - 0.53}]
foreach {n g d dy} [list MO3 $gy(MO3,top) MI1N $sy(MI1N) MO2 $gy(MO2,bottom) MI1P [expr {$sy(MI1P) - $hw(MI1P) + 0.14}]] {
    rect metal1 [expr {$yx - 0.115}] [expr {$g - 0.115}] [expr {$sx($n,0) + 0.22}] [expr {$g + 0.115}]
    rect metal1 [expr {$yx - 0.115}] [expr {min($g, $dy) - 0.115}] [expr {$yx + 0.115}] [expr {max($g, $dy) + 0.115}]
    rect metal1 $sx($d,1) [expr {$dy - 0.115}] [expr {$yx + 0.115}] [expr {$dy + 0.115}]
}
strip MO1 1 VDD pt 1
strip MO1 0 OM pt -1
gate MO1 bottom ENB pm -0.75

# tap rings, the nmos ring round both nmos rows
set xl -16.0
set xr 16.0
set ring_n [list $xl -3.0 $xr 8.47]
set ring_p [list $xl 9.17 $xr 17.57]
ring psubdiff psubdiffcont {*}$ring_n
ring nsubdiff nsubdiffcont {*}$ring_p
lassign $ring_p px1 py1 px2 py2
rect nwell [expr {$px1 - 0.2}] [expr {$py1 - 0.2}] [expr {$px2 + 0.2}] [expr {$py2 + 0.2}]
foreach x [list [expr {$xl + 0.285}] [expr {$xr - 0.285}]] {
    drop VSS nm $x $track(nm,VSS)
    drop VDD pt $x $track(pt,VDD)
}

# NB from the enable switches down to the tail gates, OUT from its drains up to pt
trunk NB -13.5 {nm nb}
trunk OUT 15.6 {pm pt}

# outline, with the pads on it
set left [expr {$xl - 0.2}]
set right [expr {$xr + 0.2}]
set bottom -3.2
set top [expr {$py2 + 0.2}]

# INP and INN leave their gates in metal4 and run to their pads over the source drops of
# the nmos row, which stand still, rather than across the drops of X, Y and OUT, whose
# edges kicked the ramp on INN
set yin 4.5
foreach {net x pad} [list INP -1.55 $left INN 1.55 $right] {
    via3 $x $track(pm,$net)
    rect metal4 [expr {$x - 0.2}] [expr {$yin - 0.2}] [expr {$x + 0.2}] [expr {$track(pm,$net) + 0.2}]
    rect metal4 $pad [expr {$yin - 0.2}] [expr {$x + ($x < 0 ? 0.2 : -0.2)}] [expr {$yin + 0.2}]
}
foreach {net channel} {IB nm EN pm OUT pt} {
    via3 [expr {$left + 1}] $track($channel,$net)
    lappend reach($channel,$net) [expr {$left + 1}]
}

tracks

set pads {}
foreach {net y} [list IB 0.5 INP $yin EN $track(pm,EN) OUT $track(pt,OUT)] {
    rect metal4 $left [expr {$y - 1}] [expr {$left + 2}] [expr {$y + 1}]
    lappend pads $net [expr {$left + 1}] $y
}
rect metal4 [expr {$right - 2}] [expr {$yin - 1}] $right [expr {$yin + 1}]
lappend pads INN [expr {$right - 1}] $yin
# IB's pad stands 4 um under INP's, on a neck from its track
rect metal4 [expr {$left + 0.8}] 1.5 [expr {$left + 1.2}] [expr {$track(nm,IB) + 0.2}]

# supply pads, VDD on the top of the n ring over its track, VSS under the p ring
rect metal4 -3 [expr {$top - 2}] 3 $top
foreach x {-2.4 -1.2 0 1.2 2.4} { via3 $x $track(pt,VDD) }
set yb [expr {-3.0 + 0.285}]
rect metal2 -2.6 [expr {$yb - 0.19}] 2.6 [expr {$yb + 0.19}]
rect metal3 -2.6 [expr {$yb - 0.2}] 2.6 [expr {$yb + 0.2}]
foreach x {-2.4 -1.2 0 1.2 2.4} { stack $x $yb }
rect metal4 -3 $bottom 3 [expr {$bottom + 2}]

# ports
pin VDD metal4 0 [expr {$top - 1}]
pin VSS metal4 0 [expr {$bottom + 1}]
foreach net {INP INN OUT IB EN} {
    set i [lsearch $pads $net]
    pin $net metal4 [lindex $pads [expr {$i + 1}]] [lindex $pads [expr {$i + 2}]]
}

finish
