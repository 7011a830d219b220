* mim_1000f_r1p5: top to bottom plate capacitance at 100 kHz, from the bottom plate's current
xdut top bottom 0 mim_1000f_r1p5
vtop top 0 dc 0 ac 1
vbottom bottom 0 dc 0

.control
set num_threads=1
optran 1 1 1 0 0 0
ac lin 1 100k 100k
let farads = imag(i(vbottom)) / (2 * pi * 100e3)
print farads
.endc
.end
