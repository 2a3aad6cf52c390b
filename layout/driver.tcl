load driver -silent
snap internal

set cell driver
source [file join [file dirname [info script]] draw.tcl]

# rows and channels: nb below the nmos row, t above the pmos row, r above the resistors;
# nets in braces share a height, their spans being apart
set yn 23.6
set yp 34.88
set y 3.0
foreach net {VSS XN XP SHIELD SQ ENB IB VCM VREFL VREFH P PN XL XH {RH RL NAND} {FH FL NA}
             {GH GL} {DH DL EN} {TH TL D} {SH SL CLK}} {
    foreach n $net { set track(nb,$n) $y }
    set y [expr {$y + 0.7}]
}
set y 40.9
foreach net {VDD {VH VL} XH XL {GH GL} {DH DL} {FH FL} ENB EN P PN VREFH VREFL SQ XN XP NAND D
             CLK} {
    foreach n $net { set track(t,$n) $y }
    set y [expr {$y + 0.7}]
}
set y 72.7
foreach net {VSS {RH RL} {ZH ZL} XH XL} {
    foreach n $net { set track(r,$n) $y }
    set y [expr {$y + 0.7}]
}
set ring_r {-17.8 54.5 126.8 71.97}
set yr [expr {(54.5 + 71.97) / 2.0}]
set ring_r_half [expr {(71.97 - 54.5) / 2.0 - 0.3}]

