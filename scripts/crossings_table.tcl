#!/usr/bin/env tclsh
# usage: tclsh scripts/crossings_table.tcl CONFIG VALUES NOTES ?COMMAND?

namespace eval crossings {
    variable begin "<!-- crossings begin -->"
    variable end "<!-- crossings end -->"
}

# rows of the configuration, in order
# Only the keys of a [[spec]] table that the table shows are read, and each must be a plain
# string or number on one line, as signoff/crossings.toml writes them.
proc crossings::rows {file} {
    if {![file readable $file]} { error "no configuration $file" }
    set handle [open $file r]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set row {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $row] > 0} { lappend rows $row }
            set row {}
            if {$line eq {[[spec]]}} { set row [dict create line $number] }
            continue
        }
        if {[dict size $row] == 0} { continue }
        if {![regexp {^(name|figure|unit|min|max|stretch|corners)\s*=\s*(.*)$} $line - key value]} { continue }
        set value [regsub {\s+#.*$} $value {}]
        switch -- $key {
            name - figure - unit {
                if {![regexp {^"([^"]*)"$} $value - value]} {
                    error "$file: line $number: $key is not a quoted string"
                }
            }
            min - max {
                if {![string is double -strict $value]} {
                    error "$file: line $number: $key is not a number"
                }
            }
            stretch {
                if {$value ni {true false}} { error "$file: line $number: stretch is not true or false" }
            }
            corners {
                if {![regexp {^\[\s*("[^"]+"\s*(,\s*"[^"]+"\s*)*)\]$} $value - list]} {
                    error "$file: line $number: corners is not a list of quoted names"
                }
                set value [regexp -all -inline {[^",\s]+} $list]
            }
        }
        dict set row $key $value
    }
    if {[dict size $row] > 0} { lappend rows $row }

    set table [dict create]
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "$file: the row at line [dict get $row line] has no name or figure"
        }
        dict set table [dict get $row name] $row
    }
    return $table
}

# values.csv of a signoff run: row, where, value, unit, netlist
proc crossings::values {file} {
    if {![file readable $file]} { error "no values file $file" }
    set handle [open $file r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle

    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$file: header is not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$file: line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || $netlist eq ""} {
            error "$file: line $number has an empty field"
        }
        if {![string is double -strict $value]} {
            error "$file: line $number holds '$value'"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    if {[llength $values] == 0} { error "$file: no values" }
    return $values
}

proc crossings::number {value} {
    set size [expr {abs($value)}]
    if {$size == 0} { return 0 }
    if {$size >= 100} { return [format %.0f $value] }
    if {$size >= 10} { return [format %.1f $value] }
    if {$size >= 1} { return [format %.2f $value] }
    return [format %#.3g $value]
}

# limits as the configuration writes them
proc crossings::limit {row} {
    set unit ""
    if {[dict exists $row unit]} { set unit " [dict get $row unit]" }
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row min]} {
        set text "[dict get $row min]$unit min"
    } elseif {[dict exists $row max]} {
        set text "[dict get $row max]$unit max"
    } else {
        return "printed"
    }
    if {[dict exists $row stretch] && [dict get $row stretch]} { append text " (stretch)" }
    return $text
}

proc crossings::missed {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} { return 1 }
    if {[dict exists $row max] && $value > [dict get $row max]} { return 1 }
    return 0
}

# markdown table, a line per row and condition, a column per crossing
proc crossings::table {rows values command} {
    set corners {}
    set lines {}
    set cells [dict create]
    set netlists {}
    foreach entry $values {
        set name [dict get $entry row]
        if {![dict exists $rows $name]} { error "row $name is not in the configuration" }
        set where [dict get $entry where]
        set corner [lindex [split $where " "] 0]
        set condition [string trim [string range $where [string length $corner] end]]
        set line [list $name $condition]
        if {$corner ni $corners} { lappend corners $corner }
        if {$line ni $lines} { lappend lines $line }
        if {[dict get $entry netlist] ni $netlists} { lappend netlists [dict get $entry netlist] }
        if {[dict exists $cells $line $corner]} { error "two values of $name at $where" }
        set value [dict get $entry value]
        set text [number $value]
        if {[missed [dict get $rows $name] $value]} { set text "**$text missed**" }
        dict set cells $line $corner $text
    }

    set views [join $netlists " and "]
    set out {}
    lappend out "From the $views, made by `$command` with no mismatch. Missed values are in bold."
    lappend out ""
    lappend out "| Row | Figure | Limit | [join $corners { | }] |"
    lappend out "|---|---|---|[string repeat {---|} [llength $corners]]"
    foreach line $lines {
        lassign $line name condition
        set row [dict get $rows $name]
        set label $name
        if {$condition ne ""} { append label ", $condition" }
        set fields [list $label "`[dict get $row figure]`" [limit $row]]
        foreach corner $corners {
            if {[dict exists $cells $line $corner]} {
                lappend fields [dict get $cells $line $corner]
            } elseif {[dict exists $row corners] && $corner ni [dict get $row corners]} {
                lappend fields "not run"
            } else {
                lappend fields "no value"
            }
        }
        lappend out "| [join $fields { | }] |"
    }
    return [join $out \n]
}

# replace what lies between the two marker lines
proc crossings::splice {file text} {
    variable begin
    variable end
    if {![file readable $file]} { error "no notes file $file" }
    set handle [open $file r]
    set lines [split [read $handle] \n]
    close $handle

    set first [lsearch -exact $lines $begin]
    set last [lsearch -exact $lines $end]
    if {$first < 0 || $last < 0 || $last < $first} { error "$file: no '$begin' line before an '$end' line" }
    if {[lsearch -exact [lrange $lines [expr {$first + 1}] end] $begin] >= 0} {
        error "$file: more than one '$begin' line"
    }
    set lines [concat [lrange $lines 0 $first] [split $text \n] [lrange $lines $last end]]

    set scratch $file.new
    set handle [open $scratch w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file rename -force $scratch $file
}

proc crossings::main {arguments} {
    if {[llength $arguments] ni {3 4}} { error "usage: crossings_table.tcl CONFIG VALUES NOTES ?COMMAND?" }
    lassign $arguments config values notes command
    if {$command eq ""} { set command "signoff run $config" }
    set text [table [rows $config] [crossings::values $values] $command]
    splice $notes $text
}

if {[info exists argv0] && [file tail $argv0] eq "crossings_table.tcl"} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings_table: $message"
        exit 1
    }
}
