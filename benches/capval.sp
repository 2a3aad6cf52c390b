* integ capacitance
xint tri 0 integ
vt tri 0 dc 0.9 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let c = -imag(i(vt))/(2*3.14159265*1e6)
print c
echo "cint_pf = $&c"
.endc
.end
