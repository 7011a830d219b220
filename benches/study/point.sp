OTA core study: operating point, loop gain, follower poles and output noise
* sunlay.characterisation.study puts the kit's models and the candidate ahead of this text.
* The candidate is the core netlist, the instance Xdut, the bias sources, the lever
* source Vlever, and in a control block the device lists nfets and pfets and the
* follower nodes p5_in, p5_out, p4_in and p4_out.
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
set fields = ( id vgs vth vds vdsat gm gds gmbs cgg cgs cgb capbd capbs )
op

* every device's operating point, one figure a line
foreach d $nfets
  foreach f $fields
    let value = @m.xdut.x{$d}.msky130_fd_pr__nfet_01v8[{$f}]
    echo "dev $d $f $&value"
  end
end
foreach d $pfets
  foreach f $fields
    let value = @m.xdut.x{$d}.msky130_fd_pr__pfet_01v8[{$f}]
    echo "dev $d $f $&value"
  end
end

* gate overlaps, which the capacitances above leave out, from each device's model
foreach d $nfets
  echo "overlap $d"
  showmod m.xdut.x{$d}.msky130_fd_pr__nfet_01v8 : cgso cgdo cf
end
foreach d $pfets
  echo "overlap $d"
  showmod m.xdut.x{$d}.msky130_fd_pr__pfet_01v8 : cgso cgdo cf
end
echo "overlap end"

foreach n cp cn g4p g4n gn
  let value = v(xdut.{$n})
  echo "node $n $&value"
end
let iq = -i(vdd)
let itrim = abs(i(vtrim))
let ilever = abs(i(vlever))
echo "point vmid=$&v(vout) iq=$&iq itrim=$&itrim ilever=$&ilever"

* loop gain through the series probe, which is exact at dc only. M2n's gate-bulk
* capacitance (its body sits on vwn) loads the input, so the phase margin reads about
* 1.2 deg high and the unity-gain frequency about 1.5 % high.
ac dec 40 1 10g
let loop = -v(vout) / v(vin)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
let gain_db = loop_db[0]
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_at_ugb find loop_ph at=ugb_hz
let pm_deg = 180 + phase_at_ugb

* follower poles, where the gain from the follower's gate to its source falls by 3 dB
let p5_h = mag(v($p5_out) / v($p5_in))
let p5_edge = p5_h[0] / sqrt(2)
meas ac p5_hz when p5_h=$&p5_edge fall=1
if $?p4_out
  let p4_h = mag(v($p4_out) / v($p4_in))
  let p4_edge = p4_h[0] / sqrt(2)
  meas ac p4_hz when p4_h=$&p4_edge fall=1
else
  let p4_hz = 0
end
echo "loop gain_db=$&gain_db ugb_hz=$&ugb_hz pm_deg=$&pm_deg p4_hz=$&p4_hz p5_hz=$&p5_hz"

noise v(vout) vprobe dec 20 1 10meg
setplot noise2
echo "noise out=$&onoise_total"
.endc
.end
