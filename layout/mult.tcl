load mult -silent
snap internal

set cell mult
source [file join [file dirname [info script]] draw.tcl]

# quad array: rows of 1.2 / 7.5 lvt units at a fixed pitch, a dummy row above and below
# row 1 (upper): M1 M2 M3 M4 MR3, row 2: M4 M3 M2 M1 MR4, so each quad device has
# one half in each row, mirrored about the array centre
set ql 7.5
set qx 9.6
set qy 7.4
set q0x 0
set q0y 0
set rows {
    {D D D D D D D}
    {D M1a M2a M3a M4a MR3 D}
    {D M4b M3b M2b M1b MR4 D}
    {D D D D D D D}
}
set dummies {}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set n [lindex $rows $r $c]
        set x [expr {$q0x + $c * $qx}]
        set y [expr {$q0y - $r * $qy}]
        if {$n eq "D"} { set n QD${r}$c; lappend dummies $n }
        set ::quadpos($n) [list $x $y]
        device $n nfet_01v8_lvt 1.2 $ql 1 $x $y
    }
}

# axis of symmetry of the cell, shared by both arrays, the mirror and the switches
set axis [expr {$q0x + 3 * $qx}]

# channels: qa above row 1 (its gates), qb between rows 1 and 2 (row 1 sources and drains,
# row 2 gates), qc below row 2 (row 2 sources and drains)
set ya [expr {$q0y - 1 * $qy + $qy / 2}]
set yb [expr {$q0y - 2 * $qy + $qy / 2}]
set yc [expr {$q0y - 3 * $qy + $qy / 2}]
array set track [list qa,XP [expr {$ya + 0.5}] qa,XN [expr {$ya - 0.5}]]
# Q14 and Q23 never on neighbouring tracks, each between RP and its own Y source
foreach {net dy} {XP 2.1 YSP 1.4 Q14 0.7 RP 0 Q23 -0.7 YSN -1.4 XN -2.1} { set track(qb,$net) [expr {$yb + $dy}] }
foreach {net dy} {YSP 1.4 Q14 0.7 RP 0 Q23 -0.7 YSN -1.4} { set track(qc,$net) [expr {$yc + $dy}] }

# half devices: gate, left strip, right strip
set halves {
    M1a XP YSP Q14   M2a XN YSP Q23   M3a XP YSN Q23   M4a XN YSN Q14   MR3 XP YSN RP
    M4b XN Q14 YSN   M3b XP Q23 YSN   M2b XN Q23 YSP   M1b XP Q14 YSP   MR4 XN RP YSN
}
foreach {n g s d} $halves {
    set channel [expr {[string index $n end] eq "a" || $n eq "MR3" ? "qb" : "qc"}]
    if {$n eq "MR3"} {
        # the replica's gate goes down, so that XP and XN reach the same columns in qb
        gate $n bottom $g qb
    } elseif {$channel eq "qb"} {
        gate $n top $g qa
    } else {
        gate $n top $g qb
    }
    strip $n 0 $s $channel -0.5
    strip $n 1 $d $channel -0.5
}
foreach n $dummies { tie $n }

# dummies: end units tie to the ring sides, the top and bottom rows to bars along them
set ring_q {-6.07 -40.17 63.67 11.77}
lassign $ring_q rx1 ry1 rx2 ry2
foreach r {1 2} {
    set y [expr {$q0y - $r * $qy}]
    rect metal1 [expr {$rx1 + 0.4}] [expr {$y - 0.3}] [expr {$q0x - $ql / 2 - 0.145}] [expr {$y + 0.3}]
    rect metal1 [expr {$q0x + 6 * $qx + $ql / 2 + 0.145}] [expr {$y - 0.3}] [expr {$rx2 - 0.4}] [expr {$y + 0.3}]
}
rect metal1 [expr {$rx1 + 0.4}] [expr {$q0y + 0.76}] [expr {$rx2 - 0.4}] [expr {$q0y + 1.3}]
set yd [expr {$q0y - 3 * $qy}]
rect metal1 [expr {$rx1 + 0.4}] [expr {$yd - 1.3}] [expr {$rx2 - 0.4}] [expr {$yd - 0.76}]

