mirror ratio of the 1:4 nfet test mirror at 1 uA
* The output is held at the reference's drain voltage by a follower source, so the
* ratio carries no channel-length modulation and only layout and sizing errors remain.
Xdut ref out vss mirror_n_1x4
Vss vss 0 0
Vdd vdd 0 {vdd}
Iref vdd ref 1u
Ehold hold 0 ref 0 1
Vsense hold out 0

.control
set num_threads=1
* Only a converged Newton solution counts as an operating point here: direct Newton, then
* gmin and source stepping, and no transient fallback (its final time 0). A point that
* none of them reaches prints an error and fails the run instead of being read.
optran 1 1 1 0 0 0
op
let ratio = i(vsense) / 1e-6
let ratio_error_pct = abs(ratio / 4 - 1) * 100
print ratio
print ratio_error_pct
.endc
.end