# level buffer, the H copy at x = 0 and the L copy three cap pitches to the right, each
# under its own capacitors
proc at {x} { expr {$::bx + $x} }
proc buffer {s bx ref} {
    set ::bx $bx

    # nmos row: MS, the tail MT, the input pair as A B B A between dummies, MC, MD
    device MS$s nfet_01v8 8 2 4 [at -11.5] $::yn
    device MT$s nfet_01v8 8 2 2 [at -3.0] $::yn
    foreach {n x} [list QN${s}1 1.5 M1A${s}1 3.9 M1B${s}1 6.3 M1B${s}2 8.7 M1A${s}2 11.1 QN${s}2 13.5] {
        device $n nfet_01v8_lvt 4 1 1 [at $x] $::yn
    }
    device MC$s nfet_01v8_lvt 4 0.5 2 [at 16.2] $::yn
    device MD$s nfet_01v8 0.42 0.5 1 [at 19.6] $::yn

    foreach k {0 2 4} { strip MS$s $k VSS nb -0.5 }
    foreach k {1 3} { strip MS$s $k S$s nb -0.5 }
    # one IB drop in the gap between MS and MT
    gate MS$s bottom IB nb 5.395
    strip MT$s 0 VSS nb -0.5
    strip MT$s 2 VSS nb -0.5
    strip MT$s 1 T$s nb -0.5
    gate MT$s bottom IB nb -3.105
    foreach {n left right g} [list M1A${s}1 D$s T$s F$s  M1B${s}1 T$s G$s R$s \
                                  M1B${s}2 G$s T$s R$s  M1A${s}2 T$s D$s F$s] {
        strip $n 0 $left nb -0.5
        strip $n 1 $right nb -0.5
        gate $n bottom $g nb
    }
    foreach n [list QN${s}1 QN${s}2] {
        tie $n
        strip $n 0 VSS nb -0.5
    }
    strip MC$s 0 S$s nb -0.5
    strip MC$s 2 S$s nb -0.5
    strip MC$s 1 F$s nb -0.5
    gate MC$s bottom VCM nb 1.5
    strip MD$s 0 X$s nb 0
    strip MD$s 1 VSS nb 0
    gate MD$s bottom ENB nb 1.0

    # pmos row: header ME, M2, the load pair as A B B A between dummies, MU
    device ME$s pfet_01v8 8 0.25 8 [at -12.0] $::yp
    device M2$s pfet_01v8_lvt 1.5 0.5 4 [at -6.5] $::yp
    foreach {n x} [list QP${s}1 -2.0 M3A${s}1 0.0 M3B${s}1 2.0 M3B${s}2 4.0 M3A${s}2 6.0 QP${s}2 8.0] {
        device $n pfet_01v8_lvt 2 0.5 1 [at $x] $::yp
    }
    device MU$s pfet_01v8 0.42 0.25 1 [at 10.6] $::yp

    foreach k {0 2 4 6 8} { strip ME$s $k VDD t 0.5 }
    foreach k {1 3 5 7} { strip ME$s $k V$s t 0.5 }
    gate ME$s top ENB t -3.1
    foreach k {0 2 4} { strip M2$s $k V$s t 0.5 }
    foreach k {1 3} { strip M2$s $k X$s t 0.5 }
    gate M2$s top G$s t 2.6
    foreach {n left right} [list M3A${s}1 D$s VDD  M3B${s}1 VDD G$s  M3B${s}2 G$s VDD \
                                 M3A${s}2 VDD D$s] {
        strip $n 0 $left t 0.5
        strip $n 1 $right t 0.5
    }
    # the four load gates on one bar, diode-connected
    set g $::gy(M3A${s}1,top)
    rect metal1 [at -0.25] [expr {$g - 0.115}] [at 6.25] [expr {$g + 0.115}]
    gate M3A${s}1 top D$s t 1.0
    foreach n [list QP${s}1 QP${s}2] {
        tie $n
        strip $n 0 VDD t 0.5
    }
    strip MU$s 0 VDD t 0
    strip MU$s 1 G$s t 0
    gate MU$s top EN t 1.0

    # resistors: RF, RS and RG in segments of about 10 um, a dummy at each end of a group
    foreach {n l count x bottom top} [list RF$s 10 9 -12.0 $ref R$s  RS$s 10.5 3 -4.5 F$s X$s \
                                         RG$s 10 21 12.355 G$s Z$s] {
        set def [unit res_high_po_0p35 w 0.35 l $l nx [expr {$count + 2}] guard 0]
        box {*}[um [at $x] $::yr [at $x] $::yr]
        getcell $def child 0 0 parent {*}[um [at $x] $::yr]
        identify $n
        set end [expr {$l / 2.0 + 1.0}]
        for {set k 0} {$k <= $count + 1} {incr k} {
            set xs($k) [at [expr {$x + ($k - ($count + 1) / 2.0) * 0.83}]]
        }
        # series joints, top after odd segments and bottom after even ones
        for {set k 1} {$k < $count} {incr k} {
            set y [expr {$::yr + ($k % 2 ? 1 : -1) * $end}]
            rect metal1 [expr {$xs($k) - 0.125}] [expr {$y - 0.8}] [expr {$xs([expr {$k + 1}]) + 0.125}] [expr {$y + 0.8}]
        }
        drop $bottom t $xs(1) [expr {$::yr - $end}]
        drop $top r $xs($count) [expr {$::yr + $end}]
        # dummies to the ring
        foreach k [list 0 [expr {$count + 1}]] {
            rect metal1 [expr {$xs($k) - 0.125}] [expr {$::yr - $::ring_r_half}] [expr {$xs($k) + 0.125}] [expr {$::yr - $end + 0.8}]
            rect metal1 [expr {$xs($k) - 0.125}] [expr {$::yr + $end - 0.8}] [expr {$xs($k) + 0.125}] [expr {$::yr + $::ring_r_half}]
        }
    }

    # trunks of the buffer
    trunk G$s [at 22] {t nb}
    trunk F$s [at 23] {t nb}
    trunk R$s [at 24] {r nb}
}

buffer H 0 VREFH
buffer L 102 VREFL

