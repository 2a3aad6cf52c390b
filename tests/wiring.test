package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts wiring.tcl]
set cases [file join $here cases wiring]

proc rounded {caps} {
    set out {}
    foreach net [lsort [dict keys $caps]] { lappend out $net [format %.3f [dict get $caps $net]] }
    return $out
}

test femto-1 {scale letters and plain farads} -body {
    lmap value {2f 0.5p 250a 3e-15 1.5e-3n 4F} { format %.4f [wiring::femto $value] }
} -result {2.0000 500.0000 0.2500 3.0000 1500.0000 4.0000}

test femto-2 {a value that is no number fails} -body {
    wiring::femto 3x
} -returnCodes error -match glob -result {not a capacitance*}

test caps-1 {only the named subcircuit counts, a coupling counts on both nets} -body {
    rounded [wiring::caps [file join $cases top.spice] top]
} -result {A 1.750 B 0.750 OUT 5.000 VSS 7.000}

test caps-2 {another subcircuit of the same file} -body {
    rounded [wiring::caps [file join $cases top.spice] inner]
} -result {A 9.000 B 9.000}

test caps-3 {a whole file when no subcircuit is named} -body {
    rounded [wiring::caps [file join $cases estimate.spice] ""]
} -result {A 2.000 B 1.000 VSS 3.000}

test caps-4 {a port with no capacitor has zero} -body {
    rounded [wiring::caps [file join $cases right.spice] right]
} -result {A 0.500 B 0.000 VSS 0.500}

test caps-5 {a garbled value fails} -body {
    wiring::caps [file join $cases garbled.spice] top
} -returnCodes error -match glob -result {not a capacitance: many}

test caps-6 {a missing subcircuit fails} -body {
    wiring::caps [file join $cases top.spice] sentry
} -returnCodes error -match glob -result {no subcircuit sentry*}

test caps-7 {a missing file fails} -body {
    wiring::caps [file join $cases none.spice] top
} -returnCodes error -match glob -result {couldn't open*}

test drawn-1 {each cell's own port capacitance comes off the top's} -body {
    rounded [wiring::drawn $cases top {A=left/A,right/A OUT=left/OUT B=right/B}]
} -result {A 0.500 B 0.750 OUT 4.750}

test drawn-2 {a net or port that is not there fails} -body {
    list [catch {wiring::drawn $cases top {C=left/A}} first] $first \
         [catch {wiring::drawn $cases top {A=left/B}} second] $second \
         [catch {wiring::drawn $cases top {A=left}} third] $third
} -result {1 {no net C in the extraction of top} 1 {no port B in the extraction of left} 1 {not a port: left}}

test table-1 {drawn and estimated side by side, in the order given} -body {
    wiring::table [dict create B 0.75 A 1.75] [dict create A 2 B 1]
} -result {| Net | Drawn | Estimated |
|---|---|---|
| B | 0.8 fF | 1 fF |
| A | 1.8 fF | 2 fF |}

test table-2 {a net missing from the estimate fails} -body {
    wiring::table [dict create A 1 B 1] [dict create A 2]
} -returnCodes error -result {no net B in the estimate}

cleanupTests
