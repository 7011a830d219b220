Device study: |V_GS| of a diode-connected nfet_01v8 and pfet_01v8 at 20 nA per um over length
* W = 5 um in one finger, 100 nA, body on source; the study puts the kit's models below
* the title and runs one session a corner.
.param length=0.5
Vs s 0 1.8
Xp gp gp s s sky130_fd_pr__pfet_01v8 w=5 l={length} nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Ip gp 0 100n
Xn gn gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l={length} nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
In 0 gn 100n

.control
set num_threads=1
* Only a converged Newton solution counts as an operating point here: direct Newton, then
* gmin and source stepping, and no transient fallback (its final time 0). A point that
* none of them reaches prints an error and fails the run instead of being read.
optran 1 1 1 0 0 0
foreach l 0.15 0.18 0.25 0.35 0.5 1
  alterparam length=$l
  reset
  op
  let vsg = 1.8 - v(gp)
  echo "length l=$l vgs_n=$&v(gn) vsg_p=$&vsg"
end
.endc
.end
