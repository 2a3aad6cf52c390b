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
xmult vdd 0 xp xn yp yn out ibm clk mult
csq sq 0 20f
cclk clk 0 20f
cxp xp 0 20f
cxn xn 0 20f

* output held at mid-band
vout out 0 {tri}

* trapezoidal integration rings on the current of the held output after each
* switching spike, so this bench integrates with gear
.option method=gear
.save i(vout) v(d)
.tran 0.05n 1.8u 0.9u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata step.dat i(vout) v(d)
.endc
.end
