load sentry_ramp -silent
snap internal

set cell sentry_ramp
source [file join [file dirname [info script]] draw.tcl]

# The cells come from their own GDS, which make builds first.
cd build/layout
foreach name {bias mult integ comp driver} { gds read $name.gds }
load sentry_ramp

# a cell's outline and the centre of a port's label, in its own coordinates
proc outline {name} {
    load $name
    select top cell
    set b [lmap v [box values] {expr {$v * 0.005}}]
    load sentry_ramp
    return $b
}
proc label_at {name net} {
    load $name
    select top cell
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    load sentry_ramp
    return [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
}

# placement, with a turn of 0 or 180 degrees
proc place {name x y {turn 0}} {
    set ::origin($name) [list $x $y $turn]
    box {*}[um $x $y $x $y]
    getcell $name $turn child 0 0 parent {*}[um $x $y]
    identify x$name
}
proc port_at {name net} {
    lassign [label_at $name $net] u v
    lassign $::origin($name) x y turn
    if {$turn == 180} { set u [expr {-$u}]; set v [expr {-$v}] }
    return [list [expr {$x + $u}] [expr {$y + $v}]]
}

# Wiring between cells is metal5 rows and metal4 columns. Over a cell only metal5 is used,
# which no cell draws. A row or column runs between two points of its own net.
proc row {y x1 x2} {
    rect metal5 [expr {min($x1, $x2) - 0.8}] [expr {$y - 0.8}] [expr {max($x1, $x2) + 0.8}] [expr {$y + 0.8}]
}
proc column {x y1 y2} { rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2 }
# metal1 up to metal5, with a metal3 landing large enough for its area rule
proc supply_stack {x y} {
    stack $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via4 $x $y
}

# mult at the origin, driver to its left across a channel of columns, integ and comp above
# mult at its output, bias above comp with its ports to the channel
place mult 0 0
lassign [outline mult] mult_x1 mult_y1 mult_x2 mult_y2
set channel 31.0
lassign [outline driver] dx1 dy1 dx2 dy2
lassign [label_at driver XP] - driver_xp
# the X rows run straight: the driver's XP pad level with the via pad beside mult's trunk
set xp_y -6.45
place driver [expr {$mult_x1 - $channel - $dx2}] [expr {$xp_y - $driver_xp}]
lassign [port_at mult OUT] ramp_x ramp_low
lassign [outline integ] ix1 iy1 ix2 iy2
lassign [label_at integ RAMP] iu iv
# integ 5 um above mult, with room for the VSS row between them
set vss_low [expr {$mult_y2 + 2.5}]
place integ [expr {$ramp_x - $iu}] [expr {$mult_y2 + 5.0 - $iy1}]
set ramp_y [expr {$mult_y2 + 5.0 - $iy1 + $iv}]
lassign [outline comp] cx1 cy1 cx2 cy2
lassign [label_at comp INN] cu cv
place comp [expr {$ramp_x - $iu + $ix1 - 4.0 - $cx2}] [expr {$ramp_y - $cv}]
lassign [outline bias] bx1 by1 bx2 by2
place bias [expr {$mult_x1 + 2.5 + $bx2}] [expr {$ramp_y - $cv + $cy2 + 15.0 + $by2}] 180

set left [expr {$mult_x1 - $channel}]
set top [expr {[lindex $::origin(driver) 1] + $dy2}]
set right $mult_x2
set bottom $mult_y1

# channel columns, one net each: SQ next to the driver, so that its row beside XP is short,
# the supplies between the threshold, the logic and the bias lines
set x [expr {$left + 2.5}]
foreach net {SQ VDD CLK D EN VSS IBD IBM IBC} {
    set col($net) $x
    set x [expr {$x + 3.0}]
}

# X lines: equal rows from the driver's pads to via pads beside mult's trunks, XP jogging
# from the side of its trunk, XN from below the end of XP's
foreach {net trunk} {XP -8 XN -9} {
    lassign [port_at driver $net] x1 y
    set x2 -6.9
    rect metal4 $trunk [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    via4 $x2 $y
    via4 $x1 $y
    row $y $x1 $x2
}

# driver's ports on the right side to their columns
foreach {net pin} {EN EN CLK CLK D D IBD IB SQ SQ} {
    lassign [port_at driver $pin] x y
    via4 $x $y
    row $y $x $col($net)
    via4 $col($net) $y
    set low($net) $y
}

# comp's ports on the left side, and bias' on its left side after the turn
foreach {name net pin} {comp SQ INP comp D OUT comp IBC IB comp EN EN
                        bias IBM IBM bias IBC IBC bias IBD IBD bias EN EN} {
    lassign [port_at $name $pin] x y
    via4 $x $y
    row $y $col($net) $x
    via4 $col($net) $y
    set reach($net,$name) $y
}

# mult's bias and phase, on metal3 tracks inside the cell: CLK passes above IBM's via
lassign [port_at mult IB] x y
via3 $x $y
via4 $x $y
row $y $col(IBM) $x
via4 $col(IBM) $y
set low(IBM) $y
lassign [port_at mult CK] x y
via3 $x $y
via4 $x $y
set clk_row [expr {$y + 2.4}]
rect metal5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] $clk_row
row $clk_row $col(CLK) [expr {$x + 0.8}]
via4 $col(CLK) $clk_row

# columns, to the top edge where the net is a port
foreach net {SQ CLK EN} {
    column $col($net) $low($net) $top
}
column $col(D) $low(D) $reach(D,comp)
column $col(IBD) $low(IBD) $reach(IBD,bias)
column $col(IBM) $low(IBM) $reach(IBM,bias)
column $col(IBC) $reach(IBC,comp) $reach(IBC,bias)

# RAMP: mult's output up to integ's Rz end, comp's INN beside it
lassign [port_at integ RAMP] x y
via3 $ramp_x $ramp_low
via4 $ramp_x $ramp_low
via3 $x $y
via4 $x $y
rect metal5 [expr {$ramp_x - 0.8}] $ramp_low [expr {$ramp_x + 0.8}] $y
lassign [port_at comp INN] cx cy
via4 $cx $cy
row $cy $cx $x

# TRI to the right edge
lassign [port_at integ TRI] tri_x tri_y
via4 $tri_x $tri_y
row $tri_y $tri_x $right

# Vset to the bottom edge
foreach pin {YP YN} {
    lassign [port_at mult $pin] x y
    via3 $x $y
    via4 $x $y
    rect metal5 [expr {$x - 0.8}] $bottom [expr {$x + 0.8}] $y
    set vset($pin) $x
}

# VSS: a row under the X lines from the driver's pad to mult's ring, the channel column,
# and rows to integ, comp and bias
lassign [port_at driver VSS] vx vy
lassign [port_at mult VSS] mx my
via4 $vx $vy
rect metal5 [expr {$vx - 0.8}] $bottom [expr {$vx + 0.8}] $vy
supply_stack $mx $my
row $my $vx $mx
via4 $col(VSS) $my
lassign [port_at comp VSS] x y
via4 $x $y
rect metal5 [expr {$x - 0.8}] $vss_low [expr {$x + 0.8}] $y
set vss_end [expr {$ramp_x - 4.6}]
row $vss_low $col(VSS) $vss_end
via4 $col(VSS) $vss_low
via4 $vss_end $vss_low
# integ's bottom plate is reached in metal3 below the cell, clear of its top plates
lassign [port_at integ VSS] x y
set iy [expr {[lindex $::origin(integ) 1] + $iy1}]
rect metal3 [expr {$x - 1.0}] [expr {$vss_low - 0.2}] [expr {$x + 1.0}] [expr {$iy + 0.5}]
via3 $x $vss_low
rect metal4 $vss_end [expr {$vss_low - 0.3}] $x [expr {$vss_low + 0.3}]
lassign [port_at bias VSS] x y
set vss_high [expr {$y + 3.6}]
via4 $x $y
rect metal5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] $vss_high
row $vss_high $col(VSS) $x
via4 $col(VSS) $vss_high
rect metal4 [expr {$col(VSS) - 0.4}] $my [expr {$col(VSS) + 0.4}] $vss_high

