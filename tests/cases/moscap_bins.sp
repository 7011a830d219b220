* The bins and gate capacitances that tests/test_gatecap.py holds its reading of the
* kit to. Written by hand; run with ngspice -b after writing the kit's path for
* $PDK_ROOT in the .lib line.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
xn1 0 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
xn2 0 g 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4 nf=2
xn3 0 g 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4 nf=1
xp1 b g b b sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
xp2 b g b b sky130_fd_pr__pfet_01v8 w=25 l=4 nf=2
vg g 0 1.8
vb b 0 1.8
.control
op
showmod m.xn1.msky130_fd_pr__nfet_01v8 : lmin lmax wmin wmax vth0 k1 toxp
showmod m.xn2.msky130_fd_pr__nfet_01v8 : lmin lmax wmin wmax vth0 k1
showmod m.xn3.msky130_fd_pr__nfet_01v8 : lmin lmax wmin wmax vth0 k1
showmod m.xp1.msky130_fd_pr__pfet_01v8 : lmin lmax wmin wmax vth0 k1
showmod m.xp2.msky130_fd_pr__pfet_01v8 : lmin lmax wmin wmax vth0 k1
show m.xn1.msky130_fd_pr__nfet_01v8 : cgg vth
show m.xn2.msky130_fd_pr__nfet_01v8 : cgg vth
.endc
.end
