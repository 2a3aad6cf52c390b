* linearity: frequency over Vset from 0.06 to 0.30 V
.include $ROOT/netlist/sentry_ramp.spice
.include $ROOT/benches/harness.spice
.param vset = 0.06
.param tramp = 0.2u

ven en_drive vdd 0
vsp vsetp_drive 0 pwl(0 0 {tramp} {0.9 + vset / 2})
vsn vsetn_drive 0 pwl(0 0 {tramp} {0.9 - vset / 2})

.ic v(tri) = 0.85
.save v(vdd) v(tri) v(sq)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach point 0.06 0.10 0.14 0.18 0.22 0.26 0.30
  alterparam vset = $point
  reset
  let stop = 8e-6 * 0.15 / $point + 2e-6
  tran 0.5n $&stop
  wrdata linearity_{$point}.dat v(vdd) v(tri) v(sq)
end
.endc
.end
