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

vck ck 0 {vdd}
xdut vdd 0 xp xn yp yn out ib ck mult

.control
set num_threads=1
let xhi = @vxp[dc]
let xlo = @vxn[dc]
let ckhi = @vck[dc]

* output current in both X states over Vset, for measure.tcl offsets
echo "vset ipos ineg" > mult_dc.txt
foreach vset 0 0.02 0.15 0.3
  alter vyp dc = 0.9 + $vset / 2
  alter vyn dc = 0.9 - $vset / 2
  alter vxp dc = xhi
  alter vxn dc = xlo
  alter vck dc = ckhi
  op
  let current = i(vout)
  set positive = "$&current"
  alter vxp dc = xlo
  alter vxn dc = xhi
  alter vck dc = 0
  op
  let current = i(vout)
  set negative = "$&current"
  echo "$vset $positive $negative" >> mult_dc.txt
end

* supply current, X high, TRI at 0.7 V
alter vyp dc = 1.05
alter vyn dc = 0.75
alter vxp dc = xhi
alter vxn dc = xlo
alter vout dc = 0.7
alter vck dc = ckhi
op
let idd = -i(vsup) * 1e6
echo "idd_ua = $&idd"

* recovery current where the output stage runs out of headroom, at Vset = 0.02 V
alter vyp dc = 0.91
alter vyn dc = 0.89
alter vxp dc = xhi
alter vxn dc = xlo
alter vout dc = 0.15
alter vck dc = ckhi
op
let rec_low = i(vout) * 1e6
echo "i_low_ua = $&rec_low"
alter vxp dc = xlo
alter vxn dc = xhi
alter vout dc = vdd - 0.15
alter vck dc = 0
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
