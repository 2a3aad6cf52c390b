* supply: frequency at 1.62, 1.8 and 1.98 V, Vset = 0.15 V
.include $ROOT/netlist/sentry_ramp.spice
.include $ROOT/benches/harness.spice
.param vset = 0.15
.param tramp = 0.2u

ven en_drive vdd 0
vsp vsetp_drive 0 pwl(0 0 {tramp} {0.9 + vset / 2})
vsn vsetn_drive 0 pwl(0 0 {tramp} {0.9 - vset / 2})

.ic v(tri) = 0.85
.save v(vdd) v(tri) v(sq)

.control
* the corner sets vdd; this deck sweeps the supply itself
set num_threads=1
set wr_singlescale
set wr_vecnames
let stop = 10e-6
foreach level 1.62 1.8 1.98
  alterparam vdd = $level
  reset
  tran 0.5n $&stop
  wrdata supply_{$level}.dat v(vdd) v(tri) v(sq)
end
.endc
.end
