#!/usr/bin/env tclsh
# Waveform measurements for the oscillator benches.
#   tclsh benches/measure.tcl osc FILE
#   tclsh benches/measure.tcl startup FILE
#   tclsh benches/measure.tcl restart NAME T0 FILE
#   tclsh benches/measure.tcl supply FILE FILE FILE
#   tclsh benches/measure.tcl linearity VSET:FILE ...
#   tclsh benches/measure.tcl step FILE
#   tclsh benches/measure.tcl offsets FILE
#   tclsh benches/measure.tcl loops FILE ...
# FILE is written by ngspice's wrdata with wr_singlescale and wr_vecnames set,
# holding the columns time, v(vdd), v(tri), v(sq) and i(vsup), in any order
# (osc: v(xdut.ramp) and v(clk) as well)
# (step: time, i(vout) and v(d)). An offsets FILE is a table vset ipos ineg.
# A loops FILE, loop_NAME.dat, holds one loop gain: frequency, real and imaginary part.

namespace eval measure {
    variable level 0.9
    variable band 0.075
    variable window 4
    variable least_periods 8
}

# whitespace table of numbers under a header line: the header's names and the rows,
# each checked for its count of fields and for numbers
proc measure::rows {file what} {
    if {![file readable $file]} { error "no $what $file" }
    set handle [open $file r]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set rows {}
    set line_number 1
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        incr line_number
        if {[llength $fields] != [llength $names]} {
            close $handle
            error "$file: line $line_number has [llength $fields] fields, not [llength $names]"
        }
        foreach value $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                close $handle
                error "$file: line $line_number holds '$value'"
            }
        }
        lappend rows $fields
    }
    close $handle
    return [list $names $rows]
}

# wrdata file
proc measure::read {file} {
    lassign [rows $file "waveform file"] names data
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$file: header is not a wrdata header: [join $names]"
    }
    if {[llength $data] < 2} { error "$file: fewer than two samples" }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    foreach row $data {
        foreach name $names value $row { dict lappend columns $name $value }
    }
    return $columns
}

proc measure::column {columns name} {
    if {![dict exists $columns $name]} { error "no column $name" }
    return [dict get $columns $name]
}

