rf pair coil quality factor
.include $ROOT/spice/coil_rfnr.spice

xcoil p n 0 coil_rfnr
idrive n p dc 0 ac 1

.control
set num_threads=1
ac lin 1 3.78e9 3.78e9
let z = v(p) - v(n)
let q_3g78 = imag(z)/real(z)
let l_3g78_nh = imag(z)/(2*pi*3.78e9)*1e9
print q_3g78 l_3g78_nh
ac lin 1 4.885e9 4.885e9
let z = v(p) - v(n)
let q_4g885 = imag(z)/real(z)
let l_4g885_nh = imag(z)/(2*pi*4.885e9)*1e9
print q_4g885 l_4g885_nh
.endc
.end
