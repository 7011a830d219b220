Hand model: drain noise current of one nfet and one pfet at the core's bias
* sunlay.analysis.report puts the kit's models, the subcircuits noise_n and noise_p (ports
* d g s b, one device each) and the bias parameters below this title. Each drain current
* is read through a current-controlled source of 1 ohm, so the output spectrum is in A.
Vdn dn 0 {vds_n}
Vgn gn 0 {vgs_n} ac 1
Xn dn gn 0 0 noise_n
Hn outn 0 Vdn 1
Vsp sp 0 1.8
Vdp dp 0 {1.8 - vsd_p}
Vgp gp 0 {1.8 - vsg_p} ac 1
Xp dp gp sp sp noise_p
Hp outp 0 Vdp 1

.control
set num_threads=1
* Only a converged Newton solution counts as an operating point here: direct Newton, then
* gmin and source stepping, and no transient fallback (its final time 0). A point that
* none of them reaches prints an error and fails the run instead of being read.
optran 1 1 1 0 0 0
op
let id_n = abs(i(vdn))
let id_p = abs(i(vdp))
let gm_n = @m.xn.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xp.xm1.msky130_fd_pr__pfet_01v8[gm]
echo "device n id=$&id_n gm=$&gm_n"
echo "device p id=$&id_p gm=$&gm_p"

* spectra at 1 Hz, 10 Hz and 10 MHz, in A per root hertz
noise v(outn) vgn dec 1 1 10meg
noise v(outp) vgp dec 1 1 10meg
let sn = noise1.onoise_spectrum
let sp = noise3.onoise_spectrum
let n1 = sn[0]
let n10 = sn[1]
let n10meg = sn[7]
let p1 = sp[0]
let p10 = sp[1]
let p10meg = sp[7]
echo "spectrum n s1=$&n1 s10=$&n10 s10meg=$&n10meg"
echo "spectrum p s1=$&p1 s10=$&p10 s10meg=$&p10meg"
.endc
.end
