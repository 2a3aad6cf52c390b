* mult_dc: mult alone, output current, offsets, supply current and X capacitance
.param vset = 0.3
.param vlift = 0.25
.param tri = 0.9

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vcm cm 0 0.9
vxp xp_src 0 {0.9 + vlift + 0.15}
vxn xn_src 0 {0.9 + vlift - 0.15}
rxp xp_src xp 1k
rxn xn_src xn 1k
vyp yp_src 0 {0.9 + vset/2}
vyn yn_src 0 {0.9 - vset/2}
ryp yp_src yp 10k
ryn yn_src yn 10k
ib vdd ib 2u
vout out 0 {tri}

xdut vdd 0 xp xn yp yn out ib mult

.control
set num_threads=1
let xhi = @vxp[dc]
let xlo = @vxn[dc]

* output current, both X states, at three values of Vset
let vs = vector(3)
let vs[0] = 0
let vs[1] = 0.15
let vs[2] = 0.3
let ipos = vector(3)
let ineg = vector(3)
let k = 0
while k < 3
  alter vyp dc = 0.9 + vs[k]/2
  alter vyn dc = 0.9 - vs[k]/2
  alter vxp dc = xhi
  alter vxn dc = xlo
  op
  let ipos[k] = i(vout)
  alter vxp dc = xlo
  alter vxn dc = xhi
  op
  let ineg[k] = i(vout)
  let k = k + 1
end

let io03 = (ipos[2] - ineg[2]) / 2
let ios = (ipos[1] + ineg[1]) / 2
let odd0 = (ipos[0] - ineg[0]) / 2
let odd15 = (ipos[1] - ineg[1]) / 2
let slope = (odd15 - odd0) / 0.15
let yos = odd0 / slope
let lin = (io03 / (2 * odd15) - 1) * 100
let io_ua = io03 * 1e6
let ios_na = ios * 1e9
let ios_abs_na = abs(ios) * 1e9
let yos_mv = yos * 1e3
let yos_abs_mv = abs(yos) * 1e3
let ipos_ua = ipos[2] * 1e6
let ineg_ua = ineg[2] * 1e6
echo "io_ua = $&io_ua"
echo "ipos_ua = $&ipos_ua"
echo "ineg_ua = $&ineg_ua"
echo "ios_na = $&ios_na"
echo "ios_abs_na = $&ios_abs_na"
echo "yos_mv = $&yos_mv"
echo "yos_abs_mv = $&yos_abs_mv"
echo "y_curve_pct = $&lin"

* supply current, X high, TRI at 0.7 V
alter vyp dc = 1.05
alter vyn dc = 0.75
alter vxp dc = xhi
alter vxn dc = xlo
alter vout dc = 0.7
op
let idd = -i(vsup) * 1e6
echo "idd_ua = $&idd"

* recovery current where the output stage runs out of headroom, at Vset = 0.02 V
alter vyp dc = 0.91
alter vyn dc = 0.89
alter vxp dc = xhi
alter vxn dc = xlo
alter vout dc = 0.15
op
let rec_low = i(vout) * 1e6
echo "i_low_ua = $&rec_low"
alter vxp dc = xlo
alter vxn dc = xhi
alter vout dc = vdd - 0.15
op
let rec_high = -i(vout) * 1e6
echo "i_high_ua = $&rec_high"

* X input capacitance, one line
alter vout dc = 0.9
alter vxp ac = 1
ac lin 1 1meg 1meg
let cx = imag(i(vxp)) / (2 * 3.14159265 * 1e6) * 1e15
let cx_ff = abs(cx)
echo "cx_ff = $&cx_ff"
.endc
.end
