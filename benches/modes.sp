* modes: EN restart mid-cycle, Vset recovery from -20 mV, and EN low
.include $ROOT/netlist/sentry_ramp.spice
.include $ROOT/benches/harness.spice
.param tramp = 0.2u

* run 1 restarts EN, run 2 steps Vset, run 3 holds EN low from power-up and again after running
.param en_start = 1
.param t_off = 3u
.param t_on = 4u
.param t_off2 = {t_on + 1}
.param vset_a = 0.3
.param vset_b = 0.3
.param t_step = 1

ven en_drive 0 pwl(0 0 {tramp} {vdd * en_start} {t_off} {vdd * en_start} {t_off + 2n} 0 {t_on} 0 {t_on + 2n} {vdd} {t_off2} {vdd} {t_off2 + 2n} 0)
vsp vsetp_drive 0 pwl(0 0 {tramp} {0.9 + vset_a / 2} {t_step} {0.9 + vset_a / 2} {t_step + 10n} {0.9 + vset_b / 2})
vsn vsetn_drive 0 pwl(0 0 {tramp} {0.9 - vset_a / 2} {t_step} {0.9 - vset_a / 2} {t_step + 10n} {0.9 - vset_b / 2})

.ic v(tri) = 0.85
.save v(vdd) v(tri) v(sq) i(vsup)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* EN low for 1 us in the middle of a ramp at Vset = 0.3 V
tran 2n 20u
wrdata modes_en.dat v(vdd) v(tri) v(sq)

* Vset from -20 mV to 0.02 V; t_off and t_on beyond the run
alterparam t_off = 1
alterparam t_on = 2
alterparam vset_a = -0.02
alterparam vset_b = 0.02
alterparam t_step = 4u
reset
tran 2n 40u
wrdata modes_vset.dat v(vdd) v(tri) v(sq)

* EN low from the start, then high from 15 to 19 us
* the second window catches levels and bias nodes that a running oscillator leaves charged
alterparam en_start = 0
alterparam t_off = 1u
alterparam t_on = 15u
alterparam t_off2 = 19u
alterparam t_step = 1
alterparam vset_a = 0.3
alterparam vset_b = 0.3
reset
tran 2n 40u
meas tran idd_up avg i(vsup) from=10u to=15u
meas tran idd_run avg i(vsup) from=35u to=40u
let idd_off_up_ua = -idd_up * 1e6
let idd_off_run_ua = -idd_run * 1e6
let idd_off_ua = idd_off_up_ua
if idd_off_run_ua gt idd_off_ua
  let idd_off_ua = idd_off_run_ua
end
echo "idd_off_up_ua = $&idd_off_up_ua"
echo "idd_off_run_ua = $&idd_off_run_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
