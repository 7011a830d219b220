OTA core study: V_mid and I_Q over the servo's lever
* The study puts the kit's models and its dut.sp ahead of this text: the core netlist,
* the instance Xdut, the fixed bias sources, the lever source Vlever, and the lever's
* range as the parameters first, last and step.
Vdd vdd 0 1.8
Vss vss 0 0
Vprobe vout vin 0 ac 1
Cload vout 0 2.5p

.control
set num_threads=1
let x = first
while x < last + step / 2
  alter vlever dc = $&x
  op
  let iq = -i(vdd)
  echo "sweep x=$&x vmid=$&v(vout) iq=$&iq"
  let x = x + step
end
.endc
.end
