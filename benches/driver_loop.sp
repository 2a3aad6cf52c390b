driver level buffer loop gain
xdut vdd 0 d vrefh vrefl vcm sq xp xn clk ib en driver

* supply and bias
vsup vsupply 0 {vdd}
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

* d held low
vd dsrc 0 0
rd dsrc d 1k

* loads
csq sq 0 20f
cxp xp 0 0.3p
cxn xn 0 0.3p
cclk clk 0 20f

* loop breaks
* each line is forced in AC through 1 F, which leaves its operating point alone. The loop
* gain is the admittance of the forced line with its output stage live, over the same
* admittance with the output stage gate grounded in AC (cgh, cgl at 1 F), less one.
vth th 0 dc 0 ac 1
cth th xdut.xh 1
vtl tl 0 dc 0 ac 1
ctl tl xdut.xl 1
cgh xdut.gh 0 0
cgl xdut.gl 0 0

.control
set num_threads=1

* xh alone, xl in closed loop
alter ctl = 0
ac dec 50 10 1g
alter cgh = 1
ac dec 50 10 1g

* xl alone, xh in closed loop
alter cgh = 0
alter cth = 0
alter ctl = 1
ac dec 50 10 1g
alter cgl = 1
ac dec 50 10 1g

* both lines together
alter cgl = 0
alter cth = 1
ac dec 50 10 1g
alter cgh = 1
alter cgl = 1
ac dec 50 10 1g

* lines in opposition
alter cgh = 0
alter cgl = 0
alter @vtl[acphase] = 180
ac dec 50 10 1g
alter cgh = 1
alter cgl = 1
ac dec 50 10 1g

* loop gains
* the 18 pF between the lines makes each single loop look better damped than the common
* and differential modes, so those are checked as well
let t_h = ac1.vth#branch/ac2.vth#branch - 1
let t_l = ac3.vtl#branch/ac4.vtl#branch - 1
let t_cm = (ac5.vth#branch + ac5.vtl#branch)/(ac6.vth#branch + ac6.vtl#branch) - 1
let t_dm = (ac7.vth#branch - ac7.vtl#branch)/(ac8.vth#branch - ac8.vtl#branch) - 1

* margin at every unity crossing
let pm = vector(4)
let ugf = vector(4)
let k = 0
foreach loop h l cm dm
  let t = t_{$loop}
  let m = mag(t)
  let p = 180 + cph(t)*180/pi
  let f = real(frequency)
  let n = length(m)
  let m0 = m[0,n-2]
  let m1 = m[1,n-1]
  let p0 = p[0,n-2]
  let p1 = p[1,n-1]
  let f0 = f[0,n-2]
  let f1 = f[1,n-1]
  let down = (m0 ge 1) and (m1 lt 1)
  let w = down*ln(m0)/(ln(m0) - ln(m1) + (m0 eq m1))
  let pmk = p0 + w*(p1 - p0)
  let fk = f0*exp(w*ln(f1/f0))
  let crossings = mean(down)*length(down)
  if crossings gt 0
    let pm[k] = vecmin(down*pmk + (1 - down)*1e3)
    let ugf[k] = vecmax(down*fk)/1e6
  else
    let pm[k] = 0
    let ugf[k] = 0
  end
  let k = k + 1
end

let pm_h_deg = pm[0]
let pm_l_deg = pm[1]
let pm_cm_deg = pm[2]
let pm_dm_deg = pm[3]
let pm_min_deg = vecmin(pm)
let ugf_h_mhz = ugf[0]
let ugf_l_mhz = ugf[1]
let ugf_cm_mhz = ugf[2]
let ugf_dm_mhz = ugf[3]
echo "pm_h_deg = $&pm_h_deg"
echo "pm_l_deg = $&pm_l_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_min_deg = $&pm_min_deg"
echo "ugf_h_mhz = $&ugf_h_mhz"
echo "ugf_l_mhz = $&ugf_l_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
.endc
.end
