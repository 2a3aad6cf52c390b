* jitter: period jitter at about 2 MHz, an estimate from .noise
* mult current noise integrated on the TRI node over a half period, and
* comparator input noise at the decision, both from operating points
.param vset = 0.135

vsup vdd 0 {vdd}
vxp xp 0 1.30
vxn xn 0 1.00
vyp yp_src 0 {0.9 + vset / 2}
vyn yn_src 0 {0.9 - vset / 2}
ryp yp_src yp 10k
ryn yn_src yn 10k
ibm vdd ibm 2u
ibc vdd ibc 2u

* integrating capacitor; the TRI node adds about 0.25 pF of load and wiring
vci ci 0 0.9
xinteg ci ci 0 integ

* lead resistor at about the product current
vrt rt 0 0.9
irz 0 rr dc 3u
xlead rr rt 0 integ

* mult output held at mid-band, its current read by a current-controlled source
vout out 0 0.9
hout nout 0 vout 1
xmult vdd 0 xp xn yp yn out ibm vdd mult

* comparator balanced at its threshold, INP from 5 kOhm, INN on RAMP behind Rz
vinp inp_src 0 0.9
rinp inp_src inp 5k
vinn inn_src 0 0.9 ac 1
xramp inn inn_src 0 integ
xcomp vdd 0 inp inn d ibc vdd comp
cd d 0 20f

.control
set num_threads=1
op
setplot const
let current = op1.vout#branch
let rz = (op1.v(rr) - 0.9) / 3e-6
alter vci ac = 1
ac lin 1 1meg 1meg
setplot const
let ctri = abs(imag(ac1.vci#branch)) / (2 * 3.14159265e6) + 0.25e-12
alter vci ac = 0
let half = ctri * 0.3 / abs(current)
let slope = abs(current) / ctri

* charge noise of a half period: integral of S_i (sin(pi f t) / (pi f))^2
noise v(nout) vinn dec 20 1k 1g
setplot noise1
let window = (sin(pi * frequency * half) / (pi * frequency)) ^ 2
let charge_var = integ(onoise_spectrum ^ 2 * window)
let sigma_q = sqrt(charge_var[length(charge_var) - 1])
setplot const
let sigma_q = noise1.sigma_q

* comparator: first-stage differential noise over its own gain, Rz's included
* rz_part_ps is the share of Rz's 4kTR alone, taken through the same transfer, for the record
noise v(xcomp.a, xcomp.b) vinn dec 20 1k 1g
setplot noise3
let transfer = onoise_spectrum / inoise_spectrum
let gain = transfer[0]
let out_var = integ(onoise_spectrum ^ 2)
let rz_var = integ(4 * boltz * (273.15 + $temp) * const.rz * transfer ^ 2)
let sigma_v = sqrt(out_var[length(out_var) - 1]) / gain
let sigma_rz = sqrt(rz_var[length(rz_var) - 1]) / gain
setplot const
let sigma_v = noise3.sigma_v
let sigma_rz = noise3.sigma_rz

let period = 2 * half
let sigma_t = sqrt(2 * (sigma_q / abs(current)) ^ 2 + 2 * (sigma_v / slope) ^ 2)
let freq_est_mhz = 1e-6 / period
let period_jitter_pct = 100 * sigma_t / period
let ramp_part_ps = 1e12 * sqrt(2) * sigma_q / abs(current)
let comp_part_ps = 1e12 * sqrt(2) * sigma_v / slope
let rz_part_ps = 1e12 * sqrt(2) * sigma_rz / slope
let rz_ohm = rz
echo "freq_est_mhz = $&freq_est_mhz"
echo "ramp_part_ps = $&ramp_part_ps"
echo "comp_part_ps = $&comp_part_ps"
echo "rz_ohm = $&rz_ohm"
echo "rz_part_ps = $&rz_part_ps"
echo "period_jitter_pct = $&period_jitter_pct"
.endc
.end
