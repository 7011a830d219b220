OTA core study: V_mid, I_Q and the stack current over the trim codes and the servo's lever
* sunlay.characterisation.study puts the kit's models and the candidate ahead of this text.
* The candidate is the core netlist, the instance Xdut, the fixed bias sources, the trim
* source Vtrim with its codes as the parameters tfirst, tlast and tstep, and the lever
* source Vlever with its range as the parameters first, last and step.
Vdd vdd 0 1.8
Vss vss 0 0
Vprobe vout vin 0 ac 1
Cload vout 0 2.5p

.control
set num_threads=1
* Only a converged Newton solution counts as an operating point here: direct Newton, then
* gmin and source stepping, and no transient fallback (its final time 0). A point that
* none of them reaches prints an error and fails the run instead of being read.
optran 1 1 1 0 0 0
let t = tfirst
while t < tlast + tstep / 2
  alter vtrim dc = $&t
  let x = first
  while x < last + step / 2
    alter vlever dc = $&x
    op
    let iq = -i(vdd)
    let istack = @m.xdut.xm1n.msky130_fd_pr__nfet_01v8[id]
    echo "sweep t=$&t x=$&x vmid=$&v(vout) iq=$&iq istack=$&istack"
    let x = x + step
  end
  let t = t + tstep
end
.endc
.end