# interpolated times where v crosses level, rising or falling
proc measure::crossings {time values level direction} {
    set result {}
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# times where v crosses level on a whole swing from below level - band to above
# level + band (rise) or back; a wiggle about the level inside the band is one edge,
# timed at its last crossing
proc measure::edges {time values level band direction} {
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set result {}
    set armed 0
    set candidate {}
    set previous_t {}
    foreach t $time v $values {
        set x [expr {$sign * ($v - $level)}]
        if {$previous_t ne "" && $previous_x < 0 && $x >= 0} {
            set candidate [expr {$previous_t + $previous_x * ($previous_t - $t) / ($x - $previous_x)}]
        }
        if {$x <= -$band} {
            set armed 1
            set candidate {}
        } elseif {$x >= $band && $armed} {
            lappend result $candidate
            set armed 0
        }
        set previous_t $t
        set previous_x $x
    }
    return $result
}

proc measure::extremes {time values from to} {
    set low Inf
    set high -Inf
    foreach t $time v $values {
        if {$t < $from || $t > $to} { continue }
        if {$v < $low} { set low $v }
        if {$v > $high} { set high $v }
    }
    if {$low == Inf} { error "no samples between $from and $to" }
    return [list $low $high]
}

# trapezoidal mean over [from, to]
proc measure::mean {time values from to} {
    if {$from < [lindex $time 0] || $to > [lindex $time end] || $to <= $from} {
        error "the window $from to $to is not inside the record"
    }
    set area 0.0
    set previous_t {}
    foreach t $time v $values {
        if {$previous_t ne "" && $t > $from && $previous_t < $to} {
            set t0 [expr {max($previous_t, $from)}]
            set t1 [expr {min($t, $to)}]
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set v0 [expr {$previous_v + $slope * ($t0 - $previous_t)}]
            set v1 [expr {$previous_v + $slope * ($t1 - $previous_t)}]
            set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$area / ($to - $from)}]
}

# frequency, duty, triangle swing and supply current over the last whole periods.
# An oscillator that gives fewer whole periods is measured over the last half of
# the record instead: edges counted, time above the level, swing and current,
# so that a stalled loop reads as a low frequency and not as a missing figure.
proc measure::oscillation {columns} {
    variable level
    variable band
    variable window
    variable least_periods
    set time [column $columns time]
    set sq [column $columns v(sq)]
    set tri [column $columns v(tri)]
    set rises [edges $time $sq $level $band rise]
    set falls [edges $time $sq $level $band fall]
    set periods [expr {max([llength $rises] - 1, 0)}]
    if {$periods < $least_periods} {
        set stop [lindex $time end]
        set start [expr {([lindex $time 0] + $stop) / 2}]
        set span [expr {$stop - $start}]
        if {$span <= 0} { error "the record has no duration" }
        set edges {}
        foreach rise $rises { if {$rise >= $start} { lappend edges $rise } }
        if {[llength $edges] >= 2} {
            set frequency [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
        } else {
            set frequency [expr {[llength $edges] / $span}]
        }
        set duty [mean $time [lmap v $sq {expr {$v > $level ? 1.0 : 0.0}}] $start $stop]
    } else {
        set last [expr {[llength $rises] - 1}]
        set start [lindex $rises [expr {$last - $window}]]
        set stop [lindex $rises $last]
        set high 0.0
        for {set k [expr {$last - $window}]} {$k < $last} {incr k} {
            set rise [lindex $rises $k]
            set next [lindex $rises [expr {$k + 1}]]
            set fall {}
            foreach candidate $falls {
                if {$candidate > $rise && $candidate < $next} { set fall $candidate; break }
            }
            if {$fall eq ""} { error "no falling edge between [format %.4g $rise] and [format %.4g $next]" }
            set high [expr {$high + $fall - $rise}]
        }
        set span [expr {$stop - $start}]
        set frequency [expr {$window / $span}]
        set duty [expr {$high / $span}]
    }
    lassign [extremes $time $tri $start $stop] low top
    set result [dict create \
        freq_mhz [expr {$frequency / 1e6}] \
        duty_pct [expr {100.0 * $duty}] \
        tri_pp_v [expr {$top - $low}] \
        whole_periods $periods]
    if {[dict exists $columns i(vsup)]} {
        dict set result idd_ua [expr {-1e6 * [mean $time [dict get $columns i(vsup)] $start $stop]}]
    }
    return $result
}

# CLK rising edges in each whole period of TRI after the first, and the count
# farthest from one; TRI periods run from one rising pass through the level to the
# next, and a CLK edge is a pass from 40% to 60% of the supply
proc measure::clock_edges {columns} {
    variable level
    variable band
    set time [column $columns time]
    set supply [lindex [column $columns v(vdd)] end]
    set periods [edges $time [column $columns v(tri)] $level $band rise]
    set clocks [edges $time [column $columns v(clk)] [expr {$supply / 2}] [expr {$supply / 10}] rise]
    if {[llength $periods] < 4} { error "fewer than three whole periods of TRI" }
    set worst 1
    foreach start [lrange $periods 1 end-1] stop [lrange $periods 2 end] {
        set count 0
        foreach edge $clocks {
            if {$edge >= $start && $edge < $stop} { incr count }
        }
        if {abs($count - 1) > abs($worst - 1) || (abs($count - 1) == abs($worst - 1) && $count > $worst)} {
            set worst $count
        }
    }
    return $worst
}

# centred running mean over width, at every sample whose window lies in the record:
# those samples' times and the means
proc measure::running_mean {time values width} {
    if {$width <= 0} { error "the window must be longer than zero" }
    set area 0.0
    set integral [list 0.0]
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend integral $area
    }
    set half [expr {$width / 2.0}]
    set first [lindex $time 0]
    set last [lindex $time end]
    set count [llength $time]
    set low 0
    set high 0
    set times {}
    set means {}
    foreach t $time {
        set from [expr {$t - $half}]
        set to [expr {$t + $half}]
        if {$from < $first || $to > $last} { continue }
        while {[lindex $time [expr {$low + 1}]] < $from} { incr low }
        while {$high < $count - 1 && [lindex $time $high] < $to} { incr high }
        lappend times $t
        lappend means [expr {([integral_at $time $values $integral [expr {$high - 1}] $to] - \
            [integral_at $time $values $integral $low $from]) / $width}]
    }
    if {[llength $times] == 0} { error "the record is shorter than the window" }
    return [list $times $means]
}

# integral from the record's start to t, with t in sample interval k
proc measure::integral_at {time values integral k t} {
    set t0 [lindex $time $k]
    set t1 [lindex $time [expr {$k + 1}]]
    set v0 [lindex $values $k]
    set v [expr {$v0 + ([lindex $values [expr {$k + 1}]] - $v0) * ($t - $t0) / ($t1 - $t0)}]
    return [expr {[lindex $integral $k] + 0.5 * ($v0 + $v) * ($t - $t0)}]
}

# mean time from RAMP crossing SQ to the extreme of TRI that follows, at the top and
# at the bottom turnovers in the second half of the record: the comparator, driver
# and multiplier delay that the lead of Rz cancels
proc measure::peak_delays {columns} {
    variable level
    set time [column $columns time]
    set tri [column $columns v(tri)]
    set sq [column $columns v(sq)]
    set difference [lmap r [column $columns v(xdut.ramp)] q $sq {expr {$r - $q}}]
    set from [expr {([lindex $time 0] + [lindex $time end]) / 2}]
    set ups [crossings $time $difference 0 rise]
    set downs [crossings $time $difference 0 fall]
    set result {}
    foreach starts [list $ups $downs] stops [list $downs $ups] sign {1 -1} name {top bottom} {
        set delays {}
        foreach start $starts {
            if {$start < $from || [interpolate $time $sq $start] * $sign < $level * $sign} { continue }
            set stop {}
            foreach candidate $stops { if {$candidate > $start} { set stop $candidate; break } }
            if {$stop eq ""} { continue }
            set best_t {}
            foreach t $time v $tri {
                if {$t < $start || $t > $stop} { continue }
                if {$best_t eq "" || $sign * $v > $sign * $best_v} { set best_t $t; set best_v $v }
            }
            lappend delays [expr {$best_t - $start}]
        }
        if {[llength $delays] < 2} { error "fewer than two $name turnovers after RAMP crossed SQ" }
        dict set result $name [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    }
    return $result
}

# time from the supply at 90% to the end of the second period within
# 10% of the final frequency and 20% of the final swing
# (or from t0, where the restart time is known)
proc measure::startup {columns {t0 {}}} {
    variable level
    variable band
    set time [column $columns time]
    set tri [column $columns v(tri)]
    if {$t0 ne ""} {
        set t90 $t0
    } else {
        set supply [column $columns v(vdd)]
        lassign [extremes $time $supply [lindex $time 0] [lindex $time end]] low top
        set t90 [lindex [crossings $time $supply [expr {0.9 * $top}] rise] 0]
        if {$t90 eq ""} { error "the supply never reaches 90%" }
    }
    set rises {}
    foreach rise [edges $time [column $columns v(sq)] $level $band rise] {
        if {$rise > $t90} { lappend rises $rise }
    }
    if {[llength $rises] < 4} { error "[llength $rises] rising edges, too few to judge start-up" }
    set periods {}
    for {set k 0} {$k < [llength $rises] - 1} {incr k} {
        set from [lindex $rises $k]
        set to [lindex $rises [expr {$k + 1}]]
        lassign [extremes $time $tri $from $to] low high
        lappend periods [list $to [expr {1.0 / ($to - $from)}] [expr {$high - $low}]]
    }
    lassign [lindex $periods end] - final_f final_swing
    set good 0
    foreach period $periods {
        lassign $period end f swing
        if {abs($f - $final_f) <= 0.1 * $final_f && abs($swing - $final_swing) <= 0.2 * $final_swing} {
            incr good
            if {$good == 2} { return [expr {($end - $t90) * 1e6}] }
        }
    }
    error "no two periods settle"
}

proc measure::spread_pct {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    return [expr {100.0 * ($high - $low) / ($sum / [llength $values])}]
}

# least-squares line with intercept: slope and intercept
proc measure::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { error "a line fit needs two or more pairs" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} { error "not a number in ($x, $y)" }
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det == 0} { error "all points at one abscissa" }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# largest departure from the fitted line in % of reading
proc measure::line_error_pct {xs ys} {
    if {[llength $xs] < 3} { error "a line fit needs three or more pairs" }
    lassign [line $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        if {$y == 0} { error "a reading of zero" }
        set error [expr {100.0 * abs($y - ($intercept + $slope * $x)) / abs($y)}]
        if {$error > $worst} { set worst $error }
    }
    return [list $worst $slope $intercept]
}

# mean frequency over the whole periods of rising edges after t = from
proc measure::frequency {time values from} {
    variable level
    variable band
    set rises {}
    foreach rise [edges $time $values $level $band rise] {
        if {$rise >= $from} { lappend rises $rise }
    }
    if {[llength $rises] < 3} { error "[llength $rises] rising edges after $from, too few for a frequency" }
    return [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}

# current that the circuit drives into a node held by a source:
# the source's own current plus what the node's capacitance takes
proc measure::node_current {time voltage source capacitance} {
    set n [llength $time]
    if {$n < 3 || [llength $voltage] != $n || [llength $source] != $n} { error "node current needs three or more samples of each" }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {max($i - 1, 0)}]
        set b [expr {min($i + 1, $n - 1)}]
        set slope [expr {([lindex $voltage $b] - [lindex $voltage $a]) / ([lindex $time $b] - [lindex $time $a])}]
        lappend result [expr {[lindex $source $i] + $capacitance * $slope}]
    }
    return $result
}

