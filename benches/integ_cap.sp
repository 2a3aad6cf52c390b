* integ_cap: capacitance of integ alone at the centre of the triangle band
xdut tri 0 integ

vtri tri 0 dc 0.9 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pf = abs(imag(i(vtri))) / (2 * 3.14159265 * 1e6) * 1e12
echo "c_pf = $&c_pf"
.endc
.end
