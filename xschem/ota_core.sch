v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python -m sunlay.blocks.ota.schematic for the body candidate. Edit the generator, not this file.} -400 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1p
L=0.35
W=32
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 30 460 30 {lab=cp}
C {lab_pin.sym} 460 30 0 1 {name=l1 sig_type=std_logic lab=cp}
N 380 0 340 0 {lab=gp}
C {lab_pin.sym} 340 0 0 0 {name=l2 sig_type=std_logic lab=gp}
N 420 -30 460 -30 {lab=vdd}
C {lab_pin.sym} 460 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 420 0 460 0 {lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M4p
L=0.5
W=48
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 230 460 230 {lab=vout}
C {lab_pin.sym} 460 230 0 1 {name=l5 sig_type=std_logic lab=vout}
N 380 200 340 200 {lab=g4p}
C {lab_pin.sym} 340 200 0 0 {name=l6 sig_type=std_logic lab=g4p}
N 420 170 460 170 {lab=cp}
C {lab_pin.sym} 460 170 0 1 {name=l7 sig_type=std_logic lab=cp}
N 420 200 460 200 {lab=cp}
C {lab_pin.sym} 460 200 0 1 {name=l8 sig_type=std_logic lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M4n
L=0.5
W=24
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 370 460 370 {lab=vout}
C {lab_pin.sym} 460 370 0 1 {name=l9 sig_type=std_logic lab=vout}
N 380 400 340 400 {lab=g4n}
C {lab_pin.sym} 340 400 0 0 {name=l10 sig_type=std_logic lab=g4n}
N 420 430 460 430 {lab=cn}
C {lab_pin.sym} 460 430 0 1 {name=l11 sig_type=std_logic lab=cn}
N 420 400 460 400 {lab=vss}
C {lab_pin.sym} 460 400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M1n
L=0.35
W=128
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 570 460 570 {lab=cn}
C {lab_pin.sym} 460 570 0 1 {name=l13 sig_type=std_logic lab=cn}
N 380 600 340 600 {lab=gn}
C {lab_pin.sym} 340 600 0 0 {name=l14 sig_type=std_logic lab=gn}
N 420 630 460 630 {lab=vss}
C {lab_pin.sym} 460 630 0 1 {name=l15 sig_type=std_logic lab=vss}
N 420 600 460 600 {lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5p
L=0.15
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 30 60 30 {lab=g4p}
C {lab_pin.sym} 60 30 0 1 {name=l17 sig_type=std_logic lab=g4p}
N -20 0 -60 0 {lab=cp}
C {lab_pin.sym} -60 0 0 0 {name=l18 sig_type=std_logic lab=cp}
N 20 -30 60 -30 {lab=vdd}
C {lab_pin.sym} 60 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5n
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 170 60 170 {lab=g4p}
C {lab_pin.sym} 60 170 0 1 {name=l21 sig_type=std_logic lab=g4p}
N -20 200 -60 200 {lab=vb5n}
C {lab_pin.sym} -60 200 0 0 {name=l22 sig_type=std_logic lab=vb5n}
N 20 230 60 230 {lab=vss}
C {lab_pin.sym} 60 230 0 1 {name=l23 sig_type=std_logic lab=vss}
N 20 200 60 200 {lab=vss}
C {lab_pin.sym} 60 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6n
L=0.5
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 570 60 570 {lab=g4n}
C {lab_pin.sym} 60 570 0 1 {name=l25 sig_type=std_logic lab=g4n}
N -20 600 -60 600 {lab=cn}
C {lab_pin.sym} -60 600 0 0 {name=l26 sig_type=std_logic lab=cn}
N 20 630 60 630 {lab=vss}
C {lab_pin.sym} 60 630 0 1 {name=l27 sig_type=std_logic lab=vss}
N 20 600 60 600 {lab=vss}
C {lab_pin.sym} 60 600 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M6p
L=4
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 430 60 430 {lab=g4n}
C {lab_pin.sym} 60 430 0 1 {name=l29 sig_type=std_logic lab=g4n}
N -20 400 -60 400 {lab=vb6p}
C {lab_pin.sym} -60 400 0 0 {name=l30 sig_type=std_logic lab=vb6p}
N 20 370 60 370 {lab=vdd}
C {lab_pin.sym} 60 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 20 400 60 400 {lab=vdd}
C {lab_pin.sym} 60 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M2n
L=0.5
W=48
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
N 820 370 860 370 {lab=vdd}
C {lab_pin.sym} 860 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 780 400 740 400 {lab=vin}
C {lab_pin.sym} 740 400 0 0 {name=l34 sig_type=std_logic lab=vin}
N 820 430 860 430 {lab=gn}
C {lab_pin.sym} 860 430 0 1 {name=l35 sig_type=std_logic lab=gn}
N 820 400 860 400 {lab=vwn}
C {lab_pin.sym} 860 400 0 1 {name=l36 sig_type=std_logic lab=vwn}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M3n
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 820 570 860 570 {lab=gn}
C {lab_pin.sym} 860 570 0 1 {name=l37 sig_type=std_logic lab=gn}
N 780 600 740 600 {lab=vbn}
C {lab_pin.sym} 740 600 0 0 {name=l38 sig_type=std_logic lab=vbn}
N 820 630 860 630 {lab=vss}
C {lab_pin.sym} 860 630 0 1 {name=l39 sig_type=std_logic lab=vss}
N 820 600 860 600 {lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7n
L=0.5
W=6
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 -30 1260 -30 {lab=vdd}
C {lab_pin.sym} 1260 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1180 0 1140 0 {lab=vin}
C {lab_pin.sym} 1140 0 0 0 {name=l42 sig_type=std_logic lab=vin}
N 1220 30 1260 30 {lab=n7}
C {lab_pin.sym} 1260 30 0 1 {name=l43 sig_type=std_logic lab=n7}
N 1220 0 1260 0 {lab=n7}
C {lab_pin.sym} 1260 0 0 1 {name=l44 sig_type=std_logic lab=n7}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8n
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 170 1260 170 {lab=n7}
C {lab_pin.sym} 1260 170 0 1 {name=l45 sig_type=std_logic lab=n7}
N 1180 200 1140 200 {lab=vbn}
C {lab_pin.sym} 1140 200 0 0 {name=l46 sig_type=std_logic lab=vbn}
N 1220 230 1260 230 {lab=vss}
C {lab_pin.sym} 1260 230 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1220 200 1260 200 {lab=vss}
C {lab_pin.sym} 1260 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M2p
L=0.18
W=24
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1620 230 1660 230 {lab=vss}
C {lab_pin.sym} 1660 230 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1580 200 1540 200 {lab=n7}
C {lab_pin.sym} 1540 200 0 0 {name=l50 sig_type=std_logic lab=n7}
N 1620 170 1660 170 {lab=gp}
C {lab_pin.sym} 1660 170 0 1 {name=l51 sig_type=std_logic lab=gp}
N 1620 200 1660 200 {lab=vwp}
C {lab_pin.sym} 1660 200 0 1 {name=l52 sig_type=std_logic lab=vwp}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M3p
L=0.18
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1620 30 1660 30 {lab=gp}
C {lab_pin.sym} 1660 30 0 1 {name=l53 sig_type=std_logic lab=gp}
N 1580 0 1540 0 {lab=vbp}
C {lab_pin.sym} 1540 0 0 0 {name=l54 sig_type=std_logic lab=vbp}
N 1620 -30 1660 -30 {lab=vdd}
C {lab_pin.sym} 1660 -30 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 1620 0 1660 0 {lab=vdd}
C {lab_pin.sym} 1660 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {opin.sym} -400 40 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vb5n}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vb6p}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vwp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vwn}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