# output switches about the SQ axis: the XP switches left and the XN switches right, mirrored,
# with the SQ switches either side of the axis
set axis 70
foreach {n dx} {MXPHP -11 MXPLP -7 MXNLP 7 MXNHP 11} {
    device $n pfet_01v8_lvt 4 0.35 4 [expr {$axis + $dx}] $yp
}
foreach {n dx} {MSHP -3 MSLP 3} {
    device $n pfet_01v8_lvt 2 0.35 2 [expr {$axis + $dx}] $yp
}
foreach {n dx} {MXPHN -11 MXPLN -7 MXNLN 7 MXNHN 11} {
    device $n nfet_01v8_lvt 2 0.15 2 [expr {$axis + $dx}] $yn
}
foreach {n dx} {MSHN -3 MSLN 3} {
    device $n nfet_01v8_lvt 2 0.15 1 [expr {$axis + $dx}] $yn
}
foreach {n source drain g dx} {MXPHP XH XP PN -2.2  MXPLP XL XP P -2.0  MXNLP XL XN PN 2.0
                               MXNHP XH XN P 2.2} {
    foreach k {0 2 4} { strip $n $k $source t 0.5 }
    foreach k {1 3} { strip $n $k $drain t 0.5 }
    gate $n top $g t $dx
}
foreach {n source g dx} {MSHP VREFH PN 1.2  MSLP VREFL P -1.2} {
    strip $n 0 $source t 0.5
    strip $n 2 $source t 0.5
    strip $n 1 SQ t 0.5
    gate $n top $g t $dx
}
foreach {n source drain g dx} {MXPHN XH XP P -1.6  MXPLN XL XP PN -1.6  MXNLN XL XN P 1.6
                               MXNHN XH XN PN 1.6} {
    strip $n 0 $source nb -0.5
    strip $n 2 $source nb -0.5
    strip $n 1 $drain nb -0.5
    gate $n bottom $g nb $dx
}
strip MSHN 0 VREFH nb 0.5
strip MSHN 1 SQ nb -0.5
gate MSHN bottom P nb -1.2
strip MSLN 0 SQ nb -0.5
strip MSLN 1 VREFL nb 0.5
gate MSLN bottom PN nb 1.2
foreach {net dx} {VREFH -15 P -17 XP -5 SQ 0 XN 5 VREFL 15 PN 17} {
    trunk $net [expr {$axis + $dx}] {t nb}
}

# logic: enable inverter, nand, phase inverters and the clock inverter, with the bias mirror MB
foreach {n model w l nf x} {
    MB nfet_01v8 8 2 1 130  MOFF nfet_01v8 0.42 0.15 1 133.5  MI6N nfet_01v8 0.42 0.15 1 136.5
    MNA1 nfet_01v8 2 0.15 1 139.5  MNA2 nfet_01v8 2 0.15 1 142.5  MI3N nfet_01v8 2 0.15 2 146
    MI4N nfet_01v8 2 0.15 2 150  MI5N nfet_01v8 3 0.15 1 153.5
} {
    device $n $model $w $l $nf $x $yn
}
strip MB 0 IB nb -0.5
strip MB 1 VSS nb -0.5
gate MB bottom IB nb
slim MOFF 0 IB nb
slim MOFF 1 VSS nb
gate MOFF bottom ENB nb 1.0
slim MI6N 0 ENB nb
slim MI6N 1 VSS nb
gate MI6N bottom EN nb 1.0
strip MNA1 0 NAND nb 0.5
strip MNA1 1 NA nb -0.5
gate MNA1 bottom D nb 1.0
strip MNA2 0 NA nb 0.5
strip MNA2 1 VSS nb -0.5
gate MNA2 bottom EN nb 1.0
foreach {n out g} {MI3N P NAND  MI4N PN P} {
    strip $n 0 VSS nb -0.5
    strip $n 2 VSS nb -0.5
    strip $n 1 $out nb -0.5
    gate $n bottom $g nb 1.6
}
strip MI5N 0 CLK nb 0.5
strip MI5N 1 VSS nb -0.5
gate MI5N bottom NAND nb 1.0

foreach {n model w l nf x} {
    MNA3 pfet_01v8 2 0.25 1 130  MNA4 pfet_01v8 2 0.25 1 133  MI6P pfet_01v8 0.84 0.25 1 136
    MI3P pfet_01v8 3 0.25 4 140  MI4P pfet_01v8 3 0.25 4 144.5  MI5P pfet_01v8 3 0.25 2 148.5
} {
    device $n $model $w $l $nf $x $yp
}
strip MNA3 0 NAND t 0
strip MNA3 1 VDD t 0
gate MNA3 top D t -1.0
strip MNA4 0 VDD t 0
strip MNA4 1 NAND t 0
gate MNA4 top EN t 1.0
strip MI6P 0 VDD t 0
strip MI6P 1 ENB t 0
gate MI6P top EN t 1.0
foreach {n out} {MI3P P MI4P PN} {
    foreach k {0 2 4} { strip $n $k VDD t 0.5 }
    foreach k {1 3} { strip $n $k $out t 0.5 }
}
gate MI3P top NAND t 2.0
gate MI4P top P t 2.0
strip MI5P 0 VDD t 0.5
strip MI5P 2 VDD t 0.5
strip MI5P 1 CLK t 0.5
gate MI5P top NAND t 1.6
foreach {net x} {NAND 131.5 CLK 132.5 D 133.5 EN 134.5 ENB 135.5} {
    trunk $net $x {t nb}
}

