* moscap_n_a1p68: gate capacitance at 100 kHz, the gate 1.8 V above the channel
xdut g 0 moscap_n_a1p68
vg g 0 dc 1.8 ac 1

.control
set num_threads=1
optran 1 1 1 0 0 0
ac lin 1 100k 100k
let farads = -imag(i(vg)) / (2 * pi * 100e3)
print farads
.endc
.end
