package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
set cases [file join $here cases]
set scratch [makeDirectory measure_scratch]

# square wave of frequency f and duty (high share), triangle of swing pp
# peaking at each falling edge, supply current -idd, written as wrdata does
proc synthetic {file f duty pp idd periods {t0 0}} {
    set handle [open $file w]
    puts $handle " time v(vdd) v(tri) v(sq) i(vsup)"
    set period [expr {1.0 / $f}]
    set steps 200
    for {set p 0} {$p < $periods} {incr p} {
        for {set k 0} {$k < $steps} {incr k} {
            set phase [expr {double($k) / $steps}]
            set t [expr {$t0 + ($p + $phase) * $period}]
            if {$phase < $duty} {
                set sq 1.05
                set tri [expr {0.9 - $pp / 2 + $pp * $phase / $duty}]
            } else {
                set sq 0.75
                set tri [expr {0.9 + $pp / 2 - $pp * ($phase - $duty) / (1 - $duty)}]
            }
            puts $handle [format "%.12e 1.8 %.9e %.6e %.6e" $t $tri $sq [expr {-$idd}]]
        }
    }
    close $handle
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test osc-1 {frequency, duty, swing and current of a known square} -body {
    set file [file join $::scratch known.dat]
    synthetic $file 2e6 0.3 0.3 50e-6 10
    set r [measure::oscillation [measure::read $file]]
    list [near [dict get $r freq_mhz] 2.0 1e-3] [near [dict get $r duty_pct] 30.0 1e-2] \
         [near [dict get $r tri_pp_v] 0.3 1e-2] [near [dict get $r idd_ua] 50.0 1e-3]
} -result {1 1 1 1}

test osc-2 {duty is the high share, not the low one} -body {
    set file [file join $::scratch low.dat]
    synthetic $file 1e6 0.7 0.3 50e-6 10
    set r [measure::oscillation [measure::read $file]]
    list [near [dict get $r freq_mhz] 1.0 1e-3] [near [dict get $r duty_pct] 70.0 1e-2]
} -result {1 1}

test osc-3 {fewer than eight whole periods: the last half of the record} -body {
    set file [file join $::scratch short.dat]
    synthetic $file 2e6 0.5 0.3 50e-6 6
    set r [measure::oscillation [measure::read $file]]
    list [dict get $r whole_periods] [near [dict get $r freq_mhz] 2.0 0.05] [near [dict get $r duty_pct] 50.0 0.05]
} -result {4 1 1}

test osc-4 {a stalled loop reads as zero frequency with SQ held high} -body {
    set file [file join $::scratch stalled.dat]
    set handle [open $file w]
    puts $handle " time v(vdd) v(tri) v(sq) i(vsup)"
    foreach t {0 1e-6 2e-6 3e-6 4e-6} tri {0.2 0.4 0.6 0.8 1.0} {
        puts $handle "$t 1.8 $tri 1.05 -1e-4"
    }
    close $handle
    set r [measure::oscillation [measure::read $file]]
    list [dict get $r freq_mhz] [near [dict get $r duty_pct] 100.0 1e-9] [near [dict get $r tri_pp_v] 0.4 1e-9] [near [dict get $r idd_ua] 100.0 1e-9]
} -result {0.0 1 1 1}

test edges-1 {a wiggle about the level inside the band is one edge, timed at its last crossing} -body {
    set time {0 1 2 3 4 5 6 7 8 9 10 11}
    set sq {0.75 0.75 0.85 0.91 0.87 0.95 1.05 1.05 0.75 0.75 1.05 1.05}
    list [lmap t [measure::edges $time $sq 0.9 0.075 rise] {format %.4f $t}] \
         [lmap t [measure::edges $time $sq 0.9 0.075 fall] {format %.4f $t}]
} -result {{4.3750 9.5000} 7.5000}

test edges-2 {falls mirror rises, and a wiggle that stays inside the band is no edge} -body {
    set time {0 1 2 3 4 5 6 7 8}
    set sq {1.05 0.95 0.89 0.93 0.85 0.75 0.88 0.92 0.88}
    list [lmap t [measure::edges $time $sq 0.9 0.075 fall] {format %.4f $t}] \
         [measure::edges $time $sq 0.9 0.075 rise]
} -result {3.3750 {}}

test osc-5 {a glitch on every rising edge changes neither frequency nor duty} -body {
    set clean [file join $::scratch clean.dat]
    set file [file join $::scratch glitch.dat]
    synthetic $clean 2e6 0.4 0.3 50e-6 10
    set in [open $clean r]
    set out [open $file w]
    puts $out [gets $in]
    set last_sq {}
    while {[gets $in line] >= 0} {
        lassign $line t vdd tri sq idd
        if {$last_sq == 0.75 && $sq == 1.05} {
            foreach dt {-2e-10 -1.5e-10 -1e-10} v {0.91 0.86 0.96} {
                puts $out [format "%.12e 1.8 %.9e %.6e %.6e" [expr {$t + $dt}] $tri $v $idd]
            }
        }
        puts $out $line
        set last_sq $sq
    }
    close $in
    close $out
    set r [measure::oscillation [measure::read $file]]
    list [near [dict get $r freq_mhz] 2.0 1e-3] [near [dict get $r duty_pct] 40.0 1e-2]
} -result {1 1}

test read-1 {a missing file fails} -body {
    measure::read [file join $::scratch none.dat]
} -returnCodes error -match glob -result {no waveform file*}

test read-2 {a garbled sample fails} -body {
    measure::read [file join $::cases garbled.dat]
} -returnCodes error -match glob -result {*line 3*}

test read-3 {a file without a header fails} -body {
    measure::read [file join $::cases noheader.dat]
} -returnCodes error -match glob -result {*not a wrdata header*}

test line-1 {departure from a fitted line, worst at the first point} -body {
    lassign [measure::line_error_pct {0 1 2 3} {10.2 10.8 11.8 13.2}] worst slope intercept
    list [near $worst [expr {100 * 0.2 / 10.2}] 1e-9] [near $slope 1.0 1e-9] [near $intercept 10.0 1e-9]
} -result {1 1 1}

test line-2 {the same, worst at the last point} -body {
    lassign [measure::line_error_pct {0 1 2 3} {13.2 11.8 10.8 10.2}] worst slope intercept
    list [near $worst [expr {100 * 0.2 / 10.2}] 1e-9] [near $slope -1.0 1e-9] [near $intercept 13.0 1e-9]
} -result {1 1 1}

test line-3 {too few points fail} -body {
    measure::line_error_pct {0 1} {1 2}
} -returnCodes error -match glob -result {*three or more*}

test line-4 {slope and intercept of a line with unequal steps} -body {
    lassign [measure::line {0.06 0.10 0.22 0.30} {0.8 1.6 4.0 5.6}] slope intercept
    list [near $slope 20.0 1e-9] [expr {abs($intercept + 0.4) < 1e-9}]
} -result {1 1}

test line-5 {a garbled value or unpaired lists fail} -body {
    list [catch {measure::line {0.1 0.2 0.3} {1 x 3}} message] $message \
         [catch {measure::line {0.1 0.2 0.3} {1 2}} message] $message
} -result {1 {not a number in (0.2, x)} 1 {a line fit needs two or more pairs}}

# square between 0.75 and 1.05 V with its rising edges at the given times, 1 ns edges
proc square {rises} {
    set time {}
    set values {}
    foreach rise $rises {
        lappend time [expr {$rise - 1e-9}] $rise [expr {$rise + 50e-9}] [expr {$rise + 51e-9}]
        lappend values 0.75 1.05 1.05 0.75
    }
    return [list $time $values]
}

test frequency-1 {mean frequency over the whole periods after the settling time} -body {
    # five periods of 1 us, then four of 0.5 us from 5 us
    lassign [square {0 1e-6 2e-6 3e-6 4e-6 5e-6 5.5e-6 6e-6 6.5e-6 7e-6}] time values
    list [near [measure::frequency $time $values -1e-6] [expr {9 / 7e-6}] 1e-3] \
         [near [measure::frequency $time $values 4.8e-6] 2e6 1e-3]
} -result {1 1}

test frequency-2 {fewer than three edges after the settling time fail} -body {
    lassign [square {0 1e-6 2e-6 3e-6}] time values
    measure::frequency $time $values 1.5e-6
} -returnCodes error -result {2 rising edges after 1.5e-6, too few for a frequency}

test node-1 {the node takes C dv/dt beside the source current, with its sign} -body {
    set time {0 1e-9 2e-9 3e-9 4e-9}
    set voltage {0.9 0.901 0.902 0.902 0.901}
    set source {-1e-6 -1e-6 -1e-6 -1e-6 -1e-6}
    lmap i [measure::node_current $time $voltage $source 2e-12] {format %.2f [expr {$i * 1e6}]}
} -result {1.00 1.00 0.00 -2.00 -3.00}

test node-2 {unequal lengths fail} -body {
    measure::node_current {0 1 2} {0 1} {0 0 0} 1e-12
} -returnCodes error -match glob -result {*three or more samples of each*}

# a node of 1.9 pF held by 1 V at 100 MHz, with 1050 ohm from it to an inner node of
# 60 fF: the held node's admittance and the inner node's voltage
proc lead_node {} {
    set w [expr {2 * acos(-1) * 100e6}]
    set x [expr {$w * 1050 * 60e-15}]
    set v_re [expr {1 / (1 + $x * $x)}]
    set v_im [expr {-$x / (1 + $x * $x)}]
    set y_re [expr {-$w * 60e-15 * $v_im}]
    set y_im [expr {$w * 1.9e-12 + $w * 60e-15 * $v_re}]
    return [list [list $y_re $y_im] [list $v_re $v_im]]
}

test split-1 {capacitance of the held side and of the inner node} -body {
    lassign [lead_node] admittance inner
    lassign [measure::split_capacitance 100e6 $admittance $inner 1050] held inside
    list [format %.4f [expr {$held * 1e12}]] [format %.3f [expr {$inside * 1e15}]]
} -result {1.9000 60.000}

test split-2 {a swapped sign of the admittance or of the inner voltage fails} -body {
    lassign [lead_node] admittance inner
    lassign $admittance y_re y_im
    lassign $inner v_re v_im
    list [catch {measure::split_capacitance 100e6 [list [expr {-$y_re}] [expr {-$y_im}]] $inner 1050} message] \
         [string match {no positive capacitance*} $message] \
         [catch {measure::split_capacitance 100e6 $admittance [list $v_re [expr {-$v_im}]] 1050} message] \
         [string match {no positive capacitance*} $message]
} -result {1 1 1 1}

test split-3 {a missing or garbled input fails} -body {
    lassign [lead_node] admittance inner
    list [catch {measure::split_capacitance 100e6 {1.5e-6} $inner 1050} message] $message \
         [catch {measure::split_capacitance 100e6 $admittance {0.99 x} 1050} message] $message \
         [catch {measure::split_capacitance 100e6 $admittance $inner {}} message] $message
} -result {1 {admittance is not a pair of real and imaginary parts: '1.5e-6'} 1 {inner voltage is not a pair of real and imaginary parts: '0.99 x'} 1 {the resistance must be positive: ''}}

test resistance-1 {the inverse of the conductance, whatever the capacitance} -body {
    set w [expr {2 * acos(-1) * 1e6}]
    list [format %.2f [measure::series_resistance [list [expr {1 / 1050.0}] [expr {$w * 1.8e-12}]]]] \
         [format %.2f [measure::series_resistance [list [expr {1 / 1050.0}] 0]]]
} -result {1050.00 1050.00}

test resistance-2 {no conductance, a swapped sign or a garbled admittance fails} -body {
    list [catch {measure::series_resistance {0 1e-5}}] [catch {measure::series_resistance {-9.5e-4 -1e-5}}] \
         [catch {measure::series_resistance {9.5e-4}} message] $message
} -result {1 1 1 {admittance is not a pair of real and imaginary parts: '9.5e-4'}}

# current +1 before t = 100 ns and -1 long after, reaching it by a delay or a lag
proc reversal {shape constant {sign 1}} {
    set time {}
    set current {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set dt [expr {$t - 100e-9}]
        if {$dt <= 0} {
            set i 1.0
        } elseif {$shape eq "delay"} {
            set i [expr {$dt < $constant ? 1.0 : -1.0}]
        } else {
            set i [expr {2 * exp(-$dt / $constant) - 1}]
        }
        lappend time $t
        lappend current [expr {$sign * $i * 3e-6}]
    }
    return [list $time $current]
}

test delay-1 {a pure delay reads as itself and a lag as its time constant, either way up} -body {
    set result {}
    foreach sign {1 -1} {
        lassign [reversal delay 4e-9 $sign] time current
        lappend result [near [measure::charge_delay $time $current 100e-9 30e-9 150e-9] 4e-9 2e-2]
        lassign [reversal lag 6e-9 $sign] time current
        lappend result [near [measure::charge_delay $time $current 100e-9 30e-9 150e-9] 6e-9 1e-2]
    }
    set result
} -result {1 1 1 1}

test delay-2 {a window outside the record or a current with no step fails} -body {
    lassign [reversal delay 4e-9] time current
    set flat [lmap i $current {expr {1e-6}}]
    list [catch {measure::charge_delay $time $current 100e-9 30e-9 250e-9} message] $message \
         [catch {measure::charge_delay $time $flat 100e-9 30e-9 150e-9} message] $message
} -result {1 {the window 3e-7 to 3.5e-7 is not inside the record} 1 {no current step at 100e-9}}

test interpolate-1 {between points, and held beyond the ends} -body {
    set xs {0.06 0.15 0.3}
    set ys {6.0 5.1 4.2}
    list [format %.3f [measure::interpolate $xs $ys 0.1]] [format %.3f [measure::interpolate $xs $ys 0.25]] \
         [measure::interpolate $xs $ys 0.01] [measure::interpolate $xs $ys 0.35]
} -result {5.600 4.500 6.0 4.2}

test interpolate-2 {abscissae that fall, or unpaired lists, fail} -body {
    list [catch {measure::interpolate {0.3 0.15} {1 2} 0.2}] [catch {measure::interpolate {0.1 0.2} {1} 0.15}]
} -result {1 1}

test settling-1 {settled at the end of the last period outside the band} -body {
    # periods of 1 us, a step at 10 us, then 0.8, 0.7, 0.52, 0.5, 0.5, 0.5, 0.5 us
    set rises {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6 10e-6}
    foreach period {0.8e-6 0.7e-6 0.52e-6 0.5e-6 0.5e-6 0.5e-6 0.5e-6} {
        lappend rises [expr {[lindex $rises end] + $period}]
    }
    list [format %.2f [expr {[measure::settling $rises 10e-6 0.05] * 1e6}]] \
         [format %.2f [expr {[measure::settling $rises 10e-6 0.01] * 1e6}]]
} -result {1.50 2.02}

test settling-3 {a period that is right at once settles at the first edge after the step} -body {
    format %.2f [expr {[measure::settling {0 1 2 3 4 5 5.5 6 6.5 7 7.5} 4.7 0.01] * 10}]
} -result 3.00

test settling-2 {too few periods after the step fail} -body {
    measure::settling {0 1 2 3 4} 2.5 0.01
} -returnCodes error -match glob -result {*too few to judge settling}

test agreement-1 {worst model error in % of the transistors, in either order} -body {
    list [near [measure::agreement_pct {0.95 2.02 4.1} {1.0 2.0 4.0}] 5.0 1e-9] \
         [near [measure::agreement_pct {4.1 2.02 0.95} {4.0 2.0 1.0}] 5.0 1e-9] \
         [near [measure::agreement_pct {1.0 2.0 4.0} {0.95 2.02 4.1}] [expr {100 * 0.05 / 0.95}] 1e-9]
} -result {1 1 1}

test agreement-2 {unpaired, garbled or zero figures fail} -body {
    list [catch {measure::agreement_pct {1 2} {1}}] [catch {measure::agreement_pct {1 nan} {1 2}}] \
         [catch {measure::agreement_pct {1 2} {1 0}} message] $message
} -result {1 1 1 {a transistor figure of zero}}

test spread-1 {spread over the mean, in both orders} -body {
    list [near [measure::spread_pct {1.0 1.02 0.99}] [expr {100 * 0.03 / (3.01 / 3)}] 1e-9] \
         [near [measure::spread_pct {0.99 1.0 1.02}] [expr {100 * 0.03 / (3.01 / 3)}] 1e-9]
} -result {1 1}

test startup-1 {second settled period after the supply ramp} -body {
    set file [file join $::scratch start.dat]
    set handle [open $file w]
    puts $handle " time v(vdd) v(tri) v(sq) i(vsup)"
    # supply ramps to 1.8 V in 1 us; rising edges at 5, 7, 8, 9 and 10 us
    foreach t {0 0.5e-6 1e-6 4.9e-6} v {0 0.9 1.8 1.8} {
        puts $handle "$t $v 0.75 0.75 0"
    }
    set edges {5e-6 7e-6 8e-6 9e-6 10e-6 11e-6}
    foreach rise [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set mid [expr {($rise + $next) / 2}]
        puts $handle "$rise 1.8 0.75 0.9 0"
        puts $handle "[expr {$rise + 1e-9}] 1.8 0.76 1.05 0"
        puts $handle "$mid 1.8 1.05 1.05 0"
        puts $handle "[expr {$mid + 1e-9}] 1.8 1.04 0.75 0"
        puts $handle "[expr {$next - 2e-9}] 1.8 0.75 0.75 0"
    }
    close $handle
    near [measure::startup [measure::read $file]] 8.1 1e-6
} -result 1

test startup-2 {from a known restart time, edges before it ignored} -body {
    set columns [measure::read [file join $::scratch start.dat]]
    list [near [measure::startup $columns 2e-6] 7.0 1e-6] [near [measure::startup $columns 6e-6] 3.0 1e-6]
} -result {1 1}

test startup-3 {an oscillator that never settles fails} -body {
    set file [file join $::scratch drift.dat]
    set handle [open $file w]
    puts $handle " time v(vdd) v(tri) v(sq) i(vsup)"
    puts $handle "0 0 0.75 0.75 0"
    puts $handle "1e-6 1.8 0.75 0.75 0"
    # each period twice the one before
    set t 2e-6
    set period 0.1e-6
    for {set k 0} {$k < 6} {incr k} {
        puts $handle "$t 1.8 0.75 0.75 0"
        puts $handle "[expr {$t + 1e-9}] 1.8 0.76 1.05 0"
        puts $handle "[expr {$t + $period / 2}] 1.8 1.05 1.05 0"
        puts $handle "[expr {$t + $period / 2 + 1e-9}] 1.8 1.04 0.75 0"
        set t [expr {$t + $period}]
        set period [expr {2 * $period}]
    }
    puts $handle "$t 1.8 0.75 0.75 0"
    puts $handle "[expr {$t + 1e-9}] 1.8 0.76 1.05 0"
    close $handle
    measure::startup [measure::read $file]
} -returnCodes error -result {no two periods settle}

# two-pole loop gain a0 / ((1 + jf/f1)(1 + jf/f2)) from 1 Hz to 1 GHz, 50 points a decade,
# written as wrdata writes one complex vector
proc two_pole {file a0 f1 f2 {sign 1}} {
    set handle [open $file w]
    puts $handle " frequency t t"
    for {set k 0} {$k <= 450} {incr k} {
        set f [expr {10 ** ($k / 50.0)}]
        set x1 [expr {$f / $f1}]
        set x2 [expr {$f / $f2}]
        set re [expr {1 - $x1 * $x2}]
        set im [expr {$x1 + $x2}]
        set scale [expr {$sign * $a0 / ($re * $re + $im * $im)}]
        puts $handle [format "%.10e %.10e %.10e" $f [expr {$scale * $re}] [expr {-$scale * $im}]]
    }
    close $handle
}

# gain that crosses unity at fc, with the margin 180 - atan(fc/f1) - atan(fc/f2)
proc unity_at {fc f1 f2} {
    expr {hypot(1, $fc / $f1) * hypot(1, $fc / $f2)}
}

proc known_margin {fc f1 f2} {
    expr {180 - (atan($fc / $f1) + atan($fc / $f2)) * 180 / acos(-1)}
}

test loops-1 {margin and unity-gain frequency of a known two-pole loop} -body {
    set file [file join $::scratch loop_known.dat]
    two_pole $file [unity_at 3e6 1e3 5e6] 1e3 5e6
    lassign [measure::margin [measure::read_loop $file]] pm ugf
    list [expr {abs($pm - [known_margin 3e6 1e3 5e6]) < 0.2}] [near $ugf 3e6 5e-3]
} -result {1 1}

test loops-2 {the least margin is picked in either order} -body {
    set low [file join $::scratch loop_low.dat]
    set high [file join $::scratch loop_high.dat]
    two_pole $low [unity_at 3e6 1e3 5e6] 1e3 5e6
    two_pole $high [unity_at 1e6 1e3 5e6] 1e3 5e6
    set expected [known_margin 3e6 1e3 5e6]
    set result {}
    foreach files [list [list $low $high] [list $high $low]] {
        lassign [measure::loops $files] figures failures
        lappend result [llength $failures] [expr {abs([dict get $figures pm_min_deg] - $expected) < 0.2}] \
            [expr {abs([dict get $figures pm_high_deg] - [known_margin 1e6 1e3 5e6]) < 0.2}] \
            [near [dict get $figures ugf_low_mhz] 3.0 5e-3]
    }
    set result
} -result {0 1 1 1 0 1 1 1}

test loops-3 {positive feedback fails} -body {
    set file [file join $::scratch loop_positive.dat]
    two_pole $file [unity_at 3e6 1e3 5e6] 1e3 5e6 -1
    measure::margin [measure::read_loop $file]
} -returnCodes error -match glob -result {no negative feedback*}

test loops-4 {a loop gain that never falls through unity fails} -body {
    set below [file join $::scratch loop_below.dat]
    set above [file join $::scratch loop_above.dat]
    two_pole $below 0.9 1e3 5e6
    two_pole $above [unity_at 3e9 1e3 5e6] 1e3 5e6
    list [catch {measure::margin [measure::read_loop $below]} message] $message \
        [catch {measure::margin [measure::read_loop $above]} message] [string match {*still*} $message]
} -result {1 {the loop gain never falls through unity} 1 1}

test loops-5 {a missing or garbled file fails and leaves out the least margin} -body {
    set good [file join $::scratch loop_known.dat]
    set result {}
    foreach bad [list [file join $::scratch loop_none.dat] [file join $::cases loop_garbled.dat]] {
        lassign [measure::loops [list $good $bad]] figures failures
        lappend result [dict exists $figures pm_known_deg] [dict exists $figures pm_min_deg] [llength $failures]
    }
    lappend result {*}[lmap failure $failures {string match {garbled:*line 3 has 2 fields*} $failure}]
} -result {1 0 1 1 0 1 1}

test loops-6 {the mode exits with an error after printing the loops it could judge} -body {
    measure::main [list loops [file join $::scratch loop_known.dat] [file join $::scratch loop_none.dat]]
} -returnCodes error -match regexp -result {^none: no loop gain file} \
  -output {^pm_known_deg = 59\.0\d*\nugf_known_mhz = (2\.99|3\.00)\d*\n$}

# mult currents with a product slope, an offset that keeps its sign (ioo) and
# one that adds to the magnitude in both X states (e)
proc offset_table {file vsets slope ioo e} {
    set handle [open $file w]
    puts $handle "vset ipos ineg"
    foreach vset $vsets {
        set product [expr {$slope * $vset}]
        puts $handle [format "%g %.9e %.9e" $vset [expr {$product + $e + $ioo}] [expr {-($product + $e) + $ioo}]]
    }
    close $handle
    return $file
}

test offsets-1 {ioo, e and the Y offset of known currents, either order of rows} -body {
    set result {}
    foreach vsets {{0 0.02 0.15 0.3} {0.3 0.15 0.02 0}} {
        set table [offset_table [file join $::scratch offsets.txt] $vsets 20e-6 50e-9 -30e-9]
        set r [measure::offsets [measure::read_table $table {vset ipos ineg}]]
        lappend result [format "%.3f %.1f %.1f %.1f %.3f %.3f %.3f" [dict get $r io_ua] [dict get $r ios_na] \
            [dict get $r ios_abs_na] [dict get $r e_na] [dict get $r e_abs_na] [dict get $r yos_mv] [dict get $r y_curve_pct]]
    }
    set result
} -result {{5.970 50.0 50.0 -30.0 30.000 -1.500 0.505} {5.970 50.0 50.0 -30.0 30.000 -1.500 0.505}}

test offsets-2 {a missing Vset or a product that does not rise with Vset fails} -body {
    set short [offset_table [file join $::scratch short.txt] {0 0.3} 20e-6 0 0]
    set reversed [offset_table [file join $::scratch reversed.txt] {0 0.15 0.3} -20e-6 0 0]
    list [catch {measure::offsets [measure::read_table $short {vset ipos ineg}]} message] $message \
         [catch {measure::offsets [measure::read_table $reversed {vset ipos ineg}]} message] $message
} -result {1 {no currents at Vset = 0.150 V} 1 {the odd current does not rise with Vset}}

test offsets-3 {a missing, garbled or foreign table fails} -body {
    set foreign [makeFile "vset ipos\n0 1e-9\n" foreign.txt]
    list [catch {measure::read_table [file join $::scratch none.txt] {vset ipos ineg}}] \
         [catch {measure::read_table [file join $::cases offsets_garbled.txt] {vset ipos ineg}} message] $message \
         [catch {measure::read_table $foreign {vset ipos ineg}}]
} -match glob -result {1 1 {*line 3 holds 'x2.8e-06'} 1}

# a current step at 100 ns: a linear ramp, or half at once and half through a lag,
# with a spike past the final level in the first nanosecond
proc step_shape {shape {sign 1}} {
    set time {}
    set current {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set dt [expr {$t - 100e-9}]
        if {$k <= 1000} {
            set share 0.0
        } elseif {$shape eq "ramp"} {
            set share [expr {min(1.0, max(0.0, ($dt - 2e-9) / 10e-9))}]
        } else {
            set share [expr {1 - 0.5 * exp(-$dt / 5e-9)}]
            if {$dt < 1e-9} { set share 3.0 }
        }
        lappend time $t
        lappend current [expr {$sign * (2e-6 - 4e-6 * $share)}]
    }
    return [list $time $current]
}

test reversal-1 {10 to 90% of a ramp and of a lagging half step with a spike, either way up} -body {
    set result {}
    foreach sign {1 -1} {
        lassign [step_shape ramp $sign] time current
        lappend result [format %.2f [expr {[measure::reversal $time $current 100e-9 30e-9 150e-9] * 1e9}]]
        lassign [step_shape lag $sign] time current
        lappend result [format %.2f [expr {[measure::reversal $time $current 100e-9 30e-9 150e-9] * 1e9}]]
    }
    set result
} -result {8.00 8.04 8.00 8.04}

test reversal-2 {a current with no step fails} -body {
    lassign [step_shape ramp] time current
    measure::reversal $time [lmap i $current {expr {1e-6}}] 100e-9 30e-9 150e-9
} -returnCodes error -result {no current step at 100e-9}

# drive rising at 100 ns and falling at 400 ns, the current following each edge
# with a 10 to 90% time of 0.8 times the given ramp time
proc step_file {file rise fall} {
    set handle [open $file w]
    puts $handle " time i(vout) v(d)"
    for {set k 0} {$k <= 7000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set d [expr {$k > 1000 && $k <= 4000 ? 1.8 : 0.0}]
        if {$k <= 1000} {
            set i -3e-6
        } elseif {$k <= 4000} {
            set i [expr {-3e-6 + 6e-6 * min(1.0, ($t - 100e-9) / $rise)}]
        } else {
            set i [expr {3e-6 - 6e-6 * min(1.0, ($t - 400e-9) / $fall)}]
        }
        puts $handle [format "%.12e %.9e %.3f" $t $i $d]
    }
    close $handle
    return $file
}

test step-1 {the worst edge is taken whichever edge it is} -body {
    set result {}
    foreach {rise fall} {5e-9 10e-9 10e-9 5e-9} {
        set file [step_file [file join $::scratch step.dat] $rise $fall]
        lappend result [regexp -inline {reversal_ns = \S+} [exec tclsh [file join $::here .. benches measure.tcl] step $file]]
    }
    set result
} -result {{{reversal_ns = 8}} {{reversal_ns = 8}}}

test edge-charge-1 {a pulse after the edge is counted with its sign, one before it is not} -body {
    set time {}
    set current {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set i 1e-6
        if {$k > 1020 && $k <= 1040} { set i [expr {1e-6 - 5e-6}] }
        if {$k > 900 && $k <= 950} { set i 9e-6 }
        lappend time $t
        lappend current $i
    }
    list [format %.2f [expr {[measure::edge_charge $time $current 100e-9 150e-9] * 1e15}]] \
         [format %.2f [expr {[measure::edge_charge $time [lmap i $current {expr {-$i}}] 100e-9 150e-9] * 1e15}]] \
         [catch {measure::edge_charge $time $current 100e-9 250e-9}]
} -result {-10.00 10.00 1}

# TRI of 1 us periods and CLK with the given count of rising edges in each period;
# a count above one adds full glitches just after the edge, and "half" one that stops at 55%
proc clock_case {file counts} {
    set handle [open $file w]
    puts $handle " time v(vdd) v(tri) v(clk)"
    set steps 200
    set p 0
    foreach count $counts {
        for {set k 0} {$k < $steps} {incr k} {
            set phase [expr {double($k) / $steps}]
            set t [expr {($p + $phase) * 1e-6}]
            set tri [expr {$phase < 0.5 ? 0.75 + 0.6 * $phase : 1.35 - 0.6 * $phase}]
            set clk [expr {$phase >= 0.5 && $count ne "0" ? 1.8 : 0.0}]
            if {[string is integer $count] && $k > 100 && $k < 100 + 2 * $count && $k % 2 == 0} { set clk 0.0 }
            if {$count eq "half" && $k == 80} { set clk 0.99 }
            puts $handle [format "%.12e 1.8 %.6f %.3f" $t $tri $clk]
        }
        incr p
    }
    close $handle
}

test clock-1 {one CLK edge in every period} -body {
    set file [file join $::scratch clock_one.dat]
    clock_case $file {1 1 1 1 1 1}
    measure::clock_edges [measure::read $file]
} -result 1

test clock-2 {a double edge and a missing one, in both orders: the larger miss} -body {
    set a [file join $::scratch clock_a.dat]
    set b [file join $::scratch clock_b.dat]
    clock_case $a {1 1 2 1 0 1 1}
    clock_case $b {1 1 0 1 3 1 1}
    list [measure::clock_edges [measure::read $a]] [measure::clock_edges [measure::read $b]]
} -result {2 3}

test clock-3 {a period without an edge} -body {
    set file [file join $::scratch clock_none.dat]
    clock_case $file {1 1 1 0 1 1}
    measure::clock_edges [measure::read $file]
} -result 0

test clock-4 {a pulse that stops short of 60% of the supply is no edge} -body {
    set file [file join $::scratch clock_half.dat]
    clock_case $file {1 1 half 1 1 1}
    measure::clock_edges [measure::read $file]
} -result 1

test clock-5 {no CLK column and too few periods both fail} -body {
    set short [file join $::scratch clock_short.dat]
    clock_case $short {1 1 1}
    set none [file join $::scratch clock_missing.dat]
    synthetic $none 2e6 0.5 0.3 50e-6 10
    list [catch {measure::clock_edges [measure::read $none]} m1] $m1 \
         [catch {measure::clock_edges [measure::read $short]} m2] $m2
} -result {1 {no column v(clk)} 1 {fewer than three whole periods of TRI}}

test running-mean-1 {a ramp is its own centred mean, and the ends are left out} -body {
    set time {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend time [expr {$k * 0.1e-9}]
        lappend values [expr {2e9 * $k * 0.1e-9}]
    }
    lassign [measure::running_mean $time $values 1e-9] times means
    set worst 0
    foreach t $times m $means { set worst [expr {max($worst, abs($m - 2e9 * $t))}] }
    list [llength $times] [near [lindex $times 0] 0.5e-9 1e-9] [expr {$worst < 1e-9}]
} -result {91 1 1}

test running-mean-2 {a 0.2 ns pulse of 50 mV reads 10 mV over 1 ns, not 50 or 5} -body {
    set time {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 0.01e-9}]
        lappend time $t
        lappend values [expr {$t >= 2e-9 && $t <= 2.2e-9 ? 1.05 : 1.0}]
    }
    lassign [measure::running_mean $time $values 1e-9] times means
    set peak [expr {([tcl::mathfunc::max {*}$means] - 1.0) * 1e3}]
    expr {abs($peak - 10.0) < 0.6}
} -result 1