# Y followers below the array, under the gaps between columns 1-2 and 4-5, so their
# drops pass between the row 2 drops
set yf -31.5
device MF1 nfet_01v8_lvt 8 8 1 [expr {$q0x + 1.5 * $qx}] $yf
device MF2 nfet_01v8_lvt 8 8 1 [expr {$q0x + 4.5 * $qx}] $yf
array set track {qd,YP -36.6 qd,YN -37.3 qd,FP -38.0 qd,FN -38.7}
strip MF1 0 YSP qc 0.5
strip MF1 1 FP qd -0.5
gate MF1 bottom YP qd
strip MF2 0 YSN qc 0.5
strip MF2 1 FN qd -0.5
gate MF2 bottom YN qd

# drain switches above the top dummies, mirrored about the axis: the SNB pair outside, the
# SB pair inside and a dummy at each end, with the quad drains on the outer strips
set ys 6.8
array set track {qs,Q14 2.1 qs,A 2.8 qs,B 2.8 qs,Q23 3.5 qt,SB 9.9 qt,SNB 10.6}
foreach {n dx g q f} {DS1 -6.5 - - -  MDA14 -3.9 SNB Q14 A  MDA23 -1.3 SB Q23 A
                      MDB14 1.3 SB Q14 B  MDB23 3.9 SNB Q23 B  DS2 6.5 - - -} {
    set x [expr {$axis + $dx}]
    device $n nfet_01v8_lvt 4 0.15 2 $x $ys
    if {$g eq "-"} {
        tie $n
        rect metal1 [expr {$x - 0.115}] [expr {$ys + 1.9}] [expr {$x + 0.115}] [expr {$ry2 - 0.3}]
        continue
    }
    strip $n 0 $q qs -0.5
    strip $n 2 $q qs -0.5
    strip $n 1 $f qs -0.5
    gate $n top $g qt [expr {$dx < 0 ? -0.915 : 0.915}]
}

ring psubdiff psubdiffcont {*}$ring_q

# a tap across the array between the two rows, so both rows see the same substrate
tap psubdiff psubdiffcont $rx1 $rx2 $yb

# pmos source units, two fingers of 20 / 10: row 1 B A R A B, row 2 A B R B A,
# dummies at both ends; outer strips are sources, the middle strip the drain
set px 21.3
set yp1 86.4
set yp2 61.2
set prow1 {PD10 MPB1 MPA1 MP0A MPA2 MPB2 PD16}
set prow2 {PD20 MPA3 MPB3 MP0B MPB4 MPA4 PD26}
# pb and pc give A and B the same neighbours: PIN next to the short track, VDD and the
# n-tap next to the long one
array set track {pa,VDD 97.6}
array set track {pb,PIN 75.2 pb,A 74.5 pb,RP 73.8 pb,B 73.1 pb,VDD 72.4}
# The gate drop of MP0B passes over the drain of MCB, so PIN runs above B2. A2 and B2
# share a height, their spans being apart.
array set track {pc,PIN 50.0 pc,B 49.3 pc,RP 48.6 pc,A 47.9 pc,VDD 47.2 pc,OUT 45.5 pc,A2 44.8
                 pc,B2 44.8 pc,NB 44.1}
proc drain_of {name} {
    switch -glob $name { MPA* { return A } MPB* { return B } MP0* { return RP } }
}
# sources up, drains and gates down
foreach {row y up down} [list $prow1 $yp1 pa pb $prow2 $yp2 pb pc] {
    for {set c 0} {$c < 7} {incr c} {
        set n [lindex $row $c]
        device $n pfet_01v8 20 10 2 [expr {$axis + ($c - 3) * $px}] $y
        strip $n 0 VDD $up 0.5
        if {$c == 0 || $c == 6} {
            tie $n
            strip $n 1 VDD $up 0.5
        } else {
            strip $n 2 VDD $up 0.5
            strip $n 1 [drain_of $n] $down -0.5
            gate $n bottom PIN $down 2.645
        }
    }
}

