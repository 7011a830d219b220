* resistor_l10_x12: end-to-end resistance with the taps open, 0.1 V across
xdut lo t4 t7 hi 0 resistor_l10_x12
vhi hi 0 dc 0.1
vlo lo 0 dc 0

.control
set num_threads=1
optran 1 1 1 0 0 0
op
let ohms = 0.1 / i(vlo)
print ohms
.endc
.end
