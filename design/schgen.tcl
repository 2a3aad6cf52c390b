#!/usr/bin/env tclsh
# Writes an xschem schematic from a cell description in design/src/CELL.tcl.
# Usage: tclsh design/schgen.tcl CELL   (reads design/src/CELL.tcl, writes design/CELL.sch)
#
# Every device terminal gets a net label, so the schematic is connected by
# names and not by wires. The sizing reason of each device is placed beside it.

set cell [lindex $argv 0]
if {$cell eq ""} { puts stderr "usage: schgen.tcl CELL"; exit 2 }
set here [file dirname [file normalize [info script]]]
set src [file join $here src $cell.tcl]
if {![file exists $src]} { puts stderr "schgen: no $src"; exit 2 }

set items {}
set ports {}
set notes {}
set seen {}

proc fmt {x} { return [format %.4g $x] }

proc check_name {name} {
    global seen
    if {[dict exists $seen $name]} { error "duplicate device $name" }
    dict set seen $name 1
}

# junction geometry as the kit's symbols define it
proc junctions {w nf} {
    set wf [expr {double($w) / $nf}]
    set nd [expr {($nf + 1) / 2}]
    set ns [expr {($nf + 2) / 2}]
    return [list [fmt [expr {$nd * $wf * 0.29}]] [fmt [expr {$ns * $wf * 0.29}]] \
                 [fmt [expr {2 * $nd * ($wf + 0.29)}]] [fmt [expr {2 * $ns * ($wf + 0.29)}]]]
}

proc mos {kind model name nets w l nf reason} {
    check_name $name
    if {[llength $nets] != 4} { error "$name: needs d g s b" }
    lassign [junctions $w $nf] ad as pd ps
    set attrs "name=$name W=$w L=$l nf=$nf mult=1 ad=$ad as=$as pd=$pd ps=$ps nrd=0 nrs=0 sa=0 sb=0 sd=0 model=$model spiceprefix=X"
    lappend ::items [list $kind $model $name $nets $attrs $reason]
}

proc nmos {name model nets w l args} {
    set nf 1
    if {[llength $args] == 2} { set nf [lindex $args 0]; set args [lrange $args 1 end] }
    mos nmos $model $name $nets $w $l $nf [lindex $args 0]
}
proc pmos {name model nets w l args} {
    set nf 1
    if {[llength $args] == 2} { set nf [lindex $args 0]; set args [lrange $args 1 end] }
    mos pmos $model $name $nets $w $l $nf [lindex $args 0]
}
proc res {name model nets w l reason} {
    check_name $name
    if {[llength $nets] != 3} { error "$name: needs p m b" }
    lappend ::items [list res $model $name $nets "name=$name W=$w L=$l model=$model spiceprefix=X mult=1" $reason]
}
proc mim {name nets w l reason} {
    check_name $name
    if {[llength $nets] != 2} { error "$name: needs top bottom" }
    lappend ::items [list mim cap_mim_m3_1 $name $nets "name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X" $reason]
}
proc port {name dir} { lappend ::ports [list $name $dir] }
proc note {text} { lappend ::notes $text }

source $src

# terminal offsets of the kit symbols, rotation 0
set pins {
    nmos {{20 -30} {-20 0} {20 30} {20 0}}
    pmos {{20 30} {-20 0} {20 -30} {20 0}}
    res  {{0 -30} {0 30} {-20 0}}
    mim  {{0 -30} {0 30}}
}
set sym {nmos "sky130_fd_pr/%s.sym" pmos "sky130_fd_pr/%s.sym" res "sky130_fd_pr/res_high_po.sym" mim "sky130_fd_pr/cap_mim_m3_1.sym"}

set out [open [file join $here $cell.sch] w]
puts $out "v {xschem version=3.4.5 file_version=1.2}"
puts $out "G {}"
puts $out "K {}"
puts $out "V {}"
puts $out "S {}"
puts $out "E {}"
puts $out "T {$cell: written by design/schgen.tcl from design/src/$cell.tcl, not edited by hand} 0 -260 0 0 0.4 0.4 {}"
set y -200
foreach n $notes {
    puts $out "T {$n} 0 $y 0 0 0.25 0.25 {}"
    incr y 30
}

set label 0
set pin 0
set px -300
set py 0
foreach p $ports {
    lassign $p name dir
    set s [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
    puts $out "C {$s} $px $py 0 0 {name=p[incr pin] lab=$name}"
    incr py 40
}

set col 0
set x 0
set y 100
foreach item $items {
    lassign $item kind model name nets attrs reason
    set s [format [dict get $sym $kind] $model]
    if {$kind eq "res"} { set s "sky130_fd_pr/$model.sym" }
    puts $out "C {$s} $x $y 0 0 {$attrs}"
    foreach off [dict get $pins $kind] net $nets {
        lassign $off dx dy
        set flip [expr {$dx < 0 ? 1 : 0}]
        puts $out "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr label] lab=$net}"
    }
    if {$reason ne ""} {
        puts $out "T {$reason} [expr {$x - 40}] [expr {$y + 45}] 0 0 0.18 0.18 {}"
    }
    incr col
    incr x 420
    if {$col == 5} { set col 0; set x 0; incr y 200 }
}
close $out
