Start-up of gain_boosted_ota: vdd and vcm ramped from zero, every node starting at 0 V
* The runner puts the kit's models, the supply and the block's probe copy below this
* title (its servo amplifier drives vwpa, and vwpa and vwp are ports). The trim code is
* the parameter code. With force=1 a switch holds vwp at vforce until release and then
* opens. The operating point comes first, at the sources' dc values, then the ramp with
* uic.
.param code=4 force=0 vforce=1.8
.param ramp=10u release=30u
Vdd vdd 0 dc {vdd} PWL(0 0 {ramp} {vdd})
Vss vss 0 0
Vcm vcm 0 dc {vdd/2} PWL(0 0 {ramp} {vdd/2})
Virep irep 0 dc 0.9 PWL(0 0 {ramp} 0.9)
Vt0 trim0 0 dc {vdd*(code-2*floor(code/2))} PWL(0 0 {ramp} {vdd*(code-2*floor(code/2))})
Vt1 trim1 0 dc {vdd*(floor(code/2)-2*floor(code/4))} PWL(0 0 {ramp} {vdd*(floor(code/2)-2*floor(code/4))})
Vt2 trim2 0 dc {vdd*floor(code/4)} PWL(0 0 {ramp} {vdd*floor(code/4)})
Xdut vout vout vcm trim0 trim1 trim2 irep vdd vss vwpa vwp gain_boosted_ota_probe
Cload vout 0 2.5p
Vs vwp vwpa 0
Vforce held 0 {vforce}
Vhold hold 0 dc 0 PWL(0 {force} {release} {force} {release+10n} 0)
Shold vwp held hold 0 holder
.model holder sw vt=0.5 vh=0.1 ron=100 roff=1e15

* See benches/sweep.sp for why the operating point starts this way. Gear's method
* keeps the trapezoidal rule's sample-to-sample ringing out of fast codes.
.options noopiter rshunt=1e15 method=gear
.nodeset v(vout)=0.9 v(xdut.vrep)=0.9 v(xdut.gn)=0.45 v(xdut.rgn)=0.45 v(xdut.gp)=1.0 v(xdut.rgp)=1.0 v(xdut.n7)=0.35 v(xdut.rn7)=0.35
.nodeset v(vwp)=1.1
.nodeset v(xdut.t0)=0.18 v(xdut.t1)=0.258 v(xdut.t2)=0.336 v(xdut.t3)=0.414 v(xdut.t4)=0.492
.nodeset v(xdut.t5)=0.57 v(xdut.t6)=0.648 v(xdut.t7)=0.726 v(xdut.vbn)=0.635 v(xdut.vb5n)=0.6

.control
set num_threads=1
* sane operating point begins: the kit's xhigh_po model has solutions hundreds of volts
* out, so each way in is tried in turn until the ladder's tap vbn lies between the rails of
* the ladder and the replica within 0.1 V of vcm, and the analyses after keep the way
setplot const
let op_way = 0
let op_sane = 0
while op_sane < 1
  if op_way = 0
    option noopiter gminsteps=0 gmin=1e-12
  end
  if op_way = 1
    option noopiter=0
  end
  if op_way = 2
    option noopiter gminsteps=50
  end
  if op_way = 3
    option noopiter=0 gminsteps=0 gmin=1e-11
  end
  if op_way > 3
    echo "Error: no way in gives a sane operating point"
    quit 1
  end
  op
  let op_ratio = v(xdut.vbn) / v(vcm)
  let op_replica = abs(v(xdut.vrep) - v(vcm))
  if op_ratio > 0.05
    if op_ratio < 1
      if op_replica < 0.1
        let op_sane = 1
      end
    end
  end
  let op_way = op_way + 1
end
* sane operating point ends
let irep_in = -i(virep)
echo "vmid_op = $&v(vout)"
echo "vwp_op = $&v(vwp)"
echo "irep_op = $&irep_in"
tran 0.1u 400u uic
meas tran vwp_at_release find v(vwp) at=25u
let last = length(time) - 1
let vmid_end = v(vout)[last]
let vwp_end = v(vwp)[last]
let irep_end = -i(virep)[last]
echo "vwp_held = $&vwp_at_release"
echo "vmid_end = $&vmid_end"
echo "vwp_end = $&vwp_end"
echo "irep_end = $&irep_end"
.endc
.end
