* osc: free-running oscillator at one Vset
.include $ROOT/netlist/sentry_ramp.spice
.include $ROOT/benches/harness.spice
.param vset = 0.15
.param tramp = 0.2u

* at least 8 periods at the slowest corner, about five at Vset = 0.02 V
.param tstop = {min(8u * 0.15 / vset, 36u) + 2u}

ven en_drive vdd 0
vsp vsetp_drive 0 pwl(0 0 {tramp} {0.9 + vset / 2})
vsn vsetn_drive 0 pwl(0 0 {tramp} {0.9 - vset / 2})

* start with TRI inside its band
.ic v(tri) = 0.85

.save v(vdd) v(tri) v(xdut.ramp) v(sq) v(clk) i(vsup)
.tran 0.5n {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(vdd) v(tri) v(xdut.ramp) v(sq) v(clk) i(vsup)
.endc
.end