# taps: a p-tap ring round the nmos row, an n-tap ring and well round the pmos row, a p-tap
# ring round the resistors
set ring_n {-18.5 18.3 155.8 28.81}
set ring_p {-17.3 29.61 155.8 40.15}
ring psubdiff psubdiffcont {*}$ring_n
ring nsubdiff nsubdiffcont {*}$ring_p
lassign $ring_p px1 py1 px2 py2
rect nwell [expr {$px1 - 0.2}] [expr {$py1 - 0.2}] [expr {$px2 + 0.2}] [expr {$py2 + 0.2}]
ring psubdiff psubdiffcont {*}$ring_r
foreach x {-17.6 26.5 50.0 84.5 127.5 155.5} { drop VSS nb $x 18.585 }
foreach x {-17.0 27.0 50.0 85.5 127.5 155.5} { drop VDD t $x 39.865 }
foreach x {-17.5 30.0 50.0 126.5} { drop VSS r $x 71.685 }
trunk VSS 45 {r nb}

# capacitor array, 5 x 4 at a pitch of 34 um; name, top plate, bottom plate
set cap_pitch 34
set yc0 92.5
set caps {
    {CZH ZH DH} {CFH RH VSS} {CXF1 XH XL} {CZL ZL DL} {CFL RL VSS}
    {CXH1 XH VSS} {CXH2 XH VSS} {CXF2 XH XL} {CXL1 XL VSS} {CXL2 XL VSS}
    {CXH3 XH VSS} {CXF3 XH XL} {CXF4 XH XL} {CXL3 XL VSS} {CXF5 XH XL}
    {CXF6 XH XL} {CXF7 XH XL} {CXF8 XH XL} {CXF9 XH XL} {CXF10 XH XL}
}
set large [unit cap_mim_m3_1 w 30 l 30]
set small [unit cap_mim_m3_1 w 16 l 16]
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        lassign [lindex $caps [expr {$r * 5 + $c}]] n top bottom
        set x [expr {$c * $cap_pitch}]
        set y [expr {$yc0 + $r * $cap_pitch}]
        set side [expr {$n in {CFH CFL} ? 16 : 30}]
        box {*}[um $x $y $x $y]
        getcell [expr {$side == 16 ? $small : $large}] child 0 0 parent {*}[um $x $y]
        identify $n
        set half($r,$c) [list [expr {$side / 2.0 + 0.93}] [expr {$side / 2.0 + 0.2}]]
        set bottom_of($r,$c) $bottom
    }
}
# bottom plates of one net joined in metal3 across the gaps
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        lassign $half($r,$c) hx hy
        set x [expr {$c * $cap_pitch}]
        set y [expr {$yc0 + $r * $cap_pitch}]
        if {$c < 4 && $bottom_of($r,$c) eq $bottom_of($r,[expr {$c + 1}]) && $hx > 10} {
            rect metal3 [expr {$x + $hx}] [expr {$y - $hy}] [expr {$x + $cap_pitch - $hx}] [expr {$y + $hy}]
        }
        if {$r < 3 && $bottom_of($r,$c) eq $bottom_of([expr {$r + 1}],$c)} {
            set w [expr {min($hx, [lindex $half([expr {$r + 1}],$c) 0])}]
            rect metal3 [expr {$x - $w}] [expr {$y + $hy}] [expr {$x + $w}] [expr {$y + $cap_pitch - 15.2}]
        }
    }
}
# top plates: XH down columns 0 to 2 and along the gap under the top row, XL in the lower
# right corner, joined to the bottom plate of CXF4
proc column {c r1 r2} {
    set x [expr {$c * $::cap_pitch}]
    rect metal4 [expr {$x - 6}] [expr {$::yc0 + $r1 * $::cap_pitch}] [expr {$x + 4}] [expr {$::yc0 + $r2 * $::cap_pitch}]
}
column 0 1 3
column 1 1 3
column 2 0 3
column 3 2.5 3
column 4 2 3
set gap [expr {$yc0 + 2.5 * $cap_pitch}]
rect metal4 -15 [expr {$gap - 1}] 150 [expr {$gap + 1}]
column 3 1 2
column 4 1 1.5
set gap [expr {$yc0 + 1.5 * $cap_pitch}]
rect metal4 96 [expr {$gap - 1}] 140 [expr {$gap + 1}]
set y [expr {$yc0 + 2 * $cap_pitch}]
rect metal4 [expr {2 * $cap_pitch + 15.43}] [expr {$y - 3}] [expr {3 * $cap_pitch - 15.2}] [expr {$y + 3}]

