#!/usr/bin/env tclsh
# usage: tclsh scripts/wiring.tcl NETLISTS TOP ESTIMATE NET=CELL/PORT,...

namespace eval wiring {}

# a capacitance in fF, from a SPICE value with or without its scale letter
proc wiring::femto {value} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([afpn]?)$} $value -> number scale]} {
        error "not a capacitance: $value"
    }
    set factor [dict get {a 1e-3 f 1.0 p 1e3 n 1e6 {} 1e15} [string tolower $scale]]
    return [expr {$number * $factor}]
}

# capacitance on each net, summed over the capacitors of one subcircuit, or of the whole
# file when top is empty; a capacitor between two nets counts on both, and a port with
# none has zero
proc wiring::caps {file top} {
    set handle [open $file r]
    set lines [split [read $handle] \n]
    close $handle
    set caps [dict create]
    set inside [expr {$top eq ""}]
    set found $inside
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $top}]
            if {$inside} {
                set found 1
                foreach port [lrange $words 2 end] { dict set caps $port 0.0 }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside [expr {$top eq ""}]
            continue
        }
        if {!$inside || ![string match c* $first]} { continue }
        if {[llength $words] < 4} { error "capacitor line without a value: $line" }
        set value [femto [lindex $words 3]]
        foreach net [lrange $words 1 2] {
            if {![dict exists $caps $net]} { dict set caps $net 0.0 }
            dict set caps $net [expr {[dict get $caps $net] + $value}]
        }
    }
    if {!$found} { error "no subcircuit $top in $file" }
    return $caps
}

# The wiring of a net between cells is its capacitance in the top's flat extraction less
# what each cell's own extraction gives its port there. A net is given as
# name=cell/port,cell/port.
proc wiring::drawn {folder top nets} {
    set whole [caps [file join $folder $top.spice] $top]
    set cells [dict create]
    set drawn [dict create]
    foreach spec $nets {
        if {![regexp {^([^=]+)=(.+)$} $spec -> net ports]} { error "not a net: $spec" }
        if {![dict exists $whole $net]} { error "no net $net in the extraction of $top" }
        set value [dict get $whole $net]
        foreach port [split $ports ,] {
            if {![regexp {^([^/]+)/(.+)$} $port -> cell pin]} { error "not a port: $port" }
            if {![dict exists $cells $cell]} {
                dict set cells $cell [caps [file join $folder $cell.spice] $cell]
            }
            if {![dict exists $cells $cell $pin]} { error "no port $pin in the extraction of $cell" }
            set value [expr {$value - [dict get $cells $cell $pin]}]
        }
        dict set drawn $net $value
    }
    return $drawn
}

# table of the nets, drawn against estimated
proc wiring::table {drawn estimated} {
    set text "| Net | Drawn | Estimated |\n|---|---|---|"
    dict for {net value} $drawn {
        if {![dict exists $estimated $net]} { error "no net $net in the estimate" }
        append text [format "\n| %s | %.1f fF | %.0f fF |" $net $value [dict get $estimated $net]]
    }
    return $text
}

proc wiring::main {arguments} {
    if {[llength $arguments] < 4} { error "usage: wiring.tcl NETLISTS TOP ESTIMATE NET=CELL/PORT,..." }
    set nets [lassign $arguments folder top estimate]
    puts [table [drawn $folder $top $nets] [caps $estimate ""]]
}

if {[info exists argv0] && [file tail $argv0] eq "wiring.tcl"} {
    if {[catch {wiring::main $argv} message]} {
        puts stderr "wiring: $message"
        exit 1
    }
}
