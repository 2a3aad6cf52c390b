load bias -silent
snap internal

set cell bias
source [file join [file dirname [info script]] draw.tcl]

# The strips of a 0.42 / 0.15 device are too close for a via on each, so its source is
# taken 0.38 um out sideways in metal1, under the gate drop that goes the other way.
proc source_drop {name net channel at} {
    set x $::sx($name,0)
    if {$::hw($name) < 0.5 && $::sx($name,1) - $x < 0.5} {
        set y $::sy($name)
        rect metal1 [expr {$x - 0.38}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
        drop $net $channel [expr {$x - 0.38}] $y
    } else {
        strip $name 0 $net $channel $at
    }
}

# pmos row of 2 / 8 lvt units, the outputs mirrored about M3 and M4
# drains face the middle, sources go up to pa, gates down to pb
set yp 9.0
set pmos_pitch 8.9
set pmos_row {PD0 MOMa MOCa MODa M3 M4 MODb MOCb MOMb PD9}
array set drain_of {MOMa IBM MOCa IBC MODa IBD M3 vp M4 vn MODb IBD MOCb IBC MOMb IBM}
array set track {pa,VDD 11.185}
array set track {pb,IBM 6.8 pb,IBC 6.1 pb,IBD 5.4 pb,vp 4.7 pb,vn 4.0 pb,st 3.3 pb,enb 2.6
                 pb,EN 1.9}
for {set i 0} {$i < 10} {incr i} {
    set n [lindex $pmos_row $i]
    device $n pfet_01v8_lvt 2 8 1 [expr {$i * $pmos_pitch}] $yp
    set inner [expr {$i < 5 ? 1 : 0}]
    if {$i == 0 || $i == 9} {
        tie $n
        strip $n $inner VDD pa 0.5
        continue
    }
    strip $n [expr {1 - $inner}] VDD pa 0.5
    strip $n $inner $drain_of($n) pb -0.5
    gate $n bottom vp pb
}

set ring_p {-5.3 6.53 85.4 11.47}
lassign $ring_p px1 py1 px2 py2
ring nsubdiff nsubdiffcont {*}$ring_p
rect nwell [expr {$px1 - 0.2}] [expr {$py1 - 0.2}] [expr {$px2 + 0.2}] [expr {$py2 + 0.2}]
foreach x [list [expr {$px1 + 0.285}] [expr {$px2 - 0.285}]] { drop VDD pa $x $yp }

# nmos core of 4 / 4 units, M1 between two units of M2 on each side
# drains face the middle and go up to pb, sources down to nc
set yn 0
set nmos_pitch 4.9
set ring_n {-5.3 -3.57 66.57 3.57}
lassign $ring_n nx1 ny1 nx2 ny2
set core_x 37.05
set nmos_row {ND0 M2a M2b M1 M2c M2d ND6}
array set track {nc,vs -2.6 nc,VSS -3.285}
for {set j 0} {$j < 7} {incr j} {
    set n [lindex $nmos_row $j]
    device $n nfet_01v8 4 4 1 [expr {$core_x + ($j - 3) * $nmos_pitch}] $yn
    set inner [expr {$j < 3 ? 1 : 0}]
    switch -glob $n {
        ND* {
            tie $n
            strip $n $inner VSS nc -0.5
        }
        M1 {
            strip $n 0 vn pb 0.5
            strip $n 1 VSS nc -0.5
            gate $n top vn pb
        }
        default {
            strip $n $inner vp pb 0.5
            strip $n [expr {1 - $inner}] vs nc -0.5
            gate $n top vn pb
        }
    }
}

# start-up and enable nmos
foreach {n w l x s g d dx} {
    MS4 2 1 55.83 VSS vn st 0       MS3 1 1 58.61 VSS st vp 0
    MD3 0.42 0.15 60.97 VSS enb st -0.6   MD2 0.42 0.15 62.9 VSS enb vn -0.6
    MI2 0.42 0.15 64.83 VSS EN enb -0.6
} {
    device $n nfet_01v8 $w $l 1 $x $yn
    source_drop $n $s nc -0.5
    strip $n 1 $d pb 0.5
    gate $n top $g pb $dx
}

# R1 as three 19 um segments between two dummies, turned to lie along the row
# The segments are 0.83 um apart and run vs to VSS from the top down, joined at alternate
# ends. The outer dummies have both ends on the ring.
set resistor_x 7.65
set resistor [unit res_high_po_0p35 w 0.35 l 19 nx 5 guard 0]
box {*}[um $resistor_x $yn $resistor_x $yn]
getcell $resistor 90 child 0 0 parent {*}[um $resistor_x $yn]
identify R1
set contact_x 10.5
foreach side {-1 1} {
    set x [expr {$resistor_x + $side * $contact_x}]
    rect metal1 [expr {$x - 0.15}] [expr {$yn + 1.66}] [expr {$x + 0.15}] [expr {$ny2 - 0.3}]
    rect metal1 [expr {$x - 0.15}] [expr {$ny1 + 0.3}] [expr {$x + 0.15}] [expr {$yn - 1.66}]
}
set x [expr {$resistor_x + $contact_x}]
rect metal1 [expr {$x - 1.0}] [expr {$yn - 0.125}] [expr {$x + 1.0}] [expr {$yn + 0.955}]
rect metal1 [expr {$x - 1.0}] [expr {$yn - 1.785}] [expr {$x + 1.0}] [expr {$yn - 0.705}]
set x [expr {$resistor_x - $contact_x}]
rect metal1 [expr {$x - 1.0}] [expr {$yn - 0.955}] [expr {$x + 1.0}] [expr {$yn + 0.125}]
drop vs nc $x [expr {$yn + 0.83}]

ring psubdiff psubdiffcont {*}$ring_n
foreach x [list [expr {$nx1 + 0.285}] [expr {$nx2 - 0.285}]] { drop VSS nc $x $yn }

# start-up and enable pmos in a well of their own right of the nmos, MS1 and MS2 joined
# in metal1 at sa; sources go down to a VDD track of their own, drains and gates up to pb
foreach {n l x} {MS1 1 69.1  MS2 8 74.78  MI1 0.15 80.64  MD1 0.15 82.57} {
    device $n pfet_01v8 0.42 $l 1 $x $yn
}
array set track {ns,VDD -1.9}
foreach {n s g d dx} {MS1 VDD enb - 0  MS2 - vn st 0  MI1 VDD EN enb -0.6  MD1 VDD EN vp -0.6} {
    if {$s ne "-"} { source_drop $n $s ns -0.5 }
    if {$d ne "-"} { strip $n 1 $d pb 0.5 }
    gate $n top $g pb $dx
}
rect metal1 [expr {$sx(MS1,1) - 0.1}] [expr {$yn - 0.15}] [expr {$sx(MS2,0) + 0.1}] [expr {$yn + 0.15}]

set ring_s {67.3 -3.45 83.96 3.45}
lassign $ring_s wx1 wy1 wx2 wy2
ring nsubdiff nsubdiffcont {*}$ring_s
rect nwell [expr {$wx1 - 0.2}] [expr {$wy1 - 0.2}] [expr {$wx2 + 0.2}] [expr {$wy2 + 0.2}]
foreach x [list [expr {$wx1 + 0.285}] [expr {$wx2 - 0.285}]] { drop VDD ns $x $yn }
trunk VDD 78 {ns pa}

# ports, metal4 pads on the outline
# The pads on the right are 4 um apart, so each is joined to its track by a metal4 riser.
set right [expr {max($px2, $wx2) + 0.2}]
set top [expr {$py2 + 0.2}]
set bottom [expr {$ny1 - 0.125}]
foreach {net y dx} {IBM 9.5 -3.0  IBC 5.5 -1.0  IBD 1.5 -3.0  EN -2.695 -3.8} {
    set x [expr {$right + $dx}]
    set ty $track(pb,$net)
    via3 $x $ty
    lappend reach(pb,$net) $x
    rect metal4 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    rect metal4 [expr {$right - 2}] [expr {$y - 1}] $right [expr {$y + 1}]
    set pad($net) [list [expr {$right - 1}] $y]
}
rect metal4 37 [expr {$top - 2}] 43 $top
rect metal4 37 $bottom 43 [expr {$bottom + 2}]
foreach x {38 40 42} {
    via3 $x $track(pa,VDD)
    via3 $x $track(nc,VSS)
}
set pad(VDD) [list 40 [expr {$top - 1}]]
set pad(VSS) [list 40 [expr {$bottom + 1}]]

tracks

foreach net {VDD VSS EN IBM IBC IBD} { pin $net metal4 {*}$pad($net) }

finish
