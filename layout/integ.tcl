set side 14.5
set pitch_x [expr {$side + 3.5}]
set pitch_y [expr {$side + 2.5}]

load integ -silent

proc um {args} { return [lmap v $args {format %.3fum $v}] }

# unit
load scratch -silent
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $side l $side
set unit [lindex [cellname list children scratch] 0]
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
box {*}[um -$mx -$my [expr {$pitch_x + $mx}] [expr {$pitch_y + $my}]]
paint metal3

# top plates (TRI): a metal4 strap down each column and one across the row gap
foreach col {0 1} {
    set x [expr {$col * $pitch_x - 0.73}]
    box {*}[um [expr {$x - 2}] 0 [expr {$x + 2}] $pitch_y]
    paint metal4
}
box {*}[um -2.73 [expr {$pitch_y / 2 - 0.7}] [expr {$pitch_x + 1.27}] [expr {$pitch_y / 2 + 0.7}]]
paint metal4

# ports
box {*}[um 4 [expr {$pitch_y / 2 - 0.7}] 5 [expr {$pitch_y / 2 + 0.7}]]
label TRI c metal4
port make 1
box {*}[um [expr {0.5 - $mx}] [expr {0.2 - $my}] [expr {1.5 - $mx}] [expr {1.2 - $my}]]
label VSS c metal3
port make 2

cellname delete scratch
cd build/layout
save integ
gds write integ.gds
quit -noprompt
