Settle of gain_boosted_ota: vcm stepped by +10 mV and back, at one trim code
* The kit's models, the supply (vdd) and the block are put in by the runner. The code
* is the parameter code. The waveforms go to settle.dat in the run folder, and
* benches/settle_post.py prints the settling figures from them.
.param code=4
.param step_at=50u back_at=550u stop=1.05m
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 PWL(0 {vdd/2} {step_at} {vdd/2} {step_at+1n} {vdd/2+0.01} {back_at} {vdd/2+0.01} {back_at+1n} {vdd/2})
Virep irep 0 0.9
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*floor(code/4)}
Xdut vout vout vcm trim0 trim1 trim2 irep vdd vss gain_boosted_ota
Cload vout 0 2.5p

* See benches/sweep.sp for why the operating point starts this way. Gear's method
* keeps the trapezoidal rule's sample-to-sample ringing out of fast codes.
.options noopiter method=gear
.nodeset v(xdut.t0)=0.18 v(xdut.t1)=0.258 v(xdut.t2)=0.336 v(xdut.t3)=0.414 v(xdut.t4)=0.492
.nodeset v(xdut.t5)=0.57 v(xdut.t6)=0.648 v(xdut.t7)=0.726 v(xdut.vbn)=0.635 v(xdut.vb5n)=0.6

.control
set num_threads=1
tran 0.2u 1.05m
let irep_in = -i(virep)
wrdata settle.dat v(vout) irep_in
.endc
.end