# cascode row: MCA and MCB either side of MP0C on the axis, their route switches beyond
# them and a dummy at each end, with strips up to pc and gates down to pd
set yp3 38.2
# nets in braces share a height, their spans being apart
set y 22.5
foreach nets {S SN YSP YSN {FP VDD} FN {IB CB} {CKB UP} CK {PB RP} SNB SB VBC VBN PIN} {
    foreach net $nets { set track(pd,$net) $y }
    set y [expr {$y + 0.7}]
}
foreach {n dx} {DP1 -10.4 MRAN -7.8 MRAO -5.2 MCA -2.6 MP0C 0 MCB 2.6 MRBN 5.2 MRBO 7.8 DP2 10.4} {
    if {$n in {MCA MP0C MCB}} {
        device $n pfet_01v8_lvt 6 0.5 2 [expr {$axis + $dx}] $yp3
    } else {
        device $n pfet_01v8_lvt 4 0.35 2 [expr {$axis + $dx}] $yp3
    }
}
foreach {n s g d} {MRAN A2 SNB NB  MRAO A2 SB OUT  MCA A VBC A2  MP0C PIN VBC RP  MCB B VBC B2
                   MRBN B2 SB NB  MRBO B2 SNB OUT} {
    strip $n 0 $s pc 0.5
    strip $n 2 $s pc 0.5
    strip $n 1 $d pc 0.5
    gate $n bottom $g pd
}
foreach n {DP1 DP2} {
    tie $n
    strip $n 1 VDD pc 0.5
}

# follower sources and bias beyond the phase generator: sources up, drains and most gates down
device MIF2 pfet_01v8 8 8 1 [expr {$axis - 25}] $yp3
device MB3 pfet_01v8 8 8 1 [expr {$axis - 35}] $yp3
device MIF1 pfet_01v8 8 8 1 [expr {$axis - 46.5}] $yp3
device MB5 pfet_01v8_lvt 0.68 1.2 1 [expr {$axis + 19.5}] $yp3
device MU2 pfet_01v8 0.42 4 1 [expr {$axis + 24.5}] $yp3
foreach {n d g gch dx} {MIF1 FP PB pd 0  MB3 PB PB pd 0  MIF2 FN PB pd 0  MB5 VBC VBC pd 0
                        MU2 UP RP pc 0} {
    strip $n 0 VDD pc 0.5
    strip $n 1 $d pd -0.5
    gate $n [expr {$gch eq "pc" ? "top" : "bottom"}] $g $gch $dx
}

set ring_p {-47.3 32.9 104.9 98.77}
lassign $ring_p px1 py1 px2 py2
ring nsubdiff nsubdiffcont {*}$ring_p
rect nwell [expr {$px1 - 0.2}] [expr {$py1 - 0.2}] [expr {$px2 + 0.2}] [expr {$py2 + 0.2}]
foreach y {46.9 72.1} { tap nsubdiff nsubdiffcont $px1 $px2 $y }
foreach channel {pa pb pc} {
    foreach x [list [expr {$px1 + 0.285}] [expr {$px2 - 0.285}]] { drop VDD $channel $x $track($channel,VDD) }
}
drop VDD pd 100 [expr {$py1 + 0.285}]

