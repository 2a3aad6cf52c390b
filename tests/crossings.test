package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts crossings_table.tcl]
source $script
set cases [file join $here cases]
set scratch [makeDirectory crossings_scratch]

proc notes {file} {
    set handle [open $file w]
    puts $handle "# Notes\n\ntext above\n\n## Crossings\n\n<!-- crossings begin -->\nold table\n<!-- crossings end -->\n\ntext below"
    close $handle
}

proc slurp {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return $text
}

test table-1 {known values give the known table} -body {
    crossings::table [crossings::rows [file join $cases crossings.toml]] \
        [crossings::values [file join $cases crossings_values.csv]] "make crossings"
} -result {From the schematic, made by `make crossings` with no mismatch. Missed values are in bold.

| Row | Figure | Limit | slow | fast |
|---|---|---|---|---|
| headroom | `mult_dc.margin_min_mv` | 50 mV min | **-38.3 missed** | 120 |
| delay | `comp_delay.delay_rise_ns` | 4 ns max | **4.50 missed** | 2.00 |
| swing, vset=0.02 | `osc.tri_pp_v` | 0.27 to 0.33 V | 0.301 | **0.269 missed** |
| swing, vset=0.3 | `osc.tri_pp_v` | 0.27 to 0.33 V | **0.331 missed** | no value |
| cap | `integ_cap.c_pf` | printed | not run | 1.84 |}

test missed-1 {a value on its limit holds, half or twice it misses} -body {
    set low [dict create min 50]
    set high [dict create max 4]
    list [crossings::missed $low 50] [crossings::missed $low 25] [crossings::missed $low 100] \
         [crossings::missed $high 4] [crossings::missed $high 8] [crossings::missed $high 2] \
         [crossings::missed [dict create] -1e9]
} -result {0 1 0 0 1 0 0}

test values-1 {a missing values file fails} -body {
    crossings::values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {no values file*}

test values-2 {a garbled value fails with its line} -body {
    crossings::values [file join $cases crossings_garbled.csv]
} -returnCodes error -match glob -result {*line 3 holds '12O.4'}

test values-3 {a short line fails with its line} -body {
    crossings::values [file join $cases crossings_short.csv]
} -returnCodes error -match glob -result {*line 3 has 3 fields, not 5}

test values-4 {a file that is not values.csv fails} -body {
    crossings::values [file join $cases crossings.toml]
} -returnCodes error -match glob -result {*header is not*}

test rows-2 {a corners line that is not a list of quoted names fails with its line} -body {
    set file [file join $::scratch corners.toml]
    set handle [open $file w]
    puts $handle "\[\[spec\]\]\nname = \"cap\"\nfigure = \"integ_cap.c_pf\"\ncorners = \[fast, slow\]"
    close $handle
    crossings::rows $file
} -returnCodes error -match glob -result {*line 4: corners is not a list of quoted names}

test rows-3 {the corners of a row are read as a list} -body {
    dict get [dict get [crossings::rows [file join $cases crossings.toml]] cap] corners
} -result fast

test rows-1 {a missing configuration fails} -body {
    crossings::rows [file join $cases no_such.toml]
} -returnCodes error -match glob -result {no configuration*}

test table-2 {a row that the configuration lacks fails} -body {
    crossings::table [dict create] [crossings::values [file join $cases crossings_values.csv]] "make crossings"
} -returnCodes error -result {row headroom is not in the configuration}

test splice-1 {the table replaces the old one and nothing else, twice over} -body {
    set file [file join $scratch notes.md]
    notes $file
    crossings::splice $file "new\ntable"
    set once [slurp $file]
    crossings::splice $file "new\ntable"
    list [string equal $once [slurp $file]] $once
} -result {1 {# Notes

text above

## Crossings

<!-- crossings begin -->
new
table
<!-- crossings end -->

text below
}}

test splice-2 {notes without the marker lines fail and stay as they were} -body {
    set file [file join $scratch bare.md]
    set handle [open $file w]
    puts $handle "# Notes"
    close $handle
    list [catch {crossings::splice $file table} message] $message [slurp $file]
} -match glob -result {1 {*no '<!-- crossings begin -->' line*} {# Notes
}}

test main-1 {the script exits 1 on a missing values file and leaves the notes alone} -body {
    set file [file join $scratch main.md]
    notes $file
    set before [slurp $file]
    set code [catch {exec tclsh $script [file join $cases crossings.toml] \
        [file join $cases no_such_values.csv] $file} message]
    list $code [string match {*crossings_table: no values file*} $message] [string equal $before [slurp $file]]
} -result {1 1 1}

test main-2 {the script writes the table into the notes} -body {
    set file [file join $scratch main.md]
    notes $file
    exec tclsh $script [file join $cases crossings.toml] [file join $cases crossings_values.csv] $file
    set text [slurp $file]
    list [string match "*<!-- crossings begin -->\nFrom the schematic, made by `signoff run *crossings.toml`*| cap |*\n<!-- crossings end -->\n\ntext below\n" $text]
} -result {1}

cleanupTests
