package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cells {bias mult integ comp driver}

proc body_lines {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match {[*.]*} $line]} { continue }
        lappend lines $line
    }
    return $lines
}

# lines that are not instances of the kit's 1.8 V devices, poly resistors or MIM
proc foreign_lines {file} {
    set foreign {}
    foreach line [body_lines $file] {
        if {![regexp {^[xX]\S+\s.*\ssky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|res_high_po\S*|cap_mim_m3_1)\s} $line]} {
            lappend foreign $line
        }
    }
    return $foreign
}

test netlist-1 {the leaf cells hold only kit devices} -body {
    set foreign {}
    foreach cell $::cells {
        set file [file join $::root build xschem $cell.spice]
        if {![file exists $file]} { error "no netlist $file: run make netlist" }
        foreach line [foreign_lines $file] { lappend foreign "$cell: $line" }
    }
    set foreign
} -result {}

test netlist-2 {the top level joins the five cells and holds nothing else} -body {
    set other {}
    set used {}
    foreach line [body_lines [file join $::root netlist sentry_ramp.spice]] {
        if {[regexp {^x\S+\s.*\s(\S+)$} $line - cell] && $cell in $::cells} {
            lappend used $cell
        } else {
            lappend other $line
        }
    }
    list [lsort $used] $other
} -result {{bias comp driver integ mult} {}}

test netlist-4 {the wiring estimate of the schematic runs is capacitors to VSS only} -body {
    set other {}
    foreach line [body_lines [file join $::root netlist wire_estimate.spice]] {
        if {![regexp {^cw_\S+\s+\S+\s+VSS\s+[0-9.]+f$} $line]} { lappend other $line }
    }
    set other
} -result {}

test netlist-3 {an ideal resistor or a 5 V device in a cell is caught} -body {
    set file [makeFile "XM1 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1\nR1 a b 1k\nXM2 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1\n" ideal.spice]
    foreign_lines $file
} -result {{R1 a b 1k} {XM2 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1}}

cleanupTests