# nmos row above the ring: the mirror MN0 MN1 MN1 MN0, its cascodes at the ends, their
# route switches beyond them and a dummy at each end, with the phase generator and the
# bias outside. Strips go down to ne and gates up to pd.
set yn 20.5
array set track {ne,VSS 12.5 ne,NC 13.2 ne,NB 13.9 ne,N0 14.6 ne,N1 14.6 ne,OUT 15.3 ne,ND 16.0}
foreach {n dx} {DM1 -21.55 MR0N -18.95 MR0O -16.35 MN0C -13.3 MN0a -8.55 MN1a -2.85
                MN1b 2.85 MN0b 8.55 MN1C 13.3 MR1N 16.35 MR1O 18.95 DM2 21.55} {
    switch -glob $n {
        MN?C { set size {nfet_01v8 6 1 2} }
        MN* { set size {nfet_01v8 1.25 4 1} }
        default { set size {nfet_01v8_lvt 2 0.15 2} }
    }
    device $n {*}$size [expr {$axis + $dx}] $yn
}
foreach {n s g d} {MR0N N0 S NB  MR0O N0 SN OUT  MR1N N1 SN NB  MR1O N1 S OUT} {
    strip $n 0 $s ne -0.5
    strip $n 2 $s ne -0.5
    strip $n 1 $d ne -0.5
    gate $n top $g pd [expr {$sx($n,1) < $axis ? -0.915 : 0.915}]
}
foreach {n s d dx} {MN0C NC N0 -0.645  MN1C ND N1 0.645} {
    strip $n 0 $s ne -0.5
    strip $n 2 $s ne -0.5
    strip $n 1 $d ne -0.5
    gate $n top VBN pd $dx
}
foreach {n left right} {MN0a VSS NC  MN1a VSS ND  MN1b ND VSS  MN0b NC VSS} {
    strip $n 0 $left ne -0.5
    strip $n 1 $right ne -0.5
    gate $n bottom NB ne
}
foreach n {DM1 DM2} {
    tie $n
    strip $n 1 VSS ne -0.5
}
foreach {dir x row} {
    -1 -31.3 {MS2 nfet_01v8 3 1.5 1  MS1 nfet_01v8 2 1.5 1  MB2 nfet_01v8 2 2 1
              MB1 nfet_01v8 2 2 1  MB8 nfet_01v8 2 4 1}
    1 28.4 {MB7 nfet_01v8 0.42 6.5 1  MB4 nfet_01v8 2 2 1  MB10 nfet_01v8 2 2 1
            MU3 nfet_01v8 1 0.5 1  MU1 nfet_01v8 2 0.5 1}
} {
    foreach {n model w l nf} $row {
        set half [expr {$nf * ($l + 0.29) / 2.0 + 0.3}]
        set x [expr {$x + $dir * $half}]
        device $n $model $w $l $nf [expr {$axis + $x}] $yn
        set x [expr {$x + $dir * ($half + 1.6)}]
    }
}
foreach {n d g dx} {MS1 YSP FP 0  MS2 YSN FN 0  MB1 IB IB 0  MB2 PB IB 0  MB8 PIN IB 0
                    MB10 CB CB 0  MB4 VBC CB 0  MB7 VBN VBN 0  MU3 UP RP -1.0  MU1 PIN UP -1.0} {
    strip $n 0 VSS ne -0.5
    strip $n 1 $d pd 0.5
    gate $n top $g pd $dx
}
tap psubdiff psubdiffcont [expr {$axis - 54.5}] [expr {$axis + 51.8}] [expr {$ry2 - 0.285}]
drop VSS ne [expr {$axis - 28}] [expr {$ry2 - 0.285}]

# phase generator, the S half left and the SN half right, with the clock inverter outside
# the S half. A strip marked - is joined in metal1 to the next device.
foreach {n model w l dx left g right} {
    MI1P pfet_01v8 4 0.25 -12.5 VDD S SB      MI2P pfet_01v8 4 0.25 12.5 SNB SN VDD
    MO1B pfet_01v8 2 0.15 -14.9 - SN S        MO2B pfet_01v8 2 0.15 14.9 SN S -
    MO1A pfet_01v8 2 0.15 -16.9 VDD CKB -     MO2A pfet_01v8 2 0.15 16.9 - CK VDD
    MI0P pfet_01v8 1 0.15 -18.9 VDD CK CKB
    MI1N nfet_01v8 2 0.15 -23.8 VSS S SB      MI2N nfet_01v8 2 0.15 23.8 SNB SN VSS
    MO1D nfet_01v8 1 0.15 -25.5 VSS SN S      MO2D nfet_01v8 1 0.15 25.5 SN S VSS
    MO1C nfet_01v8 1 0.15 -27.2 VSS CKB S     MO2C nfet_01v8 1 0.15 27.2 SN CK VSS
    MI0N nfet_01v8 0.5 0.15 -28.9 CKB CK -
} {
    set pmos [string match p* $model]
    device $n $model $w $l 1 [expr {$axis + $dx}] [expr {$pmos ? $yp3 : $yn}]
    foreach k {0 1} net [list $left $right] {
        switch $net {
            - {}
            VDD { strip $n $k VDD pc 0.5 }
            VSS { strip $n $k VSS ne -0.5 }
            default { strip $n $k $net pd [expr {$pmos ? -0.5 : 0.5}] }
        }
    }
    gate $n [expr {$pmos ? "bottom" : "top"}] $g pd [expr {$dx < 0 ? -1.0 : 1.0}]
}
# O1 and O2 are joined in metal1. MI0N is too narrow for a via on each strip, and its source
# is joined to that of MO1C instead.
foreach {a b} {MO1A MO1B  MO2B MO2A  MI0N MO1C} {
    rect metal1 [expr {$sx($a,1) - 0.1}] [expr {$sy($a) - 0.15}] [expr {$sx($b,0) + 0.1}] [expr {$sy($a) + 0.15}]
}

