load mult -silent
snap internal

proc um {args} { return [lmap v $args {format %.3fum $v}] }
proc rect {layer x1 y1 x2 y2} {
    box {*}[um [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    paint $layer
}

# vias with their landing pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# cells from the kit's generator, one cell per device and size
proc unit {model args} {
    set key [list $model {*}$args]
    if {[info exists ::units($key)]} { return $::units($key) }
    load scratch -silent
    set before [cellname list children scratch]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model u[array size ::units] {*}$args
    foreach child [cellname list children scratch] {
        if {[lsearch $before $child] < 0} { set ::units($key) $child }
    }
    load mult
    return $::units($key)
}

# a device centred at x y, gate contacts at both ends; strip k of nf + 1 is at sx(name,k),
# gates at gy(name,top|bottom)
proc device {name model w l nf x y} {
    set def [unit $model w $w l $l nf $nf guard 0 topc 1 botc 1]
    box {*}[um $x $y $x $y]
    getcell $def child 0 0 parent {*}[um $x $y]
    identify $name
    set pitch [expr {$l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set ::sx($name,$k) [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set gap [expr {[string match p* $model] ? 0.32 : 0.275}]
    set ::gy($name,top) [expr {$y + $w / 2.0 + $gap}]
    set ::gy($name,bottom) [expr {$y - $w / 2.0 - $gap}]
    set ::sy($name) $y
    set ::hw($name) [expr {$w / 2.0}]
    set ::span($name) [list [expr {$x - $nf * $pitch / 2.0 + 0.29 / 2}] [expr {$x + $nf * $pitch / 2.0 - 0.29 / 2}]]
    # fingers' gate contacts joined
    if {$nf > 1} {
        lassign $::span($name) x1 x2
        foreach side {top bottom} {
            set g $::gy($name,$side)
            rect metal1 [expr {$x1 + 0.02}] [expr {$g - 0.115}] [expr {$x2 - 0.02}] [expr {$g + 0.115}]
        }
    }
}

# Wiring is metal1 at the devices, metal2 drops, metal3 tracks in the channels between
# rows and metal4 trunks between channels, so a drop never meets another net's track.
# drops from a device terminal to the track of its net in a channel
proc drop {net channel x y} {
    set ty $::track($channel,$net)
    via1 $x $y
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    via2 $x $ty
    lappend ::reach($channel,$net) $x
}
proc strip {name k net channel {at 0}} {
    set hw $::hw($name)
    set dy [expr {max(-($hw - 0.14), min($hw - 0.14, $at * $hw))}]
    drop $net $channel $::sx($name,$k) [expr {$::sy($name) + $dy}]
}
proc gate {name side net channel {dx 0}} {
    set x [expr {[lindex $::span($name) 0] / 2.0 + [lindex $::span($name) 1] / 2.0}]
    set g $::gy($name,$side)
    if {$dx != 0} {
        rect metal1 $x [expr {$g - 0.115}] [expr {$x + $dx}] [expr {$g + 0.115}]
    }
    drop $net $channel [expr {$x + $dx}] $g
}

# metal3 tracks, from the first to the last drop
proc tracks {} {
    foreach key [array names ::reach] {
        set xs [lsort -real $::reach($key)]
        set ty $::track($key)
        set x1 [expr {min([lindex $xs 0] - 0.17, [lindex $xs end] - 0.6)}]
        rect metal3 $x1 [expr {$ty - 0.17}] [expr {[lindex $xs end] + 0.17}] [expr {$ty + 0.17}]
    }
}

# metal4 trunk joining one net's tracks at x
proc trunk {net x channels} {
    set ys {}
    foreach channel $channels {
        set ty $::track($channel,$net)
        via3 $x $ty
        lappend ::reach($channel,$net) $x
        lappend ys $ty
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys end]
}

# tap strip with its contacts, local interconnect and metal1
proc strap {diff contact a b c d} {
    rect $diff $a $b $c $d
    rect locali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    rect metal1 [expr {$a + 0.14}] [expr {$b + 0.14}] [expr {$c - 0.14}] [expr {$d - 0.14}]
    rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    rect viali [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
}

# tap ring of four strips
proc ring {diff contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.57}] $x1 [expr {$y2 - 0.57}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.57}] $y2 [expr {$x2 - 0.57}] $y1 $x2 $y2] {
        strap $diff $contact $a $b $c $d
    }
}

# horizontal tap across a block at y
proc tap {diff contact x1 x2 y} {
    strap $diff $contact $x1 [expr {$y - 0.285}] $x2 [expr {$y + 0.285}]
}

# a dummy's terminals tied together in metal1
proc tie {name} {
    lassign $::span($name) x1 x2
    set x1 [expr {$x1 - 0.29 / 2 - 0.115}]
    set x2 [expr {$x2 + 0.29 / 2 + 0.115}]
    set top [expr {$::gy($name,top) + 0.115}]
    set bottom [expr {$::gy($name,bottom) - 0.115}]
    rect metal1 $x1 $bottom [expr {$x1 + 0.23}] $top
    rect metal1 [expr {$x2 - 0.23}] $bottom $x2 $top
    rect metal1 $x1 [expr {$top - 0.23}] $x2 $top
    rect metal1 $x1 $bottom $x2 [expr {$bottom + 0.23}]
}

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

# channels: qa above row 1 (its gates), qb between rows 1 and 2 (row 1 sources and drains,
# row 2 gates), qc below row 2 (row 2 sources and drains)
set ya [expr {$q0y - 1 * $qy + $qy / 2}]
set yb [expr {$q0y - 2 * $qy + $qy / 2}]
set yc [expr {$q0y - 3 * $qy + $qy / 2}]
array set track [list qa,XP [expr {$ya + 0.5}] qa,XN [expr {$ya - 0.5}]]
# A and B never on neighbouring tracks
foreach {net dy} {XP 2.1 A 1.4 RP 0.7 B 0 YSP -0.7 YSN -1.4 XN -2.1} { set track(qb,$net) [expr {$yb + $dy}] }
foreach {net dy} {A 1.4 RP 0.7 B 0 YSP -0.7 YSN -1.4} { set track(qc,$net) [expr {$yc + $dy}] }

# half devices: gate, left strip, right strip
set halves {
    M1a XP YSP A   M2a XN YSP B   M3a XP YSN B   M4a XN YSN A   MR3 XP YSN RP
    M4b XN A YSN   M3b XP B YSN   M2b XN B YSP   M1b XP A YSP   MR4 XN RP YSN
}
foreach {n g s d} $halves {
    if {[string index $n end] eq "a" || $n eq "MR3"} {
        gate $n top $g qa
        strip $n 0 $s qb -0.5
        strip $n 1 $d qb -0.5
    } else {
        gate $n top $g qb
        strip $n 0 $s qc -0.5
        strip $n 1 $d qc -0.5
    }
}
foreach n $dummies { tie $n }


# dummies: end units tie to the ring sides, the top and bottom rows to bars along them
set ring_q {-6.07 -40.17 63.67 2.77}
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

ring psubdiff psubdiffcont {*}$ring_q

# a tap across the array between the two rows, so both rows see the same substrate
tap psubdiff psubdiffcont $rx1 $rx2 $yb

# pmos source units, 10 / 5 with two fingers: row 1 B A R A B, row 2 A B R B A,
# dummies at both ends; outer strips are sources, the middle strip the drain
set px 12
set yp1 47
set yp2 32
set prow1 {PD10 MPB1 MPA1 MP0A MPA2 MPB2 PD16}
set prow2 {PD20 MPA3 MPB3 MP0B MPB4 MPA4 PD26}
array set track {pa,PIN 53.3 pa,VDD 54.0}
array set track {pb,A 40.6 pb,RP 39.9 pb,B 39.2 pb,VDD 38.5}
array set track {pc,A 25.6 pc,PIN 24.9 pc,B 24.2 pc,RP 23.5 pc,VDD 22.8}
proc drain_of {name} {
    switch -glob $name { MPA* { return A } MPB* { return B } MP0* { return RP } }
}
# row 1 gates up to pa, row 2 gates down to pc
foreach {row y up down side channel dx} [list $prow1 $yp1 pa pb top pa -2.645 \
                                               $prow2 $yp2 pb pc bottom pc 2.645] {
    for {set c 0} {$c < 7} {incr c} {
        set n [lindex $row $c]
        device $n pfet_01v8 10 5 2 [expr {$c * $px}] $y
        strip $n 0 VDD $up 0.5
        if {$c == 0 || $c == 6} {
            tie $n
            strip $n 1 VDD $up 0.5
        } else {
            strip $n 2 VDD $up 0.5
            strip $n 1 [drain_of $n] $down -0.5
            gate $n $side PIN $channel $dx
        }
    }
}

# pmos bias, follower sources and cascodes; sources up, drains and most gates down;
# the folded cascodes MCA and MCB either side of the array centre
set yp3 16.6
array set track {pd,OUT 9.0 pd,NB 8.3 pd,VBC 7.6 pd,CB 6.9 pd,VBN 6.2 pd,PB 5.5 pd,FP 4.8 pd,FN 4.1 pd,UP 3.4}
device MIF1 pfet_01v8 8 8 1 4.5 $yp3
device MB3 pfet_01v8 8 8 1 15 $yp3
device MIF2 pfet_01v8 8 8 1 25.5 $yp3
device MCA pfet_01v8_lvt 6 0.5 2 31.5 $yp3
device MP0C pfet_01v8_lvt 6 0.5 2 34 $yp3
device MCB pfet_01v8_lvt 6 0.5 2 40.5 $yp3
device MB9 pfet_01v8 10 5 1 46 $yp3
device MB6 pfet_01v8 10 5 1 54 $yp3
device MB5 pfet_01v8_lvt 0.68 1.2 1 59 $yp3
device MU2 pfet_01v8 0.42 4 1 65.5 $yp3
foreach {n d g gch dx} {MIF1 FP PB pd 0  MB3 PB PB pd 0  MIF2 FN PB pd 0  MB9 CB PIN pc 0
                        MB6 VBN PIN pc 0  MB5 VBC VBC pd 0  MU2 UP RP pc 0} {
    strip $n 0 VDD pc 0.5
    strip $n 1 $d pd -0.5
    gate $n [expr {$gch eq "pc" ? "top" : "bottom"}] $g $gch $dx
}
# cascodes: outer strips are sources, the middle strip the drain
foreach {n s d} {MCA A OUT  MCB B NB} {
    strip $n 0 $s pc 0.5
    strip $n 2 $s pc 0.5
    strip $n 1 $d pd -0.5
    gate $n bottom VBC pd -1.2
}
strip MP0C 0 RP pc 0.5
strip MP0C 2 RP pc 0.5
strip MP0C 1 PIN pc 0.5
gate MP0C bottom VBC pd -1.2

set ring_p {-7.2 9.6 79.2 55.6}
ring nsubdiff nsubdiffcont {*}$ring_p
rect nwell -7.4 9.4 79.4 55.8
tap nsubdiff nsubdiffcont [lindex $ring_p 0] [lindex $ring_p 2] 39.55
foreach channel {pa pb pc} { drop VDD $channel -6.915 $track($channel,VDD) }

# nmos mirror and bias below the ring: sources down to nb, drains and gates up to na
set yn -54.5
array set track {na,NB -41.0 na,OUT -41.7 na,VBN -42.4 na,VBC -43.1 na,CB -43.8 na,PB -44.5
                 na,PIN -45.2 na,IB -45.9 na,UP -46.6 na,RP -47.3 na,FP -48.0 na,FN -48.7
                 na,YSP -49.4 na,YSN -50.1}
array set track {nb,VSS -58.6 nb,NC -59.3 nb,ND -60.0}
set x 2
set nrow {
    MS1 nfet_01v8 2 1.5 1     MS2 nfet_01v8 3 1.5 1     MB1 nfet_01v8 2 2 1
    MB2 nfet_01v8 2 2 1       MB8 nfet_01v8 2 4 1       MB10 nfet_01v8 2 2 1
    MB4 nfet_01v8 2 2 1       MB7 nfet_01v8 0.42 6.5 1  MU3 nfet_01v8 1 0.5 1
    MU1 nfet_01v8 2 0.5 1     MN0C nfet_01v8 6 1 2      MN0a nfet_01v8 1.25 4 1
    MN1a nfet_01v8 1.25 4 1   MN1b nfet_01v8 1.25 4 1   MN0b nfet_01v8 1.25 4 1
    MN1C nfet_01v8 6 1 2
}
foreach {n model w l nf} $nrow {
    set half [expr {$nf * ($l + 0.29) / 2.0 + 0.3}]
    set x [expr {$x + $half}]
    device $n $model $w $l $nf $x $yn
    set x [expr {$x + $half + 1.6}]
}
foreach {n d g dx} {MS1 YSP FP 0  MS2 YSN FN 0  MB1 IB IB 0  MB2 PB IB 0  MB8 PIN IB 0
                    MB10 CB CB 0  MB4 VBC CB 0  MB7 VBN VBN 0  MU3 UP RP -1.0  MU1 PIN UP -1.0} {
    strip $n 0 VSS nb -0.5
    strip $n 1 $d na 0.5
    gate $n top $g na $dx
}
foreach {n d} {MN0a NC MN0b NC MN1a ND MN1b ND} {
    strip $n 0 VSS nb -0.5
    strip $n 1 $d nb -0.5
    gate $n top NB na
}
foreach {n s d} {MN0C NC NB MN1C ND OUT} {
    strip $n 0 $s nb -0.5
    strip $n 2 $s nb -0.5
    strip $n 1 $d na 0.5
    gate $n top VBN na -0.645
}
drop VSS nb -3 [expr {$ry1 + 0.285}]
tap psubdiff psubdiffcont -4 [expr {$x + 1}] -61.5
drop VSS nb -3.5 -61.5
drop VSS nb [expr {$x + 0.5}] -61.5

# follower capacitors on the left, mirrored so that the top plate faces the trunks
set capdef [unit cap_mim_m3_1 w 22 l 22]
foreach {n x y} {CF1 -26 -7 CF2 -26 -32} {
    box {*}[um $x $y $x $y]
    getcell $capdef h child 0 0 parent {*}[um $x $y]
    identify $n
}

# trunks: X pair and follower drains left of the array, next to the capacitors
trunk XP -8 {qa qb}
trunk XN -9 {qa qb}
trunk FN -10 {qd pd na}
trunk FP -11 {qd pd na}

# each trunk inside the span of its drops, so that no track runs past its last device;
# A and B mirrored about the centre of the quad array
foreach {net x channels} {
    YSP 3 {qb qc na}  YSN 9 {qb qc na}  PB 16 {pd na}  A 19 {pb pc qb qc}  VBC 35 {pd na}
    B 38.6 {pb pc qb qc}  CB 42 {pd na}  PIN 44 {pa pc na}  RP 47 {pb pc qb qc na}
    NB 50 {pd na}  VBN 53 {pd na}  OUT 57 {pd na}  UP 61 {pd na}
} {
    trunk $net $x $channels
}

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
proc pin {name layer x y} {
    box {*}[um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
pin VDD metal1 -6.915 30
pin VSS metal1 [expr {$rx1 + 0.285}] -20
pin XP metal4 -8 -5
pin XN metal4 -9 -5
pin YP metal3 [lindex [lsort -real $reach(qd,YP)] 0] $track(qd,YP)
pin YN metal3 [lindex [lsort -real $reach(qd,YN)] 0] $track(qd,YN)
pin OUT metal3 [lindex [lsort -real $reach(pd,OUT)] 0] $track(pd,OUT)
pin IB metal3 [lindex [lsort -real $reach(na,IB)] 0] $track(na,IB)

cellname delete scratch
cd build/layout
save mult
gds write mult.gds
quit -noprompt
