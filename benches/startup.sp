* startup: oscillator from a supply ramp, TRI from 0 V
.include $ROOT/netlist/sentry_ramp.spice
.include $ROOT/benches/harness.spice
.param vset = 0.02
.param tramp = 1u

* long enough at Vset = 0.02 V for a few settled periods after 30 us
.param tstop = {6u + 2.8u * 0.3 / vset}

ven en_drive vdd 0
vsp vsetp_drive 0 pwl(0 0 {tramp} {0.9 + vset / 2})
vsn vsetn_drive 0 pwl(0 0 {tramp} {0.9 - vset / 2})

.save v(vdd) v(tri) v(sq)
.tran 3n {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(tri) v(sq)
.endc
.end
