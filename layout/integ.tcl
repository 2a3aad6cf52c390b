set side 14.5
set pitch_x [expr {$side + 3.5}]
set pitch_y [expr {$side + 2.5}]
set resistor_length 14.0

load integ -silent

proc um {args} { return [lmap v $args {format %.3fum $v}] }
proc rect {layer x1 y1 x2 y2} {
    box {*}[um $x1 $y1 $x2 $y2]
    paint $layer
}

# units
load scratch -silent
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $side l $side
set unit [lindex [cellname list children scratch] 0]
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 resistors w 2.85 l $resistor_length nx 3 \
    guard 1 viagr 100
set resistors [lsearch -inline -not [cellname list children scratch] $unit]
load integ

# array, C1 C2 on the lower row
set names {C1 C2 C3 C4}
set index 0
foreach row {0 1} {
    foreach col {0 1} {
        set x [expr {$col * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box {*}[um $x $y $x $y]
        getcell $unit child 0 0 parent {*}[um $x $y]
        identify [lindex $names $index]
        incr index
    }
}

# bottom plates on one metal3 sheet, VSS
set mx [expr {$side / 2 + 0.93}]
set my [expr {$side / 2 + 0.2}]
rect metal3 -$mx -$my [expr {$pitch_x + $mx}] [expr {$pitch_y + $my}]

# top plates (TRI): a metal4 strap down each column and one across the row gap
foreach col {0 1} {
    set x [expr {$col * $pitch_x - 0.73}]
    rect metal4 [expr {$x - 2}] 0 [expr {$x + 2}] $pitch_y
}
set strap_y [expr {$pitch_y / 2}]
rect metal4 -2.73 [expr {$strap_y - 0.7}] [expr {$pitch_x + 1.27}] [expr {$strap_y + 0.7}]

# R1 between two dummies left of the array, its lower end level with the strap
# The generator centres the end contacts 1 um and the guard ring 2.645 um past the ends of
# L, and the ring's sides 5.32 um from the middle body.
set ring_half_width 5.32
set ring_half_height [expr {$resistor_length / 2.0 + 2.645}]
set end_y [expr {$resistor_length / 2.0 + 1.0}]
set resistor_x [expr {-$mx - 0.82 - $ring_half_width}]
set resistor_y [expr {$strap_y + $end_y}]
box {*}[um $resistor_x $resistor_y $resistor_x $resistor_y]
getcell $resistors child 0 0 parent {*}[um $resistor_x $resistor_y]
identify R1

# dummy ends to the guard ring
foreach dx {-3.33 3.33} {
    set x [expr {$resistor_x + $dx}]
    foreach dir {1 -1} {
        rect locali [expr {$x - 0.5}] [expr {$resistor_y + $dir * $end_y}] \
            [expr {$x + 0.5}] [expr {$resistor_y + $dir * $ring_half_height}]
    }
}

# guard ring to the bottom plates
set x [expr {$resistor_x + $ring_half_width}]
set y1 [expr {$resistor_y - $ring_half_height + 1}]
set y2 [expr {$resistor_y + $ring_half_height - 1}]
rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.1}] [expr {$x + 0.14}] [expr {$y2 - 0.1}]
rect metal3 [expr {$x - 0.3}] $y1 -$mx $y2

# R1 ends: RAMP up to metal3, TRI up to metal4 and across to the strap
set x1 [expr {$resistor_x - 1.4}]
set x2 [expr {$resistor_x + 1.4}]
foreach dir {1 -1} {
    set y [expr {$resistor_y + $dir * $end_y}]
    rect metal2 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y - 0.8}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
    rect metal3 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    rect via2 [expr {$x1 + 0.2}] [expr {$y - 0.8}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
}
rect metal4 $x1 [expr {$strap_y - 1.0}] $x2 [expr {$strap_y + 1.0}]
rect via3 [expr {$x1 + 0.2}] [expr {$strap_y - 0.8}] [expr {$x2 - 0.2}] [expr {$strap_y + 0.8}]
rect metal4 $resistor_x [expr {$strap_y - 0.7}] -2.73 [expr {$strap_y + 0.7}]

# ports
set y [expr {$resistor_y + $end_y}]
box {*}[um [expr {$resistor_x - 0.5}] [expr {$y - 0.5}] [expr {$resistor_x + 0.5}] [expr {$y + 0.5}]]
label RAMP c metal3
port make 1
box {*}[um 4 [expr {$strap_y - 0.7}] 5 [expr {$strap_y + 0.7}]]
label TRI c metal4
port make 2
box {*}[um [expr {0.5 - $mx}] [expr {0.2 - $my}] [expr {1.5 - $mx}] [expr {1.2 - $my}]]
label VSS c metal3
port make 3

cellname delete scratch
cd build/layout
save integ
gds write integ.gds
quit -noprompt