# a complex number as a pair of real and imaginary parts
proc measure::complex {value what} {
    if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]] || ![string is double -strict [lindex $value 1]]} {
        error "$what is not a pair of real and imaginary parts: '$value'"
    }
    return $value
}

# resistor from a node driven by an AC source to an AC ground, with only capacitance
# beside it: the inverse of the real part of the node's admittance
proc measure::series_resistance {admittance} {
    lassign [complex $admittance admittance] real
    if {$real <= 0} { error "the admittance has no positive conductance: $real" }
    return [expr {1.0 / $real}]
}

# capacitance on either side of a resistor r from a node held by an AC source of 1 V
# to an inner node that carries only capacitance, at frequency. The resistor's current
# (1 - inner) / r all goes into the inner node's capacitance, and the rest of the held
# node's admittance is its own side's. Returns the held side and the inner side.
proc measure::split_capacitance {frequency admittance inner r} {
    lassign [complex $admittance admittance] y_re y_im
    lassign [complex $inner "inner voltage"] v_re v_im
    foreach {name value} [list frequency $frequency resistance $r] {
        if {![string is double -strict $value] || $value <= 0} { error "the $name must be positive: '$value'" }
    }
    set w [expr {2 * acos(-1) * $frequency}]
    set i_re [expr {(1 - $v_re) / $r}]
    set i_im [expr {-$v_im / $r}]
    set magnitude [expr {$v_re * $v_re + $v_im * $v_im}]
    if {$magnitude == 0} { error "the inner node does not move" }
    set held [expr {($y_im - $i_im) / $w}]
    set inside [expr {($i_im * $v_re - $i_re * $v_im) / $magnitude / $w}]
    if {$held <= 0 || $inside <= 0} {
        error "no positive capacitance on both sides: [format %.4g $held] and [format %.4g $inside] F"
    }
    return [list $held $inside]
}