test running-mean-3 {no window, or a record shorter than it, fails} -body {
    list [catch {measure::running_mean {0 1e-9} {1 1} 0} m1] $m1 \
         [catch {measure::running_mean {0 1e-9} {1 1} 3e-9} m2] $m2
} -result {1 {the window must be longer than zero} 1 {the record is shorter than the window}}

# triangle of 1 us periods whose RAMP crosses SQ top before the peak by lead_top and
# bottom before the trough by lead_bottom; SQ switches 1 ns after each crossing
proc peak_case {file lead_top lead_bottom periods} {
    set handle [open $file w]
    puts $handle " time v(vdd) v(tri) v(xdut.ramp) v(sq)"
    set steps 2000
    for {set p 0} {$p < $periods} {incr p} {
        for {set k 0} {$k < $steps} {incr k} {
            set phase [expr {double($k) / $steps}]
            set t [expr {($p + $phase) * 1e-6}]
            set rising [expr {$phase < 0.5}]
            set tri [expr {$rising ? 0.75 + 0.6 * $phase : 1.35 - 0.6 * $phase}]
            set lead [expr {$rising ? $lead_top : $lead_bottom}]
            set ramp [expr {$tri + ($rising ? 1 : -1) * 0.6e6 * $lead}]
            set top_cross [expr {0.5 - $lead_top * 1e6}]
            set bottom_cross [expr {1.0 - $lead_bottom * 1e6}]
            set sq [expr {$phase < $top_cross + 0.001 || $phase >= $bottom_cross + 0.001 ? 1.05 : 0.75}]
            puts $handle [format "%.12e 1.8 %.6f %.6f %.3f" $t $tri $ramp $sq]
        }
    }
    close $handle
}

