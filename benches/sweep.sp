Code sweep of gain_boosted_ota: operating point at every trim code in one session
* sunlay.blocks.ota.sweep puts the kit's models, the supply, the temperature and the
* block's netlist below this title. The block sits in unity feedback with its 2.5 pF
* load, vcm at half of vdd and irep held at 0.9 V.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Virep irep 0 0.9
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Xdut vout vout vcm trim0 trim1 trim2 irep vdd vss gain_boosted_ota
Cload vout 0 2.5p
.csparam supply={vdd}

* The xhigh_po model's resistance falls at hundreds of volts, so Newton's first step from
* zero can land on a solution with the ladder far out of range. Starting from gmin
* stepping with the ladder's taps and the cores' main nodes set near their values avoids
* it, and keeps Newton away from a second solution with the output near ground. A
* shunt of 1e15 ohm on every node (0.5 fA at the wells) keeps gmin stepping from the
* model's overflow in about one mismatch sample of twenty.
.options noopiter rshunt=1e15
.nodeset v(vout)=0.9 v(xdut.vrep)=0.9 v(xdut.gn)=0.45 v(xdut.rgn)=0.45 v(xdut.gp)=1.0 v(xdut.rgp)=1.0 v(xdut.n7)=0.35 v(xdut.rn7)=0.35
.nodeset v(xdut.vwp)=1.1
.nodeset v(xdut.t0)=0.18 v(xdut.t1)=0.258 v(xdut.t2)=0.336 v(xdut.t3)=0.414 v(xdut.t4)=0.492
.nodeset v(xdut.t5)=0.57 v(xdut.t6)=0.648 v(xdut.t7)=0.726 v(xdut.vbn)=0.635 v(xdut.vb5n)=0.6

.control
set num_threads=1
set fields = ( id vgs vth vds vdsat gm gds gmbs cgg cgs cgb capbd capbs )
set nfets = ( m1n m4n m5n m6n m2n m3n m7n m8n ms1 ms2 mcvwp )
set pfets = ( m1p m4p m5p m6p m2p m3p ms3 ms4 )
let code = 0
while code < 8
  let b0 = (code % 2) * supply
  let b1 = (floor(code / 2) % 2) * supply
  let b2 = (floor(code / 4) % 2) * supply
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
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

  * pins, each current as it enters the block
  let ivdd = -i(vdd)
  let ivcm = -i(vcm)
  let iirep = -i(virep)
  let istack = @m.xdut.xm1n.msky130_fd_pr__nfet_01v8[id]
  let rstack = @m.xdut.xrm1n.msky130_fd_pr__nfet_01v8[id]
  let i2n = @m.xdut.xm2n.msky130_fd_pr__nfet_01v8[id]
  let i7n = @m.xdut.xm7n.msky130_fd_pr__nfet_01v8[id]
  let i2p = @m.xdut.xm2p.msky130_fd_pr__pfet_01v8[id]
  let r2n = @m.xdut.xrm2n.msky130_fd_pr__nfet_01v8[id]
  let r7n = @m.xdut.xrm7n.msky130_fd_pr__nfet_01v8[id]
  let r2p = @m.xdut.xrm2p.msky130_fd_pr__pfet_01v8[id]
  let i5p = @m.xdut.xm5p.msky130_fd_pr__pfet_01v8[id]
  let i6p = @m.xdut.xm6p.msky130_fd_pr__pfet_01v8[id]
  let r5p = @m.xdut.xrm5p.msky130_fd_pr__pfet_01v8[id]
  let r6p = @m.xdut.xrm6p_0.msky130_fd_pr__pfet_01v8[id]
  let itail = @m.xdut.xms5.msky130_fd_pr__nfet_01v8[id]
  * current into the p-well of M2n and its replica, forward positive
  let iwell = @m.xdut.xm2n.msky130_fd_pr__nfet_01v8[ibs] + @m.xdut.xm2n.msky130_fd_pr__nfet_01v8[ibd] + @m.xdut.xrm2n.msky130_fd_pr__nfet_01v8[ibs] + @m.xdut.xrm2n.msky130_fd_pr__nfet_01v8[ibd]
  echo "code $&code vmid=$&v(vout) vrep=$&v(xdut.vrep) vwp=$&v(xdut.vwp) gp=$&v(xdut.gp) vwn=$&v(xdut.vwn) irep=$&iirep ivdd=$&ivdd ivcm=$&ivcm istack=$&istack rstack=$&rstack i2n=$&i2n i7n=$&i7n i2p=$&i2p r2n=$&r2n r7n=$&r7n r2p=$&r2p i5p=$&i5p i6p=$&i6p r5p=$&r5p r6p=$&r6p itail=$&itail iwell=$&iwell"
  foreach n cp cn g4p g4n gn
    let value = v(xdut.{$n})
    echo "node $&code $n $&value"
  end

  * the main core's devices, for the study's pass conditions at this code, and the servo's
  foreach d $nfets
    foreach f $fields
      let value = @m.xdut.x{$d}.msky130_fd_pr__nfet_01v8[{$f}]
      echo "dev $&code $d $f $&value"
    end
  end
  foreach d $pfets
    foreach f $fields
      let value = @m.xdut.x{$d}.msky130_fd_pr__pfet_01v8[{$f}]
      echo "dev $&code $d $f $&value"
    end
  end
  let code = code + 1
end

* gate overlaps, which the op's capacitances leave out
foreach d $nfets
  echo "overlap $d"
  showmod m.xdut.x{$d}.msky130_fd_pr__nfet_01v8 : cgso cgdo cf
end
foreach d $pfets
  echo "overlap $d"
  showmod m.xdut.x{$d}.msky130_fd_pr__pfet_01v8 : cgso cgdo cf
end
echo "overlap end"
.endc
.end
