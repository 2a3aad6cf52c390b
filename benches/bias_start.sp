bias start-up from a supply ramp, then EN low and high again
.param tramp_us = 1
.param tramp = {tramp_us}
.param tup = {1u + tramp*1u}
.param toff = {tup + 20u}
.param ton = {toff + 20u}
.param tstop = {ton + 20u}
.csparam tup = {tup}
.csparam toff = {toff}
.csparam ton = {ton}

* supply and enable
vsup vsrc 0 pwl(0 0 1u 0 {tup} {vdd})
rsup vsrc vdd 1
ven ensrc 0 pwl(0 0 1u 0 {tup} {vdd} {toff} {vdd} {toff+10n} 0 {ton} 0 {ton+10n} {vdd})
ren ensrc en 1k

xdut vdd 0 en ibm ibc ibd bias

* loads as in mult, comp and driver
vim ibm ibml 0
vic ibc ibcl 0
vid ibd ibdl 0
xlm ibml ibml 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xlc ibcl ibcl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xld ibdl ibdl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* gear, because trapezoidal integration rings on the sense sources once the
* outputs are idle and biases the averages
.options method=gear
.tran 10n {tstop}
.save v(vdd) i(vsup) i(vim)

.control
set num_threads=1
run

* final values just before EN falls
let ta = toff - 5e-6
let tb = ton - 5e-6
meas tran iout avg i(vim) from=$&ta to=$&toff
meas tran idd avg i(vsup) from=$&ta to=$&toff
meas tran ioff avg i(vim) from=$&tb to=$&ton
meas tran iddoff avg i(vsup) from=$&tb to=$&ton
let ibias_ua = iout*1e6
let idd_ua = -idd*1e6
let idd_off_ua = -iddoff*1e6
let iout_off_na = ioff*1e9
echo "ibias_ua = $&ibias_ua"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "iout_off_na = $&iout_off_na"

* last time outside 10% of the final current, from the supply at 90% and from EN rising
let v90 = 0.9*vecmax(v(vdd))
let above = v(vdd) ge v90
let t90 = vecmin(time + (1 - above))
let outside = abs(i(vim) - iout) gt 0.1*abs(iout)
let tlast = vecmax(outside*time*(time lt toff))
let wait = tlast - t90
let t_start_us = (wait + abs(wait))/2*1e6
echo "t_start_us = $&t_start_us"
let trelast = vecmax(outside*time*(time gt ton))
let rewait = trelast - ton
let t_restart_us = (rewait + abs(rewait))/2*1e6
echo "t_restart_us = $&t_restart_us"
.endc
.end