# charge-weighted delay of a current step at t = at: the charge that flows after
# it beyond the final current, over the step. The level before is the mean over
# [at - before, at - 1 ns], the final level the mean over the last fifth of
# [at, at + after]. A pure delay d reads d, a first-order lag its time constant.
proc measure::charge_delay {time current at before after} {
    lassign [step_levels $time $current $at $before $after] initial final
    return [expr {[edge_charge $time $current $at $after] / ($initial - $final)}]
}

# current before a step at t = at, the mean over [at - before, at - 1 ns], and after it,
# the mean over the last fifth of [at, at + after]
proc measure::step_levels {time current at before after} {
    set initial [mean $time $current [expr {$at - $before}] [expr {$at - 1e-9}]]
    set final [mean $time $current [expr {$at + 0.8 * $after}] [expr {$at + $after}]]
    if {abs($initial - $final) <= 1e-3 * (abs($initial) + abs($final))} { error "no current step at $at" }
    return [list $initial $final]
}

# charge that flows in [at, at + after] beyond the final current, the mean over the
# last fifth of the window
proc measure::edge_charge {time current at after} {
    set final [mean $time $current [expr {$at + 0.8 * $after}] [expr {$at + $after}]]
    return [expr {([mean $time $current $at [expr {$at + $after}]] - $final) * $after}]
}

