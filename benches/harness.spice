* the controller around sentry_ramp: supply, references through their
* source impedance, PWM comparator and latch loads
* a deck sets tramp and drives en_drive, vsetp_drive and vsetn_drive

vsup vsup_src 0 pwl(0 0 {tramp} {vdd})
rsup vsup_src vdd 1

* references rise with the supply
vcm  vcm_src  0 pwl(0 0 {tramp} 0.9)
vrh  vrh_src  0 pwl(0 0 {tramp} 1.05)
vrl  vrl_src  0 pwl(0 0 {tramp} 0.75)
rcm  vcm_src  vcm   5k
rrh  vrh_src  vrefh 5k
rrl  vrl_src  vrefl 5k

ren  en_drive    en    1k
rsp  vsetp_drive vsetp 10k
rsn  vsetn_drive vsetn 10k

xdut vdd 0 en vsetp vsetn vcm vrefh vrefl tri sq clk sentry_ramp

* PWM comparator input on TRI; the datasheet states the range of this load
.param tri_load = 100f
ctri tri 0 {tri_load}
cclk clk 0 20f

* trapezoidal integration rings on SQ's switching edges at the fast corners and gave false
* double CLK edges, so the oscillator benches integrate with gear
.option method=gear
