# deck pieces shared by the model bench and the model sweep

namespace eval decks {
    # PWM comparator load on TRI, as in the harness
    variable cload 100e-15
    # Vset of the model bench's comparison and delay runs
    variable vsets {0.06 0.15 0.3}
}

# TRI slope for the X swing of 0.3 V, on the whole node with the harness load;
# parameters is a dict of the model's parameters
proc decks::slope {parameters vset} {
    variable cload
    set node [expr {[dict get $parameters c_tri] + [dict get $parameters c_ramp] + $cload}]
    return [expr {[dict get $parameters k] * 0.3 * ($vset - [dict get $parameters yos]) / $node}]
}

# expected period: two 0.3 V ramps and four loop delays, tau ln 2 + tau_m each, less
# four leads of RAMP over TRI, each rz C_T^2 / C with C_T the TRI side and C the whole node
proc decks::period {parameters vset} {
    variable cload
    dict with parameters {}
    set side [expr {$c_tri + $cload}]
    set lead [expr {$rz * $side * $side / ($side + $c_ramp)}]
    return [expr {0.6 / [slope $parameters $vset] - 4 * $lead + 4 * (log(2) * $tau + $tau_m)}]
}

# write and run one deck in folder; fails on any ngspice error
proc decks::run {folder name body} {
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* $name"
    puts $handle $body
    puts $handle ".end"
    close $handle
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|aborted|Timestep too small|failed!).*$} $text line]} {
        error "$name.sp: $line"
    }
    return $text
}

# a figure echoed as "name = number"
proc decks::value {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text - number] || ![string is double -strict $number]} {
        error "no figure $name"
    }
    return $number
}

# static supplies and references through their source impedance; Vset may
# step to another value at time at, with a 10 ns edge
proc decks::supplies {vset {after {}} {at {}}} {
    if {$after eq ""} {
        set p "{0.9 + $vset / 2}"
        set n "{0.9 - $vset / 2}"
    } else {
        set end [expr {$at + 10e-9}]
        set p "pwl(0 [expr {0.9 + $vset / 2}] $at [expr {0.9 + $vset / 2}] $end [expr {0.9 + $after / 2}])"
        set n "pwl(0 [expr {0.9 - $vset / 2}] $at [expr {0.9 - $vset / 2}] $end [expr {0.9 - $after / 2}])"
    }
    return [string map [list @p $p @n $n] {
vsup vdd 0 {vdd}
vcm vcm_src 0 0.9
vrh vrh_src 0 1.05
vrl vrl_src 0 0.75
rcm vcm_src vcm 5k
rrh vrh_src vrefh 5k
rrl vrl_src vrefl 5k
ven en_src 0 {vdd}
ren en_src en 1k
vsp vsetp_src 0 @p
vsn vsetn_src 0 @n
rsp vsetp_src vsetp 10k
rsn vsetn_src vsetn 10k
xdut vdd 0 en vsetp vsetn vcm vrefh vrefl tri sq clk sentry_ramp
cclk clk 0 20f}]
}

# free-running oscillator from the operating point, written to name.dat.
# It starts from the operating point rather than a supply ramp, because the
# X level buffers take about 4 us to settle after a ramp. It integrates with gear, as the
# harness of the oscillator benches does: trapezoidal integration rings on SQ's edges, and
# on the derivative of the model's X state, whose magnitude the switch charge takes.
proc decks::oscillator {folder name tstop vset {after {}} {at {}}} {
    variable cload
    return "[supplies $vset $after $at]
ctri tri 0 $cload
.ic v(tri) = 0.85
.option method=gear
.save v(vdd) v(tri) v(sq) i(vsup)
.tran 0.5n $tstop

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata [file join $folder $name.dat] v(vdd) v(tri) v(sq) i(vsup)
.endc"
}

# the Verilog-A model in place of the cell, with parameters as name value pairs; it is
# run with decks::oscillator, which sets the integration method
proc decks::model {osdi vdd parameters} {
    set values [join [lmap {name value} $parameters {string cat $name = $value}]]
    return ".param vdd = $vdd
.subckt sentry_ramp VDD VSS EN VSETP VSETN VCM VREFH VREFL TRI SQ CLK
nramp VDD VSS EN VSETP VSETN VCM VREFH VREFL TRI SQ CLK ramp
.ends
.model ramp sentry_ramp $values
.control
pre_osdi $osdi
.endc"
}