# VDD: the driver's pad at the top left, mult's ring, and one strap over comp's and bias'
# pads
lassign [port_at driver VDD] dvx dvy
via4 $dvx $dvy
row $dvy $dvx $col(VDD)
via4 $col(VDD) $dvy
lassign [port_at mult VDD] x y
supply_stack $x $y
row $y $col(VDD) $x
via4 $col(VDD) $y
lassign [port_at comp VDD] x1 y1
lassign [port_at bias VDD] x2 y2
via4 $x1 $y1
via4 $x2 $y2
rect metal5 [expr {min($x1, $x2) - 0.8}] $y1 [expr {max($x1, $x2) + 0.8}] $y2
set vdd_row [expr {($y1 + $y2) / 2.0}]
row $vdd_row $col(VDD) $x1
via4 $col(VDD) $vdd_row
rect metal4 [expr {$col(VDD) - 0.4}] $y [expr {$col(VDD) + 0.4}] $dvy

# names of the nets between cells, as the top netlist has them
foreach {net pin} {xp XP xn XN} {
    lassign [port_at driver $pin] x y
    name $net metal5 [expr {$x / 2.0 - 3.45}] $y
}
name ramp metal5 $ramp_x [expr {($ramp_low + $ramp_y) / 2.0}]
foreach {net column from to} [list d D $low(D) $reach(D,comp) ibm IBM $low(IBM) $reach(IBM,bias) \
                                    ibc IBC $reach(IBC,comp) $reach(IBC,bias) ibd IBD $low(IBD) $reach(IBD,bias)] {
    name $net metal4 $col($column) [expr {($from + $to) / 2.0}]
}

# ports, in the order of the top netlist
lassign [port_at driver VREFH] rx rh
lassign [port_at driver VREFL] - rl
lassign [port_at driver VCM] - rc
pin VDD metal4 $dvx $dvy
pin VSS metal5 $vx [expr {$bottom + 0.5}]
pin EN metal4 $col(EN) [expr {$top - 0.5}]
pin VSETP metal5 $vset(YP) [expr {$bottom + 0.5}]
pin VSETN metal5 $vset(YN) [expr {$bottom + 0.5}]
foreach {net y} [list VCM $rc VREFH $rh VREFL $rl] {
    rect metal4 [expr {$rx - 1.0}] [expr {$y - 1.0}] [expr {$rx + 1.0}] [expr {$y + 1.0}]
}
pin VCM metal4 $rx $rc
pin VREFH metal4 $rx $rh
pin VREFL metal4 $rx $rl
pin TRI metal5 [expr {$right - 0.5}] $tri_y
pin SQ metal4 $col(SQ) [expr {$top - 0.5}]
pin CLK metal4 $col(CLK) [expr {$top - 0.5}]

save sentry_ramp
gds write sentry_ramp.gds
quit -noprompt