test peak-delay-1 {top and bottom delays, unequal, in both orders} -body {
    set a [file join $::scratch peak_a.dat]
    set b [file join $::scratch peak_b.dat]
    peak_case $a 4e-9 2e-9 8
    peak_case $b 2e-9 4e-9 8
    set ra [measure::peak_delays [measure::read $a]]
    set rb [measure::peak_delays [measure::read $b]]
    list [near [dict get $ra top] 4e-9 0.15] [near [dict get $ra bottom] 2e-9 0.3] \
         [near [dict get $rb top] 2e-9 0.3] [near [dict get $rb bottom] 4e-9 0.15]
} -result {1 1 1 1}

test peak-delay-2 {no RAMP column, and a record without turnovers, fail} -body {
    set none [file join $::scratch peak_none.dat]
    synthetic $none 2e6 0.5 0.3 50e-6 10
    set flat [file join $::scratch peak_flat.dat]
    set handle [open $flat w]
    puts $handle " time v(vdd) v(tri) v(xdut.ramp) v(sq)"
    foreach t {0 1e-6 2e-6 3e-6} { puts $handle "$t 1.8 0.9 0.9 1.05" }
    close $handle
    list [catch {measure::peak_delays [measure::read $none]} m1] $m1 \
         [catch {measure::peak_delays [measure::read $flat]} m2] $m2
} -result {1 {no column v(xdut.ramp)} 1 {fewer than two top turnovers after RAMP crossed SQ}}

test osc-main-1 {a stalled loop still prints its frequency, without the figures of whole periods} -body {
    set file [file join $::scratch stalled_main.dat]
    set handle [open $file w]
    puts $handle " time v(vdd) v(tri) v(xdut.ramp) v(sq) v(clk) i(vsup)"
    foreach t {0 1e-6 2e-6 3e-6 4e-6} tri {0.2 0.4 0.6 0.8 1.0} {
        puts $handle "$t 1.8 $tri $tri 1.05 1.8 -1e-4"
    }
    close $handle
    measure::main [list osc $file]
} -match glob -output "freq_mhz = 0\n*" -errorOutput "*no clk_edges*no peak delays*"

cleanupTests