# 10 to 90% time of a current step at t = at, levels as in step_levels. The 90%
# point is the last one short of 90% in [at, at + after], so a switching spike that
# passes the level early does not end the step.
proc measure::reversal {time current at before after} {
    lassign [step_levels $time $current $at $before $after] initial final
    set step [expr {$final - $initial}]
    set start {}
    set end {}
    set previous_t {}
    foreach t $time i $current {
        set share [expr {($i - $initial) / $step}]
        if {$previous_t ne "" && $t > $at && $t <= $at + $after} {
            if {$start eq "" && $share >= 0.1} {
                set start [expr {$previous_t + (0.1 - $previous_share) * ($t - $previous_t) / ($share - $previous_share)}]
            }
            if {$previous_share < 0.9 && $share >= 0.9} {
                set end [expr {$previous_t + (0.9 - $previous_share) * ($t - $previous_t) / ($share - $previous_share)}]
            }
            if {$share < 0.9} { set end {} }
        }
        set previous_t $t
        set previous_share $share
    }
    if {$start eq "" || $end eq ""} { error "the current does not settle beyond 90% of its step after $at" }
    return [expr {$end - $start}]
}

# linear interpolation in a table of rising xs, held at its end values
proc measure::interpolate {xs ys x} {
    if {[llength $xs] == 0 || [llength $xs] != [llength $ys]} { error "an interpolation table needs pairs" }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        if {$x1 <= $x0} { error "the table's abscissae do not rise" }
    }
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x <= $x1} { return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] }
    }
    return [lindex $ys end]
}

# time from a step at t = at to the start of the first period from which every
# period lies within tolerance (a share) of the mean of the last three
proc measure::settling {rises at tolerance} {
    set periods {}
    set ends {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        if {$rise < $at} { continue }
        if {[llength $periods] == 0} { set settled $rise }
        lappend periods [expr {$next - $rise}]
        lappend ends $next
    }
    if {[llength $periods] < 4} { error "[llength $periods] periods after the step, too few to judge settling" }
    set final [expr {([lindex $periods end] + [lindex $periods end-1] + [lindex $periods end-2]) / 3.0}]
    foreach period $periods end $ends {
        if {abs($period - $final) > $tolerance * $final} { set settled $end }
    }
    return [expr {$settled - $at}]
}

# worst error of the model against the transistors, in % of the transistors
proc measure::agreement_pct {models transistors} {
    if {[llength $models] == 0 || [llength $models] != [llength $transistors]} { error "model and transistor figures must pair up" }
    set worst 0.0
    foreach model $models transistor $transistors {
        if {![string is double -strict $model] || ![string is double -strict $transistor]} { error "not a number in ($model, $transistor)" }
        if {$transistor == 0} { error "a transistor figure of zero" }
        set worst [expr {max($worst, 100.0 * abs($model - $transistor) / abs($transistor))}]
    }
    return $worst
}

# wrdata file of one complex loop gain
proc measure::read_loop {file} {
    lassign [rows $file "loop gain file"] names data
    if {[llength $names] != 3 || [lindex $names 0] ne "frequency"} {
        error "$file: header is not that of one complex vector over frequency: $names"
    }
    set frequency {}
    set real {}
    set imaginary {}
    set line_number 1
    foreach row $data {
        incr line_number
        lassign $row f re im
        if {$f <= 0 || ([llength $frequency] > 0 && $f <= [lindex $frequency end])} {
            error "$file: line $line_number does not raise the frequency"
        }
        lappend frequency $f
        lappend real $re
        lappend imaginary $im
    }
    if {[llength $frequency] < 2} { error "$file: fewer than two frequencies" }
    return [list $frequency $real $imaginary]
}

