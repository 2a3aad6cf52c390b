* loops: loop gain of every feedback amplifier, each broken at its operating point
xdriver vdd 0 d vrefh vrefl vcm sq xp xn clk ibd en driver
xmult vdd 0 xp xn yp yn out ibm clk mult

* supply and bias
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
ibd vdd ibd dc 2u
ibm vdd ibm dc 2u
ren vdd en 1k

* references through their source impedance
vrh rh 0 1.05
rrh rh vrefh 5k
vrl rl 0 0.75
rrl rl vrefl 5k
vcm cm 0 0.9
rcm cm vcm 5k

* d from the comparator, held in one state per pass
vd dsrc 0 0
rd dsrc d 1k

* vset about vcm
vyp ypsrc 0 0.9
ryp ypsrc yp 10k
vyn ynsrc 0 0.9
ryn ynsrc yn 10k

* tri at the centre of its band
vout out 0 0.9

* wire loads as in the top level, comparator input on sq
cw_xp xp 0 20f
cw_xn xn 0 20f
cw_sq sq 0 20f
cw_d d 0 5f
cw_clk clk 0 20f
cw_ibm ibm 0 15f
cw_ibd ibd 0 15f

* loop breaks
* a loop output is forced in AC through 1 F, which leaves the operating point alone, and its
* admittance i/v is taken twice: with the loop live, and with the gate of the device that
* closes the loop held in AC through 1 F. The loop gain is their ratio less one.
vth th 0 dc 0 ac 1
cth th xdriver.xh 0
vtl tl 0 dc 0 ac 1
ctl tl xdriver.xl 0
cgh xdriver.gh 0 0
cgl xdriver.gl 0 0
vtp tp 0 dc 0 ac 1
ctp tp xmult.ysp 0
vtn tn 0 dc 0 ac 1
ctn tn xmult.ysn 0
cfp xmult.fp 0 0
cfn xmult.fn 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vsup[dc]

foreach high 1 0
  if $high = 1
    set state = pos
  else
    set state = neg
  end
  alter vd dc = $high * supply
  foreach vset 300 20
    alter vyp dc = 0.9 + $vset / 2000
    alter vyn dc = 0.9 - $vset / 2000
    set point = {$state}_{$vset}

    * level buffers, each alone
    alter cth = 1
    ac dec 50 1 10g
    let y = vth#branch / v(xdriver.xh)
    set live = $curplot
    alter cgh = 1
    ac dec 50 1 10g
    let t = {$live}.y / (vth#branch / v(xdriver.xh)) - 1
    wrdata loop_xh_{$point}.dat t
    destroy $live
    alter cgh = 0
    alter cth = 0

    alter ctl = 1
    ac dec 50 1 10g
    let y = vtl#branch / v(xdriver.xl)
    set live = $curplot
    alter cgl = 1
    ac dec 50 1 10g
    let t = {$live}.y / (vtl#branch / v(xdriver.xl)) - 1
    wrdata loop_xl_{$point}.dat t
    destroy $live
    alter cgl = 0

    * both levels in phase, then in opposition
    * the 18 pF between the levels couples the two loops, so each alone looks better
    * damped than the common and differential modes
    alter cth = 1
    ac dec 50 1 10g
    let y = (vth#branch + vtl#branch) / (v(xdriver.xh) + v(xdriver.xl))
    set live = $curplot
    alter cgh = 1
    alter cgl = 1
    ac dec 50 1 10g
    let t = {$live}.y / ((vth#branch + vtl#branch) / (v(xdriver.xh) + v(xdriver.xl))) - 1
    wrdata loop_cm_{$point}.dat t
    destroy $live
    alter cgh = 0
    alter cgl = 0

    alter @vtl[acphase] = 180
    ac dec 50 1 10g
    let y = (vth#branch - vtl#branch) / (v(xdriver.xh) - v(xdriver.xl))
    set live = $curplot
    alter cgh = 1
    alter cgl = 1
    ac dec 50 1 10g
    let t = {$live}.y / ((vth#branch - vtl#branch) / (v(xdriver.xh) - v(xdriver.xl))) - 1
    wrdata loop_dm_{$point}.dat t
    destroy $live
    alter cgh = 0
    alter cgl = 0
    alter cth = 0
    alter ctl = 0
    alter @vtl[acphase] = 0

    * y followers, with fp and fn as the shunt gates
    alter ctp = 1
    ac dec 50 1 10g
    let y = vtp#branch / v(xmult.ysp)
    set live = $curplot
    alter cfp = 1
    ac dec 50 1 10g
    let t = {$live}.y / (vtp#branch / v(xmult.ysp)) - 1
    wrdata loop_ysp_{$point}.dat t
    destroy $live
    alter cfp = 0
    alter ctp = 0

    alter ctn = 1
    ac dec 50 1 10g
    let y = vtn#branch / v(xmult.ysn)
    set live = $curplot
    alter cfn = 1
    ac dec 50 1 10g
    let t = {$live}.y / (vtn#branch / v(xmult.ysn)) - 1
    wrdata loop_ysn_{$point}.dat t
    destroy $live
    alter cfn = 0
    alter ctn = 0
  end
end
.endc
.end
