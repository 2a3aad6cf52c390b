# Drawing primitives shared by the cell scripts in layout/: coordinates in um on the 5 nm
# grid, vias with their landing pads, devices from the kit's generator, and the wiring
# convention of the cells (metal1 at the devices, metal2 drops, metal3 tracks in channels
# between rows, metal4 trunks between channels). A script sets ::cell before sourcing it.

# Coordinates are rounded to the 5 nm grid here, so that both edges of a via move the
# same way and no cut is lost.
proc um {args} { return [lmap v $args {format %.3fum [expr {round($v * 200) / 200.0}]}] }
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

# Magic's via4 is drawn as its metal4 landing, and the 0.8 um cut is placed 0.19 um inside
proc via4 {x y} {
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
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
    load $::cell
    return $::units($key)
}

# a device centred at x y, gate contacts at both ends; strip k of nf + 1 is at sx(name,k),
# gates at gy(name,top|bottom)
proc device {name model w l nf x y} {
    set def [unit $model w $w l $l nf $nf guard 0 topc 1 botc 1]
    box {*}[um $x $y $x $y]
    getcell $def child 0 0 parent {*}[um $x $y]
    identify $name
    # Fingers shorter than 0.26 um get their gate contacts at alternate ends and a pitch of
    # at least 0.48 um, so a metal1 loop around the device joins the two ends. Their gate
    # drops land on a side of the loop.
    set loop [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$loop ? max(0.48, $l + 0.29) : $l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set ::sx($name,$k) [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set gap [expr {[string match p* $model] ? 0.32 : 0.275}]
    set ::gy($name,top) [expr {$y + $w / 2.0 + $gap}]
    set ::gy($name,bottom) [expr {$y - $w / 2.0 - $gap}]
    set ::sy($name) $y
    set ::hw($name) [expr {$w / 2.0}]
    set ::fingers($name) $nf
    set ::span($name) [list [expr {$x - $nf * $pitch / 2.0 + 0.29 / 2}] [expr {$x + $nf * $pitch / 2.0 - 0.29 / 2}]]
    # fingers' gate contacts joined, and the pads of a single short gate widened for the
    # metal1 area rule
    lassign $::span($name) x1 x2
    if {$nf == 1 && $l < 0.26} {
        set x1 [expr {$x - 0.22}]
        set x2 [expr {$x + 0.22}]
    }
    if {$nf > 1 || $l < 0.26} {
        foreach side {top bottom} {
            set g $::gy($name,$side)
            rect metal1 [expr {$x1 + 0.02}] [expr {$g - 0.115}] [expr {$x2 - 0.02}] [expr {$g + 0.115}]
        }
    }
    if {$loop} {
        set e [expr {$nf * $pitch / 2.0 + 0.32}]
        set top [expr {$::gy($name,top) + 0.115}]
        set bottom [expr {$::gy($name,bottom) - 0.115}]
        rect metal1 [expr {$x - $e - 0.23}] $bottom [expr {$x - $e}] $top
        rect metal1 [expr {$x + $e}] $bottom [expr {$x + $e + 0.23}] $top
        foreach side {top bottom} {
            set g $::gy($name,$side)
            rect metal1 [expr {$x - $e}] [expr {$g - 0.115}] [expr {$x + $e}] [expr {$g + 0.115}]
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

# The two strips of a 0.42 um device are too close for two full via1 pads, so such a drop
# lands on a pad trimmed to the width of the via.
proc slim {name k net channel} {
    set x $::sx($name,$k)
    set y $::sy($name)
    set ty $::track($channel,$net)
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    via2 $x $ty
    lappend ::reach($channel,$net) $x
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

# vertical joint of one net's tracks at x: a metal4 trunk, or a metal2 link under another
# net's trunk
proc riser {net x channels via layer half} {
    set ys {}
    foreach channel $channels {
        set ty $::track($channel,$net)
        $via $x $ty
        lappend ::reach($channel,$net) $x
        lappend ys $ty
    }
    set ys [lsort -real $ys]
    rect $layer [expr {$x - $half}] [lindex $ys 0] [expr {$x + $half}] [lindex $ys end]
}
proc trunk {net x channels} { riser $net $x $channels via3 metal4 0.2 }
proc link {net x channels} { riser $net $x $channels via2 metal2 0.13 }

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
    for {set k 1} {$k < $::fingers($name)} {incr k} {
        set x $::sx($name,$k)
        rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$::sy($name) - $::hw($name) + 0.1}]
    }
}

# a net's name: a label on metal at x y
proc name {net layer x y} {
    box {*}[um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
    label $net c $layer
}

# a port: a named label, in the order of the calls
proc pin {net layer x y} {
    name $net $layer $x $y
    port make
}

# via1 to via3 on one spot
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# the cell saved, and written to build/layout as GDS; the scratch cell of the generator
# is not part of it
proc finish {} {
    cellname delete scratch
    cd build/layout
    save $::cell
    gds write $::cell.gds
    quit -noprompt
}
