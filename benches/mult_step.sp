* mult_step: output current reversal of mult after an X edge from the driver
.param vset = 0.3
.param tri = 0.9

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vbias vbias 0 {vdd}
ibd vbias ibd dc 2u
ibm vbias ibm dc 2u
ren vdd en 1k

* references and Vset through their source impedance
vrh rh 0 1.05
rrh rh vrefh 5k
vrl rl 0 0.75
rrl rl vrefl 5k
vcm cm 0 0.9
rcm cm vcm 5k
vyp yp_src 0 {0.9 + vset / 2}
vyn yn_src 0 {0.9 - vset / 2}
ryp yp_src yp 10k
ryn yn_src yn 10k

* comparator decision with a real edge
vd dsrc 0 pulse(0 {vdd} 1u 0.2n 0.2n 250n 500n)
rd dsrc d 1k

xdriver vdd 0 d vrefh vrefl vcm sq xp xn clk ibd en driver
xmult vdd 0 xp xn yp yn out ibm mult
csq sq 0 20f
cclk clk 0 20f
cxp xp 0 20f
cxn xn 0 20f

* output held at mid-band
vout out 0 {tri}

.save i(vout) v(xp) v(xn) v(d)
.tran 0.05n 1.8u 0.9u

.control
set num_threads=1
run
* current at the end of each half period
meas tran ihigh avg i(vout) from=1.2u to=1.25u
meas tran ilow avg i(vout) from=1.45u to=1.5u
let mid = (ihigh + ilow) / 2
let swing = ihigh - ilow
let i10r = ilow + 0.1 * swing
let i90r = ilow + 0.9 * swing
let i10f = ihigh - 0.1 * swing
let i90f = ihigh - 0.9 * swing
meas tran td0 when v(d) = 0.9 rise=1
meas tran t10r when i(vout) = $&i10r rise=1 from=1u
meas tran t90r when i(vout) = $&i90r rise=1 from=1u
meas tran td1 when v(d) = 0.9 fall=1
meas tran t10f when i(vout) = $&i10f fall=1 from=1.25u
meas tran t90f when i(vout) = $&i90f fall=1 from=1.25u
let rise_ns = (t90r - td0) * 1e9
let fall_ns = (t90f - td1) * 1e9
let edge_rise_ns = (t90r - t10r) * 1e9
let edge_fall_ns = (t90f - t10f) * 1e9
let ihigh_ua = ihigh * 1e6
let ilow_ua = ilow * 1e6
echo "ihigh_ua = $&ihigh_ua"
echo "ilow_ua = $&ilow_ua"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"
let reversal_ns = max(edge_rise_ns, edge_fall_ns)
echo "reversal_ns = $&reversal_ns"
.endc
.end