# MB9 and MB6 in a well of their own right of the quad ring, with drops straight up to pd
set ring_i {77.945 -14.085 104.255 10.085}
device MB9 pfet_01v8 20 10 1 85 -2
device MB6 pfet_01v8 20 10 1 97.2 -2
foreach {n d} {MB9 CB MB6 VBN} {
    strip $n 0 VDD pd 0.5
    strip $n 1 $d pd 0.5
    gate $n top PIN pd
}
ring nsubdiff nsubdiffcont {*}$ring_i
lassign $ring_i ix1 iy1 ix2 iy2
rect nwell [expr {$ix1 - 0.2}] [expr {$iy1 - 0.2}] [expr {$ix2 + 0.2}] [expr {$iy2 + 0.2}]
drop VDD pd 91.1 [expr {$iy2 - 0.285}]

# follower capacitors on the left, mirrored so that the top plate faces the trunks
set capdef [unit cap_mim_m3_1 w 22 l 22]
foreach {n x y} {CF1 -26 -3.97 CF2 -26 -28.97} {
    box {*}[um $x $y $x $y]
    getcell $capdef h child 0 0 parent {*}[um $x $y]
    identify $n
}

# trunks: X pair and follower drains left of the array, next to the capacitors
trunk XP -8 {qa qb}
trunk XN -9 {qa qb}
trunk FN -10 {qd pd}
trunk FP -11 {qd pd}

# other trunks, inside the span of their drops where they can be so that no track runs
# past its last device, and with the nets of the two sides mirrored about the axis
foreach {net dx channels} {
    YSP -30.1 {qb qc pd}  YSN -26.1 {qb qc pd}  NB -6.5 {pc ne}  A -2.6 {pb pc qs}
    Q14 -1.3 {qb qc qs}  SNB 0 {pd qt}  Q23 1.3 {qb qc qs}  B 2.6 {pb pc qs}  OUT 6.5 {pc ne}
    RP 22.4 {pb pc qb qc pd}  PIN 31.2 {pb pc pd}
} {
    trunk $net [expr {$axis + $dx}] $channels
}
# tracks of paired nets drawn to the same span in the quad channels, so that the pairs
# carry the same wiring
foreach {p q channels} {Q14 Q23 {qb qc} YSP YSN qb} {
    foreach channel $channels {
        set xs [concat $reach($channel,$p) $reach($channel,$q)]
        set reach($channel,$p) $xs
        set reach($channel,$q) $xs
    }
}

# SB in metal2 under the SNB trunk, so that both phases reach their switches from the axis
link SB $axis {pd qt}

# capacitor plates: CF1 straight onto FP, CF2 under FP in metal3 to FN
rect metal4 -15.0 -8 -11 -6
via3 -12.3 -32
rect metal4 -15.0 -33 -12.1 -31
rect metal3 -12.3 -32.2 -10 -31.8
via3 -10 -32
foreach y {-6.5 -28} {
    rect metal3 -14.5 [expr {$y - 0.2}] [expr {$rx1 + 0.285}] [expr {$y + 0.2}]
    via2 [expr {$rx1 + 0.285}] $y
    via1 [expr {$rx1 + 0.285}] $y
}

tracks

# ports
pin VDD metal1 [expr {$px1 + 0.285}] 60
pin VSS metal1 [expr {$rx1 + 0.285}] -20
pin XP metal4 -8 -5
pin XN metal4 -9 -5
pin YP metal3 [lindex [lsort -real $reach(qd,YP)] 0] $track(qd,YP)
pin YN metal3 [lindex [lsort -real $reach(qd,YN)] 0] $track(qd,YN)
pin OUT metal3 [lindex [lsort -real $reach(pc,OUT)] 0] $track(pc,OUT)
pin IB metal3 [lindex [lsort -real $reach(pd,IB)] 0] $track(pd,IB)
pin CK metal3 [lindex [lsort -real $reach(pd,CK)] 0] $track(pd,CK)

finish
