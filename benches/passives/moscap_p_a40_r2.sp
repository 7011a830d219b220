* moscap_p_a40_r2: gate capacitance at 100 kHz, the gate 1.8 V below the channel
xdut g b moscap_p_a40_r2
vb b 0 dc 1.8
vg g 0 dc 0 ac 1

.control
set num_threads=1
optran 1 1 1 0 0 0
ac lin 1 100k 100k
let farads = -imag(i(vg)) / (2 * pi * 100e3)
print farads
.endc
.end
