* driver settling of SQ and the X lines
xdut vdd 0 d vrefh vrefl vcm sq xp xn clk ib en driver

* supply and bias
* the 2 uA reference has its own source, so idd_ua is the cell's own supply current
vsup vsupply 0 pwl(0 0 0.2u {vdd})
rsup vsupply vdd 1
vbias vbias 0 {vdd}
iib vbias ib dc 2u
ren vdd en 1k

* references through their source impedance
vrh rh 0 1.05
rrh rh vrefh 5k
vrl rl 0 0.75
rrl rl vrefl 5k
vcm cm 0 0.9
rcm cm vcm 5k

* comparator output
vd dsrc 0 pulse(0 {vdd} 1.2u 0.2n 0.2n 99.8n 200n)
rd dsrc d 1k

* loads
csq sq 0 20f
cxp xp 0 0.3p
cxn xn 0 0.3p
cclk clk 0 20f

.control
set num_threads=1
save v(d) v(sq) v(xp) v(xn) v(clk) i(vsup) v(vsupply)
* figures come from the edges at 2.4 and 2.5 us because XL slews down at 8 uA
* into about 24 pF after the ramp and settles near 2 us
tran 5p 2.65u 2.3u 5p

let half = v(vsupply)[length(v(vsupply))-1]/2
meas tran trise when v(d)=$&half rise=1 from=2.38u
meas tran tfall when v(d)=$&half fall=1 from=2.48u
let tr = trise
let tf = tfall
let tend = tr + 195n

* line levels once settled, just before the next edge
meas tran xhp find v(xp) at=2.495u
meas tran xln find v(xn) at=2.495u
meas tran xhn find v(xn) at=2.595u
meas tran xlp find v(xp) at=2.595u
let xh_v = (xhp + xhn)/2
let xl_v = (xlp + xln)/2
let dx_v = xh_v - xl_v

* sq to 1 mV of its reference
let win_r = (time gt tr) and (time lt tf)
let win_f = (time gt tf) and (time lt tend)
let bad_r = win_r and (abs(v(sq) - 1.05) gt 1m)
let bad_f = win_f and (abs(v(sq) - 0.75) gt 1m)
let sq_r = vecmax(bad_r * time) - tr
let sq_f = vecmax(bad_f * time) - tf
let sq_settle_ns = 1e9 * sq_r
if sq_f gt sq_r
  let sq_settle_ns = 1e9 * sq_f
end

* x lines to 1% of the step
let tol = 0.01 * dx_v
let x1 = vecmax((win_r and (abs(v(xp) - xhp) gt tol)) * time) - tr
let x2 = vecmax((win_r and (abs(v(xn) - xln) gt tol)) * time) - tr
let x3 = vecmax((win_f and (abs(v(xp) - xlp) gt tol)) * time) - tf
let x4 = vecmax((win_f and (abs(v(xn) - xhn) gt tol)) * time) - tf
let xs = x1
if x2 gt xs
  let xs = x2
end
if x3 gt xs
  let xs = x3
end
if x4 gt xs
  let xs = x4
end
let x_settle_ns = 1e9 * xs

* mean supply current over one whole period
meas tran iavg avg i(vsup) from=2.4u to=2.6u
let idd_ua = -1e6 * iavg

echo "sq_settle_ns = $&sq_settle_ns"
echo "x_settle_ns = $&x_settle_ns"
echo "xh_v = $&xh_v"
echo "xl_v = $&xl_v"
echo "dx_v = $&dx_v"
echo "idd_ua = $&idd_ua"
.endc
.end