# plates down to the channels
set plate30 [expr {$yc0 - 14.8}]
set plate16 [expr {$yc0 - 7.8}]
set strip30 [expr {$yc0 - 15.14}]
set strip16 [expr {$yc0 - 8.14}]
foreach {net x channels top} [list ZH -0.73 r $plate30  DH 15.67 {t nb} $strip30  RH 33.27 r $plate16 \
                                  VSS 42.67 r $strip16  XH 56.33 {r t nb} $plate30  XL 83.67 {r t nb} $strip30 \
                                  ZL 101.27 r $plate30  DL 117.67 {t nb} $strip30  RL 135.27 r $plate16 \
                                  VSS 144.67 r $strip16] {
    trunk $net $x $channels
    set low [lindex [lsort -real [lmap channel $channels {set track($channel,$net)}]] end]
    rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$top + 0.3}]
}

# supply riser to the top pad
set top_edge [expr {$yc0 + 3 * $cap_pitch + 15.2}]
trunk VDD -18 t
rect metal4 -18.2 $track(t,VDD) -17.8 $top_edge

# port pads on metal4: the track ends at a via3, a jog to the pad's height and a strap to
# the edge
set left_edge -18.625
set right_edge 156.3
proc pad {net channel x y edge} {
    set ty $::track($channel,$net)
    lappend ::reach($channel,$net) $x
    via3 $x $ty
    rect metal4 [expr {$x - 0.2}] [expr {min($ty, $y) - 0.2}] [expr {$x + 0.2}] [expr {max($ty, $y) + 0.2}]
    rect metal4 $x [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
    set inner [expr {$edge > $x ? $edge - 2 : $edge + 2}]
    rect metal4 $inner [expr {$y - 1}] $edge [expr {$y + 1}]
    lappend ::pads $net [expr {($inner + $edge) / 2.0}] $y
}
set pads {}
foreach {net x y} {VCM -15.2 6.0 VREFL -16.0 10.0 VREFH -14.4 14.0} {
    pad $net nb $x $y $left_edge
}
set mid [expr {($track(nb,XP) + $track(nb,XN)) / 2.0}]
foreach {net x y} [list EN 147.5 26.05 CLK 148.3 22.05 D 149.1 18.05 IB 149.9 14.05 SQ 150.7 10.05 \
                       XP 151.5 [expr {$mid + 2}] XN 152.3 [expr {$mid - 2}]] {
    pad $net nb $x $y $right_edge
}
# XN's track reaches as far left as XP's, so that the pair carries the same wiring, and a
# VSS shield above XP gives it the neighbour that XN has below
set xs [concat $reach(nb,XP) $reach(nb,XN)]
set reach(nb,XP) $xs
set reach(nb,XN) $xs
set track(ns,VSS) $track(nb,SHIELD)
set reach(ns,VSS) $xs
foreach x {84.5 127.5} { via2 $x $track(ns,VSS) }
rect metal4 $left_edge [expr {$top_edge - 6}] [expr {$left_edge + 2}] $top_edge
rect metal4 40 0 46 [expr {$track(nb,VSS) + 0.2}]
foreach x {41 43 45} {
    via3 $x $track(nb,VSS)
    lappend reach(nb,VSS) $x
}

tracks

foreach {net x y} [list VDD [expr {$left_edge + 1}] [expr {$top_edge - 3}] VSS 43 1] { pin $net metal4 $x $y }
foreach net {D VREFH VREFL VCM SQ XP XN CLK IB EN} {
    set k [lsearch $pads $net]
    pin $net metal4 [lindex $pads [expr {$k + 1}]] [lindex $pads [expr {$k + 2}]]
}

finish
