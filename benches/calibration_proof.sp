* Body of the calibration proof; benches/calibration_proof.py puts the title, signoff's
* header and the block's netlist ahead of it and reads what it prints.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Virep irep 0 0.9
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Xdut vin vout vcm trim0 trim1 trim2 irep vdd vss gain_boosted_ota
Cload vout 0 2.5p
Vm vin vout dc 0 ac 1
Im 0 vin dc 0 ac 0
.csparam supply={vdd}

* see benches/sweep.sp for why the operating point starts this way
.options noopiter rshunt=1e15
.nodeset v(vout)=0.9 v(xdut.vrep)=0.9 v(xdut.gn)=0.45 v(xdut.rgn)=0.45 v(xdut.gp)=1.0 v(xdut.rgp)=1.0 v(xdut.n7)=0.35 v(xdut.rn7)=0.35
.nodeset v(xdut.vwp)=1.1
.nodeset v(xdut.t0)=0.18 v(xdut.t1)=0.258 v(xdut.t2)=0.336 v(xdut.t3)=0.414 v(xdut.t4)=0.492
.nodeset v(xdut.t5)=0.57 v(xdut.t6)=0.648 v(xdut.t7)=0.726 v(xdut.vbn)=0.635 v(xdut.vb5n)=0.6

.control
set num_threads=1
* the figures of a code live in the const plot, so that the AC runs leave them readable
let proof_code = 0
let proof_irep = 0
let proof_stack = 0
let proof_vmid = 0
let proof_iq = 0
let proof_ivcm = 0
while proof_code < 8
  let proof_b0 = (proof_code % 2) * supply
  let proof_b1 = (floor(proof_code / 2) % 2) * supply
  let proof_b2 = (floor(proof_code / 4) % 2) * supply
  alter vt0 dc = $&proof_b0
  alter vt1 dc = $&proof_b1
  alter vt2 dc = $&proof_b2
  alter vm acmag = 1
  alter im acmag = 0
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
  let proof_irep = -i(virep)
  let proof_stack = @m.xdut.xm1n.msky130_fd_pr__nfet_01v8[id]
  let proof_vmid = v(vout)
  let proof_ivcm = -i(vcm)
  let proof_iq = -i(vdd) + (proof_ivcm + abs(proof_ivcm)) / 2 + (proof_irep + abs(proof_irep)) / 2
  ac dec 10 0.1 1g
  let tv = -v(vout) / v(vin)
  set voltage_plot = $curplot
  alter vm acmag = 0
  alter im acmag = 1
  ac dec 10 0.1 1g
  let forward = -i(vm)
  let ti = -forward / (forward + 1)
  let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let proof_gain = tdb[0]
  * an AC run whose own operating point lands off the sane one shows no loop gain; its
  * code then meets no row
  if proof_gain > 20
    meas ac proof_ugb when tdb=0 fall=1
    meas ac proof_ph find tph at=proof_ugb
    let proof_pm = 180 + proof_ph
  else
    let proof_ugb = 0
    let proof_pm = 0
  end
  echo "proof code=$&proof_code irep=$&proof_irep stack=$&proof_stack vmid=$&proof_vmid iq=$&proof_iq gain=$&proof_gain ugb=$&proof_ugb pm=$&proof_pm"
  let proof_code = proof_code + 1
end
.endc
.end