# phase margin and frequency at every fall of |T| through unity, log-interpolated,
# and the least of them. T is the return ratio, positive at low frequency, so the
# margin is 180 degrees plus its unwrapped phase.
proc measure::margin {response} {
    lassign $response frequency real imaginary
    set magnitudes {}
    set phases {}
    foreach re $real im $imaginary {
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {[llength $phases] > 0} {
            set previous [lindex $phases end]
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360)}]
        }
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases $phase
    }
    if {abs([lindex $phases 0]) >= 90} {
        error "no negative feedback at [format %.4g [lindex $frequency 0]] Hz, phase [format %.1f [lindex $phases 0]] degrees"
    }
    if {[lindex $magnitudes end] >= 1} {
        error "the loop gain is still [format %.3g [lindex $magnitudes end]] at [format %.4g [lindex $frequency end]] Hz"
    }
    set least {}
    for {set k 0} {$k < [llength $magnitudes] - 1} {incr k} {
        set m0 [lindex $magnitudes $k]
        set m1 [lindex $magnitudes [expr {$k + 1}]]
        if {$m0 < 1 || $m1 >= 1} { continue }
        set w [expr {log($m0) / (log($m0) - log($m1))}]
        set p0 [lindex $phases $k]
        set p1 [lindex $phases [expr {$k + 1}]]
        set f0 [lindex $frequency $k]
        set f1 [lindex $frequency [expr {$k + 1}]]
        set pm [expr {180 + $p0 + $w * ($p1 - $p0)}]
        if {$least eq "" || $pm < [lindex $least 0]} {
            set least [list $pm [expr {$f0 * pow($f1 / $f0, $w)}]]
        }
    }
    if {$least eq ""} { error "the loop gain never falls through unity" }
    return $least
}

# margins of every loop and the least; a loop that cannot be judged is listed
# as a failure and leaves the least out
proc measure::loops {files} {
    if {[llength $files] == 0} { error "loops takes one or more files" }
    set figures [dict create]
    set failures {}
    foreach file $files {
        set name [regsub {^loop_} [file rootname [file tail $file]] {}]
        if {[catch {margin [read_loop $file]} result]} {
            lappend failures "$name: $result"
            continue
        }
        lassign $result pm ugf
        dict set figures pm_${name}_deg $pm
        dict set figures ugf_${name}_mhz [expr {$ugf / 1e6}]
    }
    if {[llength $failures] == 0} {
        dict set figures pm_min_deg [tcl::mathfunc::min {*}[dict values [dict filter $figures key pm_*]]]
    }
    return [list $figures $failures]
}

# table of numbers under a header of the given names
proc measure::read_table {file names} {
    lassign [rows $file table] header data
    if {$header ne $names} { error "$file: header is '[join $header]', not '$names'" }
    return $data
}

# mult output current in both X states over Vset, rows of vset ipos ineg in A.
# The even part keeps its sign when X flips (ioo), the odd part at Vset = 0 adds
# to the magnitude in both states (e) and refers to Y through the slope.
proc measure::offsets {rows} {
    foreach row $rows {
        lassign $row vset positive negative
        dict set odd [format %.3f $vset] [expr {($positive - $negative) / 2.0}]
        dict set even [format %.3f $vset] [expr {($positive + $negative) / 2.0}]
    }
    foreach vset {0.000 0.150 0.300} {
        if {![info exists odd] || ![dict exists $odd $vset]} { error "no currents at Vset = $vset V" }
    }
    set e [dict get $odd 0.000]
    set half [dict get $odd 0.150]
    set full [dict get $odd 0.300]
    set slope [expr {($half - $e) / 0.15}]
    if {$slope <= 0} { error "the odd current does not rise with Vset" }
    set ioo [dict get $even 0.150]
    return [dict create io_ua [expr {$full * 1e6}] \
        ios_na [expr {$ioo * 1e9}] ios_abs_na [expr {abs($ioo) * 1e9}] \
        e_na [expr {$e * 1e9}] e_abs_na [expr {abs($e) * 1e9}] \
        yos_mv [expr {$e / $slope * 1e3}] yos_abs_mv [expr {abs($e / $slope) * 1e3}] \
        y_curve_pct [expr {($full / (2 * $half) - 1) * 100}]]
}

proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc measure::main {arguments} {
    set mode [lindex $arguments 0]
    set files [lrange $arguments 1 end]
    switch -- $mode {
        osc {
            set columns [read [lindex $files 0]]
            dict for {name value} [oscillation $columns] { print $name $value }
            # a loop that stalls still gives its frequency; the figures of whole periods are
            # then left out, so that their rows fail for want of a value
            if {[catch {clock_edges $columns} count]} {
                puts stderr "measure: no clk_edges: $count"
            } else {
                print clk_edges $count
            }
            if {[catch {peak_delays $columns} delays]} {
                puts stderr "measure: no peak delays: $delays"
            } else {
                dict for {name value} $delays { print peak_${name}_ns [expr {$value * 1e9}] }
            }
            set time [column $columns time]
            set ramp [column $columns v(xdut.ramp)]
            set from [expr {[lindex $time end] / 2}]
            lassign [extremes $time $ramp $from [lindex $time end]] low high
            print ramp_low_v $low
            print ramp_high_v $high
            # the route switches' charge lifts RAMP for a fraction of a nanosecond while
            # they are open, so the level that mult works against is RAMP's 1 ns mean
            lassign [running_mean $time $ramp 1e-9] times means
            lassign [extremes $times $means $from [lindex $times end]] low high
            print ramp_mean_low_v $low
            print ramp_mean_high_v $high
        }
        startup {
            print t_osc_us [startup [read [lindex $files 0]]]
        }
        restart {
            lassign $files name t0 file
            if {![string is double -strict $t0]} { error "restart takes NAME T0 FILE" }
            print $name [startup [read $file] $t0]
        }
        supply {
            if {[llength $files] != 3} { error "supply takes three files" }
            set frequencies {}
            foreach file $files {
                set f [dict get [oscillation [read $file]] freq_mhz]
                print "f_[file rootname [file tail $file]]_mhz" $f
                lappend frequencies $f
            }
            print df_pct [spread_pct $frequencies]
        }
        linearity {
            set xs {}
            set ys {}
            foreach pair $files {
                if {![regexp {^([0-9.]+):(.+)$} $pair - vset file]} { error "expected VSET:FILE, got $pair" }
                set f [dict get [oscillation [read $file]] freq_mhz]
                print "f_[string map {. p} $vset]_mhz" $f
                lappend xs $vset
                lappend ys $f
            }
            lassign [line_error_pct $xs $ys] worst slope intercept
            print slope_mhz_per_v $slope
            print intercept_mhz $intercept
            print err_pct $worst
        }
        step {
            set columns [read [lindex $files 0]]
            set time [column $columns time]
            set current [column $columns i(vout)]
            set drive [column $columns v(d)]
            lassign [extremes $time $drive [lindex $time 0] [lindex $time end]] low high
            set level [expr {($low + $high) / 2}]
            set rise [lindex [crossings $time $drive $level rise] 0]
            set fall [lindex [crossings $time $drive $level fall] 0]
            if {$rise eq "" || $fall eq ""} { error "the drive has no rising and falling edge" }
            print ilow_ua [expr {[mean $time $current [expr {$rise - 50e-9}] [expr {$rise - 1e-9}]] * 1e6}]
            print ihigh_ua [expr {[mean $time $current [expr {$fall - 50e-9}] [expr {$fall - 1e-9}]] * 1e6}]
            set edges {}
            set delays {}
            foreach name {rise fall} at [list $rise $fall] {
                set edge [expr {[reversal $time $current $at 50e-9 200e-9] * 1e9}]
                set delay [expr {[charge_delay $time $current $at 50e-9 200e-9] * 1e9}]
                print edge_${name}_ns $edge
                print delay_${name}_ns $delay
                lappend edges $edge
                lappend delays $delay
            }
            print reversal_ns [tcl::mathfunc::max {*}$edges]
            print delay_ns [tcl::mathfunc::max {*}$delays]
        }
        offsets {
            dict for {name value} [offsets [read_table [lindex $files 0] {vset ipos ineg}]] { print $name $value }
        }
        loops {
            lassign [loops $files] figures failures
            dict for {name value} $figures { print $name $value }
            if {[llength $failures] > 0} { error [join $failures "\n"] }
        }
        default { error "usage: measure.tcl osc|startup|restart|supply|linearity|step|offsets|loops ..." }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}
