Least loop gain of gain_boosted_ota with its output moved 350 mV either side of V_mid
* Calibration as in benches/loop.sp. The dc source Vm in the feedback path then holds
* vout at V_mid - Vm while vin stays near V_mid, in 50 mV steps from +350 mV to -350 mV,
* and at each step the loop gain is read at 0.1 Hz through Vm. At that frequency the
* input's gate capacitance is far above the output resistance, so the series probe
* alone reads the dc loop gain.
Vm vin vout dc 0 ac 1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Virep irep 0 0.9
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Xdut vin vout vcm trim0 trim1 trim2 irep vdd vss gain_boosted_ota
Cload vout 0 2.5p
.csparam supply={vdd}
.csparam irep_target=61.81n

* The xhigh_po model's resistance falls at hundreds of volts, so Newton's first step from
* zero can land on a solution with the ladder far out of range. Starting from gmin
* stepping with the ladder's taps and the cores' main nodes set near their values avoids
* it, and keeps Newton away from a second solution with the output near ground. A
* shunt on every node keeps gmin stepping from the model's overflow. At 1e15 ohm it did
* so in all but about one mismatch sample of twenty at sizing D, and at sizing B1 one
* sample of 200 still fell to transients that never settled; at 1e12 ohm (0.5 pA at the
* wells, 0.2 % of the output's resistance) gmin stepping finds that sample too. The
* boosters' nodes are set too, since without them gmin stepping missed about one sample
* in forty at sizing B1 and the transient way in that followed hit the same overflow.
* Gear integration keeps the transient ways in from a singular matrix at gn and g4n on
* the ramp from zero, which with the trapezoidal rule ended in that overflow in two
* samples of 200 at sizing B1.
.options noopiter rshunt=1e12 method=gear
.nodeset v(vin)=0.9 v(xdut.vrep)=0.9 v(xdut.gn)=0.45 v(xdut.rgn)=0.45 v(xdut.gp)=1.0 v(xdut.rgp)=1.0 v(xdut.n7)=0.35 v(xdut.rn7)=0.35
.nodeset v(xdut.vwp)=1.1
.nodeset v(xdut.cp)=1.4 v(xdut.cn)=0.5 v(xdut.g4p)=0.55 v(xdut.g4n)=1.1 v(xdut.rcp)=1.4 v(xdut.rcn)=0.5 v(xdut.rg4p)=0.55 v(xdut.rg4n)=1.1
.nodeset v(xdut.t0)=0.447 v(xdut.t1)=0.502 v(xdut.t2)=0.557 v(xdut.t3)=0.612 v(xdut.t4)=0.667
.nodeset v(xdut.t5)=0.722 v(xdut.t6)=0.777 v(xdut.t7)=0.832 v(xdut.vbn)=0.635 v(xdut.vb5n)=0.6

.control
set num_threads=1
set op_wp = xdut.vwp
* calibration begins: every code in turn, irep read at each, and the code whose irep
* lies nearest irep_target in ratio kept, the lower code on a tie
let cal_code = 0
let cal_best = 0
let cal_distance = 1e30
while cal_code < 8
  let cal_b0 = (cal_code % 2) * supply
  let cal_b1 = (floor(cal_code / 2) % 2) * supply
  let cal_b2 = (floor(cal_code / 4) % 2) * supply
  alter vt0 dc = $&cal_b0
  alter vt1 dc = $&cal_b1
  alter vt2 dc = $&cal_b2
  * proven operating point begins: the kit's xhigh_po model has solutions hundreds of volts
  * out, and ngspice's last resort, a transient, stops when its time runs out whether or not
  * the circuit has settled, so each way in is tried in turn until its point is sane and
  * proven. Sane: the ladder's tap vbn lies above 0.05 vcm and below vcm, and the replica
  * within 0.1 V of vcm. Proven: a transient from the point out to 10 s, whose steps grow
  * to 20 ms and each of which is a Newton solve from the step before, runs to its end and
  * ends within 0.1 mV of the point at every watched node (vout, vrep, vbn, vwn and vwp).
  * In 10 s every node whose time constant is 1 s or less comes within e^-10 of the way to
  * its dc solution, so the point lies within 0.1 mV of a dc solution at the watched nodes
  * wherever no node of the circuit is slower than that. The steps stay at 20 ms or less
  * because with steps of up to 2 s the way in that the transient runs first stopped on a
  * timestep too small where that way had found the point (ss, signoff's sample 26). Every
  * check starts as failed and only a line that ran clears it, so a transient that fails,
  * stops early or misses a watched node refuses the point. The block keeps the currents of
  * the transient's end, a dc solution, in op_irep, op_ivdd and op_ivcm, and benches read
  * currents there. Way 0 is gmin stepping from the nodesets, then source stepping, then an
  * 11 ms transient; ways 1 to 3 are transients alone. ngspice leaves its sources after a
  * transient way in at 0.5 (1 - cos(pi t / ramp)) of their values, t being the way's
  * length, so that the next dc solve, gmin stepping included, finds the circuit with every
  * source at zero where t / ramp is even; each way's length is an odd number of its
  * ramps. The analyses after the block find their own operating point by the way that was
  * proven, and are not proven again. The net op_wp names vwp in this bench.
  setplot const
  let op_way = 0
  let op_done = 0
  let op_sane = 0
  let op_s1 = 0
  let op_s2 = 0
  let op_vout = 0
  let op_vrep = 0
  let op_vbn = 0
  let op_vwn = 0
  let op_vwp = 0
  let op_end = 0
  let op_full = 0
  let op_n1 = 0
  let op_n2 = 0
  let op_n3 = 0
  let op_n4 = 0
  let op_n5 = 0
  let op_proven = 0
  let op_irep = 0
  let op_ivdd = 0
  let op_ivcm = 0
  while op_done < 1
    if op_way = 0
      optran 0 1 1 1u 11m 1m
    end
    if op_way = 1
      optran 0 0 0 1u 10m 2m
    end
    if op_way = 2
      optran 0 0 0 1u 33m 3m
    end
    if op_way = 3
      optran 0 0 0 0.2u 3.3m 300u
    end
    if op_way > 3
      echo "Error: no way in gives a proven operating point"
      quit 1
    end
    setplot const
    op
    set op_plot = $curplot
    let op_s1 = 0
    let op_s1 = (v(xdut.vbn) gt 0.05 * v(vcm)) * (v(xdut.vbn) lt v(vcm))
    let op_s2 = 0
    let op_s2 = abs(v(xdut.vrep) - v(vcm)) lt 0.1
    let op_sane = op_s1 * op_s2
    if op_sane > 0
      let op_vout = 1e9
      let op_vout = v(vout)
      let op_vrep = 1e9
      let op_vrep = v(xdut.vrep)
      let op_vbn = 1e9
      let op_vbn = v(xdut.vbn)
      let op_vwn = 1e9
      let op_vwn = v(xdut.vwn)
      let op_vwp = 1e9
      let op_vwp = v($op_wp)
      setplot const
      tran 20m 10 0 20m
      let op_end = 0
      let op_end = length(time) - 1
      let op_full = 0
      let op_full = time[op_end] ge 10 * (1 - 1e-9)
      let op_n1 = 0
      let op_n1 = abs(v(vout)[op_end] - op_vout) le 1e-4
      let op_n2 = 0
      let op_n2 = abs(v(xdut.vrep)[op_end] - op_vrep) le 1e-4
      let op_n3 = 0
      let op_n3 = abs(v(xdut.vbn)[op_end] - op_vbn) le 1e-4
      let op_n4 = 0
      let op_n4 = abs(v(xdut.vwn)[op_end] - op_vwn) le 1e-4
      let op_n5 = 0
      let op_n5 = abs(v($op_wp)[op_end] - op_vwp) le 1e-4
      let op_irep = 0
      let op_irep = i(virep)[op_end]
      let op_ivdd = 0
      let op_ivdd = i(vdd)[op_end]
      let op_ivcm = 0
      let op_ivcm = i(vcm)[op_end]
      let op_proven = op_full * op_n1 * op_n2 * op_n3 * op_n4 * op_n5
      setplot $op_plot
      if op_proven > 0
        let op_done = 1
        echo "operating point proven by way $&op_way"
      else
        echo "operating point of way $&op_way is no dc solution, refused"
      end
    else
      echo "operating point of way $&op_way not sane, refused"
    end
    let op_way = op_way + 1
  end
  * proven operating point ends
  let cal_here = abs(ln(-op_irep / irep_target))
  if cal_here < cal_distance
    let cal_distance = cal_here
    let cal_best = cal_code
  end
  let cal_code = cal_code + 1
end
let cal_b0 = (cal_best % 2) * supply
let cal_b1 = (floor(cal_best / 2) % 2) * supply
let cal_b2 = (floor(cal_best / 4) % 2) * supply
alter vt0 dc = $&cal_b0
alter vt1 dc = $&cal_b1
alter vt2 dc = $&cal_b2
echo "code = $&cal_best"
* calibration ends

* the loop's own vectors live in the const plot, which every analysis can see
setplot const
let offset = 0.35
let gain_min_db = 1e9
let offset_at_min = 0
while offset > -0.35 - 0.025
  alter vm dc = $&offset
  * proven operating point begins: the kit's xhigh_po model has solutions hundreds of volts
  * out, and ngspice's last resort, a transient, stops when its time runs out whether or not
  * the circuit has settled, so each way in is tried in turn until its point is sane and
  * proven. Sane: the ladder's tap vbn lies above 0.05 vcm and below vcm, and the replica
  * within 0.1 V of vcm. Proven: a transient from the point out to 10 s, whose steps grow
  * to 20 ms and each of which is a Newton solve from the step before, runs to its end and
  * ends within 0.1 mV of the point at every watched node (vout, vrep, vbn, vwn and vwp).
  * In 10 s every node whose time constant is 1 s or less comes within e^-10 of the way to
  * its dc solution, so the point lies within 0.1 mV of a dc solution at the watched nodes
  * wherever no node of the circuit is slower than that. The steps stay at 20 ms or less
  * because with steps of up to 2 s the way in that the transient runs first stopped on a
  * timestep too small where that way had found the point (ss, signoff's sample 26). Every
  * check starts as failed and only a line that ran clears it, so a transient that fails,
  * stops early or misses a watched node refuses the point. The block keeps the currents of
  * the transient's end, a dc solution, in op_irep, op_ivdd and op_ivcm, and benches read
  * currents there. Way 0 is gmin stepping from the nodesets, then source stepping, then an
  * 11 ms transient; ways 1 to 3 are transients alone. ngspice leaves its sources after a
  * transient way in at 0.5 (1 - cos(pi t / ramp)) of their values, t being the way's
  * length, so that the next dc solve, gmin stepping included, finds the circuit with every
  * source at zero where t / ramp is even; each way's length is an odd number of its
  * ramps. The analyses after the block find their own operating point by the way that was
  * proven, and are not proven again. The net op_wp names vwp in this bench.
  setplot const
  let op_way = 0
  let op_done = 0
  let op_sane = 0
  let op_s1 = 0
  let op_s2 = 0
  let op_vout = 0
  let op_vrep = 0
  let op_vbn = 0
  let op_vwn = 0
  let op_vwp = 0
  let op_end = 0
  let op_full = 0
  let op_n1 = 0
  let op_n2 = 0
  let op_n3 = 0
  let op_n4 = 0
  let op_n5 = 0
  let op_proven = 0
  let op_irep = 0
  let op_ivdd = 0
  let op_ivcm = 0
  while op_done < 1
    if op_way = 0
      optran 0 1 1 1u 11m 1m
    end
    if op_way = 1
      optran 0 0 0 1u 10m 2m
    end
    if op_way = 2
      optran 0 0 0 1u 33m 3m
    end
    if op_way = 3
      optran 0 0 0 0.2u 3.3m 300u
    end
    if op_way > 3
      echo "Error: no way in gives a proven operating point"
      quit 1
    end
    setplot const
    op
    set op_plot = $curplot
    let op_s1 = 0
    let op_s1 = (v(xdut.vbn) gt 0.05 * v(vcm)) * (v(xdut.vbn) lt v(vcm))
    let op_s2 = 0
    let op_s2 = abs(v(xdut.vrep) - v(vcm)) lt 0.1
    let op_sane = op_s1 * op_s2
    if op_sane > 0
      let op_vout = 1e9
      let op_vout = v(vout)
      let op_vrep = 1e9
      let op_vrep = v(xdut.vrep)
      let op_vbn = 1e9
      let op_vbn = v(xdut.vbn)
      let op_vwn = 1e9
      let op_vwn = v(xdut.vwn)
      let op_vwp = 1e9
      let op_vwp = v($op_wp)
      setplot const
      tran 20m 10 0 20m
      let op_end = 0
      let op_end = length(time) - 1
      let op_full = 0
      let op_full = time[op_end] ge 10 * (1 - 1e-9)
      let op_n1 = 0
      let op_n1 = abs(v(vout)[op_end] - op_vout) le 1e-4
      let op_n2 = 0
      let op_n2 = abs(v(xdut.vrep)[op_end] - op_vrep) le 1e-4
      let op_n3 = 0
      let op_n3 = abs(v(xdut.vbn)[op_end] - op_vbn) le 1e-4
      let op_n4 = 0
      let op_n4 = abs(v(xdut.vwn)[op_end] - op_vwn) le 1e-4
      let op_n5 = 0
      let op_n5 = abs(v($op_wp)[op_end] - op_vwp) le 1e-4
      let op_irep = 0
      let op_irep = i(virep)[op_end]
      let op_ivdd = 0
      let op_ivdd = i(vdd)[op_end]
      let op_ivcm = 0
      let op_ivcm = i(vcm)[op_end]
      let op_proven = op_full * op_n1 * op_n2 * op_n3 * op_n4 * op_n5
      setplot $op_plot
      if op_proven > 0
        let op_done = 1
        echo "operating point proven by way $&op_way"
      else
        echo "operating point of way $&op_way is no dc solution, refused"
      end
    else
      echo "operating point of way $&op_way not sane, refused"
    end
    let op_way = op_way + 1
  end
  * proven operating point ends
  ac lin 1 0.1 0.1
  let here_db = db(-v(vout) / v(vin))
  if here_db < gain_min_db
    let gain_min_db = here_db
    let offset_at_min = offset
  end
  let offset = offset - 0.05
end
let offset_at_min_mv = offset_at_min * 1000
echo "gain_min_db = $&gain_min_db"
echo "offset_at_min_mv = $&offset_at_min_mv"
.endc
.end
