* integ_cap: capacitance and lead resistor of integ alone at the centre of the triangle band
xdut tri tri 0 integ
vtri tri 0 dc 0.9 ac 1

* Rz at about the product current
xlead rr rt 0 integ
vrt rt 0 0.9
irz 0 rr dc 3u

.control
set num_threads=1
op
let rz = (v(rr) - 0.9) / 3e-6
ac lin 1 1meg 1meg
let c_pf = abs(imag(i(vtri))) / (2 * 3.14159265 * 1e6) * 1e12
let rz_ohm = op1.rz
* lead time with the 100 fF load and 30 fF of wiring on TRI
let lead_ns = rz_ohm * (c_pf + 0.13) * 1e-3
echo "c_pf = $&c_pf"
echo "rz_ohm = $&rz_ohm"
echo "lead_ns = $&lead_ns"
.endc
.end
