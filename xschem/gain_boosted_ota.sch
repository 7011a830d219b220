v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python -m sunlay.blocks.ota.schematic --block. Edit the generator, not this file.} -400 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p
L=0.35
W=32
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 30 60 30 {lab=cp}
C {lab_pin.sym} 60 30 0 1 {name=l1 sig_type=std_logic lab=cp}
N -20 0 -60 0 {lab=gp}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=gp}
N 20 -30 60 -30 {lab=vdd}
C {lab_pin.sym} 60 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4p
L=0.5
W=48
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 220 30 260 30 {lab=vout}
C {lab_pin.sym} 260 30 0 1 {name=l5 sig_type=std_logic lab=vout}
N 180 0 140 0 {lab=g4p}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=g4p}
N 220 -30 260 -30 {lab=cp}
C {lab_pin.sym} 260 -30 0 1 {name=l7 sig_type=std_logic lab=cp}
N 220 0 260 0 {lab=cp}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4n
L=0.5
W=24
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 -30 460 -30 {lab=vout}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=vout}
N 380 0 340 0 {lab=g4n}
C {lab_pin.sym} 340 0 0 0 {name=l10 sig_type=std_logic lab=g4n}
N 420 30 460 30 {lab=cn}
C {lab_pin.sym} 460 30 0 1 {name=l11 sig_type=std_logic lab=cn}
N 420 0 460 0 {lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1n
L=0.35
W=112
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 -30 660 -30 {lab=cn}
C {lab_pin.sym} 660 -30 0 1 {name=l13 sig_type=std_logic lab=cn}
N 580 0 540 0 {lab=gn}
C {lab_pin.sym} 540 0 0 0 {name=l14 sig_type=std_logic lab=gn}
N 620 30 660 30 {lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l15 sig_type=std_logic lab=vss}
N 620 0 660 0 {lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5p
L=0.15
W=4
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 30 860 30 {lab=g4p}
C {lab_pin.sym} 860 30 0 1 {name=l17 sig_type=std_logic lab=g4p}
N 780 0 740 0 {lab=cp}
C {lab_pin.sym} 740 0 0 0 {name=l18 sig_type=std_logic lab=cp}
N 820 -30 860 -30 {lab=vdd}
C {lab_pin.sym} 860 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 820 0 860 0 {lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M5n
L=4
W=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 -30 1060 -30 {lab=g4p}
C {lab_pin.sym} 1060 -30 0 1 {name=l21 sig_type=std_logic lab=g4p}
N 980 0 940 0 {lab=vb5n}
C {lab_pin.sym} 940 0 0 0 {name=l22 sig_type=std_logic lab=vb5n}
N 1020 30 1060 30 {lab=vss}
C {lab_pin.sym} 1060 30 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1020 0 1060 0 {lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6n
L=0.5
W=4
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 -30 1260 -30 {lab=g4n}
C {lab_pin.sym} 1260 -30 0 1 {name=l25 sig_type=std_logic lab=g4n}
N 1180 0 1140 0 {lab=cn}
C {lab_pin.sym} 1140 0 0 0 {name=l26 sig_type=std_logic lab=cn}
N 1220 30 1260 30 {lab=vss}
C {lab_pin.sym} 1260 30 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1220 0 1260 0 {lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M6p
L=0.5
W=1
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1420 30 1460 30 {lab=g4n}
C {lab_pin.sym} 1460 30 0 1 {name=l29 sig_type=std_logic lab=g4n}
N 1380 0 1340 0 {lab=vcm}
C {lab_pin.sym} 1340 0 0 0 {name=l30 sig_type=std_logic lab=vcm}
N 1420 -30 1460 -30 {lab=vdd}
C {lab_pin.sym} 1460 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1420 0 1460 0 {lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M2n
L=0.5
W=48
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1620 -30 1660 -30 {lab=vdd}
C {lab_pin.sym} 1660 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1580 0 1540 0 {lab=vin}
C {lab_pin.sym} 1540 0 0 0 {name=l34 sig_type=std_logic lab=vin}
N 1620 30 1660 30 {lab=gn}
C {lab_pin.sym} 1660 30 0 1 {name=l35 sig_type=std_logic lab=gn}
N 1620 0 1660 0 {lab=vwn}
C {lab_pin.sym} 1660 0 0 1 {name=l36 sig_type=std_logic lab=vwn}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M3n
L=1
W=2
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 -30 1860 -30 {lab=gn}
C {lab_pin.sym} 1860 -30 0 1 {name=l37 sig_type=std_logic lab=gn}
N 1780 0 1740 0 {lab=vbn}
C {lab_pin.sym} 1740 0 0 0 {name=l38 sig_type=std_logic lab=vbn}
N 1820 30 1860 30 {lab=vss}
C {lab_pin.sym} 1860 30 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1820 0 1860 0 {lab=vss}
C {lab_pin.sym} 1860 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M7n
L=0.5
W=6
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2020 -30 2060 -30 {lab=vdd}
C {lab_pin.sym} 2060 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1980 0 1940 0 {lab=vin}
C {lab_pin.sym} 1940 0 0 0 {name=l42 sig_type=std_logic lab=vin}
N 2020 30 2060 30 {lab=n7}
C {lab_pin.sym} 2060 30 0 1 {name=l43 sig_type=std_logic lab=n7}
N 2020 0 2060 0 {lab=n7}
C {lab_pin.sym} 2060 0 0 1 {name=l44 sig_type=std_logic lab=n7}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M8n
L=6
W=2
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 -30 2260 -30 {lab=n7}
C {lab_pin.sym} 2260 -30 0 1 {name=l45 sig_type=std_logic lab=n7}
N 2180 0 2140 0 {lab=vbn}
C {lab_pin.sym} 2140 0 0 0 {name=l46 sig_type=std_logic lab=vbn}
N 2220 30 2260 30 {lab=vss}
C {lab_pin.sym} 2260 30 0 1 {name=l47 sig_type=std_logic lab=vss}
N 2220 0 2260 0 {lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2p
L=0.18
W=24
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 230 60 230 {lab=vss}
C {lab_pin.sym} 60 230 0 1 {name=l49 sig_type=std_logic lab=vss}
N -20 200 -60 200 {lab=n7}
C {lab_pin.sym} -60 200 0 0 {name=l50 sig_type=std_logic lab=n7}
N 20 170 60 170 {lab=gp}
C {lab_pin.sym} 60 170 0 1 {name=l51 sig_type=std_logic lab=gp}
N 20 200 60 200 {lab=vwp}
C {lab_pin.sym} 60 200 0 1 {name=l52 sig_type=std_logic lab=vwp}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M3p
L=0.5
W=1.68
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 220 230 260 230 {lab=gp}
C {lab_pin.sym} 260 230 0 1 {name=l53 sig_type=std_logic lab=gp}
N 180 200 140 200 {lab=vcm}
C {lab_pin.sym} 140 200 0 0 {name=l54 sig_type=std_logic lab=vcm}
N 220 170 260 170 {lab=vdd}
C {lab_pin.sym} 260 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 220 200 260 200 {lab=vdd}
C {lab_pin.sym} 260 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=RM1p
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 230 460 230 {lab=Rcp}
C {lab_pin.sym} 460 230 0 1 {name=l57 sig_type=std_logic lab=Rcp}
N 380 200 340 200 {lab=Rgp}
C {lab_pin.sym} 340 200 0 0 {name=l58 sig_type=std_logic lab=Rgp}
N 420 170 460 170 {lab=vdd}
C {lab_pin.sym} 460 170 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 420 200 460 200 {lab=vdd}
C {lab_pin.sym} 460 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=RM4p
L=0.5
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 230 660 230 {lab=vrep}
C {lab_pin.sym} 660 230 0 1 {name=l61 sig_type=std_logic lab=vrep}
N 580 200 540 200 {lab=Rg4p}
C {lab_pin.sym} 540 200 0 0 {name=l62 sig_type=std_logic lab=Rg4p}
N 620 170 660 170 {lab=Rcp}
C {lab_pin.sym} 660 170 0 1 {name=l63 sig_type=std_logic lab=Rcp}
N 620 200 660 200 {lab=Rcp}
C {lab_pin.sym} 660 200 0 1 {name=l64 sig_type=std_logic lab=Rcp}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=RM4n_0
L=0.5
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 820 170 860 170 {lab=RM4n_1}
C {lab_pin.sym} 860 170 0 1 {name=l65 sig_type=std_logic lab=RM4n_1}
N 780 200 740 200 {lab=Rg4n}
C {lab_pin.sym} 740 200 0 0 {name=l66 sig_type=std_logic lab=Rg4n}
N 820 230 860 230 {lab=Rcn}
C {lab_pin.sym} 860 230 0 1 {name=l67 sig_type=std_logic lab=Rcn}
N 820 200 860 200 {lab=vss}
C {lab_pin.sym} 860 200 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=RM4n_1
L=0.5
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 170 1060 170 {lab=vrep}
C {lab_pin.sym} 1060 170 0 1 {name=l69 sig_type=std_logic lab=vrep}
N 980 200 940 200 {lab=Rg4n}
C {lab_pin.sym} 940 200 0 0 {name=l70 sig_type=std_logic lab=Rg4n}
N 1020 230 1060 230 {lab=RM4n_1}
C {lab_pin.sym} 1060 230 0 1 {name=l71 sig_type=std_logic lab=RM4n_1}
N 1020 200 1060 200 {lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=RM1n
L=0.35
W=14
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 170 1260 170 {lab=Rcn}
C {lab_pin.sym} 1260 170 0 1 {name=l73 sig_type=std_logic lab=Rcn}
N 1180 200 1140 200 {lab=Rgn}
C {lab_pin.sym} 1140 200 0 0 {name=l74 sig_type=std_logic lab=Rgn}
N 1220 230 1260 230 {lab=vss}
C {lab_pin.sym} 1260 230 0 1 {name=l75 sig_type=std_logic lab=vss}
N 1220 200 1260 200 {lab=vss}
C {lab_pin.sym} 1260 200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=RM5p
L=0.15
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1420 230 1460 230 {lab=Rg4p}
C {lab_pin.sym} 1460 230 0 1 {name=l77 sig_type=std_logic lab=Rg4p}
N 1380 200 1340 200 {lab=Rcp}
C {lab_pin.sym} 1340 200 0 0 {name=l78 sig_type=std_logic lab=Rcp}
N 1420 170 1460 170 {lab=vdd}
C {lab_pin.sym} 1460 170 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 1420 200 1460 200 {lab=vdd}
C {lab_pin.sym} 1460 200 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=RM5n_0
L=4
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1620 170 1660 170 {lab=RM5n_1}
C {lab_pin.sym} 1660 170 0 1 {name=l81 sig_type=std_logic lab=RM5n_1}
N 1580 200 1540 200 {lab=vb5n}
C {lab_pin.sym} 1540 200 0 0 {name=l82 sig_type=std_logic lab=vb5n}
N 1620 230 1660 230 {lab=vss}
C {lab_pin.sym} 1660 230 0 1 {name=l83 sig_type=std_logic lab=vss}
N 1620 200 1660 200 {lab=vss}
C {lab_pin.sym} 1660 200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=RM5n_1
L=4
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 170 1860 170 {lab=RM5n_2}
C {lab_pin.sym} 1860 170 0 1 {name=l85 sig_type=std_logic lab=RM5n_2}
N 1780 200 1740 200 {lab=vb5n}
C {lab_pin.sym} 1740 200 0 0 {name=l86 sig_type=std_logic lab=vb5n}
N 1820 230 1860 230 {lab=RM5n_1}
C {lab_pin.sym} 1860 230 0 1 {name=l87 sig_type=std_logic lab=RM5n_1}
N 1820 200 1860 200 {lab=vss}
C {lab_pin.sym} 1860 200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=RM5n_2
L=4
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2020 170 2060 170 {lab=RM5n_3}
C {lab_pin.sym} 2060 170 0 1 {name=l89 sig_type=std_logic lab=RM5n_3}
N 1980 200 1940 200 {lab=vb5n}
C {lab_pin.sym} 1940 200 0 0 {name=l90 sig_type=std_logic lab=vb5n}
N 2020 230 2060 230 {lab=RM5n_2}
C {lab_pin.sym} 2060 230 0 1 {name=l91 sig_type=std_logic lab=RM5n_2}
N 2020 200 2060 200 {lab=vss}
C {lab_pin.sym} 2060 200 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=RM5n_3
L=4
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 170 2260 170 {lab=Rg4p}
C {lab_pin.sym} 2260 170 0 1 {name=l93 sig_type=std_logic lab=Rg4p}
N 2180 200 2140 200 {lab=vb5n}
C {lab_pin.sym} 2140 200 0 0 {name=l94 sig_type=std_logic lab=vb5n}
N 2220 230 2260 230 {lab=RM5n_3}
C {lab_pin.sym} 2260 230 0 1 {name=l95 sig_type=std_logic lab=RM5n_3}
N 2220 200 2260 200 {lab=vss}
C {lab_pin.sym} 2260 200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=RM6n
L=0.5
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 370 60 370 {lab=Rg4n}
C {lab_pin.sym} 60 370 0 1 {name=l97 sig_type=std_logic lab=Rg4n}
N -20 400 -60 400 {lab=Rcn}
C {lab_pin.sym} -60 400 0 0 {name=l98 sig_type=std_logic lab=Rcn}
N 20 430 60 430 {lab=vss}
C {lab_pin.sym} 60 430 0 1 {name=l99 sig_type=std_logic lab=vss}
N 20 400 60 400 {lab=vss}
C {lab_pin.sym} 60 400 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=RM6p_0
L=0.5
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 220 430 260 430 {lab=RM6p_1}
C {lab_pin.sym} 260 430 0 1 {name=l101 sig_type=std_logic lab=RM6p_1}
N 180 400 140 400 {lab=vcm}
C {lab_pin.sym} 140 400 0 0 {name=l102 sig_type=std_logic lab=vcm}
N 220 370 260 370 {lab=vdd}
C {lab_pin.sym} 260 370 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 220 400 260 400 {lab=vdd}
C {lab_pin.sym} 260 400 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=RM6p_1
L=0.5
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 430 460 430 {lab=RM6p_2}
C {lab_pin.sym} 460 430 0 1 {name=l105 sig_type=std_logic lab=RM6p_2}
N 380 400 340 400 {lab=vcm}
C {lab_pin.sym} 340 400 0 0 {name=l106 sig_type=std_logic lab=vcm}
N 420 370 460 370 {lab=RM6p_1}
C {lab_pin.sym} 460 370 0 1 {name=l107 sig_type=std_logic lab=RM6p_1}
N 420 400 460 400 {lab=vdd}
C {lab_pin.sym} 460 400 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=RM6p_2
L=0.5
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 430 660 430 {lab=RM6p_3}
C {lab_pin.sym} 660 430 0 1 {name=l109 sig_type=std_logic lab=RM6p_3}
N 580 400 540 400 {lab=vcm}
C {lab_pin.sym} 540 400 0 0 {name=l110 sig_type=std_logic lab=vcm}
N 620 370 660 370 {lab=RM6p_2}
C {lab_pin.sym} 660 370 0 1 {name=l111 sig_type=std_logic lab=RM6p_2}
N 620 400 660 400 {lab=vdd}
C {lab_pin.sym} 660 400 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=RM6p_3
L=0.5
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 430 860 430 {lab=Rg4n}
C {lab_pin.sym} 860 430 0 1 {name=l113 sig_type=std_logic lab=Rg4n}
N 780 400 740 400 {lab=vcm}
C {lab_pin.sym} 740 400 0 0 {name=l114 sig_type=std_logic lab=vcm}
N 820 370 860 370 {lab=RM6p_3}
C {lab_pin.sym} 860 370 0 1 {name=l115 sig_type=std_logic lab=RM6p_3}
N 820 400 860 400 {lab=vdd}
C {lab_pin.sym} 860 400 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=RM2n
L=0.5
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 370 1060 370 {lab=vdd}
C {lab_pin.sym} 1060 370 0 1 {name=l117 sig_type=std_logic lab=vdd}
N 980 400 940 400 {lab=vrep}
C {lab_pin.sym} 940 400 0 0 {name=l118 sig_type=std_logic lab=vrep}
N 1020 430 1060 430 {lab=Rgn}
C {lab_pin.sym} 1060 430 0 1 {name=l119 sig_type=std_logic lab=Rgn}
N 1020 400 1060 400 {lab=vwn}
C {lab_pin.sym} 1060 400 0 1 {name=l120 sig_type=std_logic lab=vwn}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=RM3n_0
L=1
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 370 1260 370 {lab=RM3n_1}
C {lab_pin.sym} 1260 370 0 1 {name=l121 sig_type=std_logic lab=RM3n_1}
N 1180 400 1140 400 {lab=vbn}
C {lab_pin.sym} 1140 400 0 0 {name=l122 sig_type=std_logic lab=vbn}
N 1220 430 1260 430 {lab=vss}
C {lab_pin.sym} 1260 430 0 1 {name=l123 sig_type=std_logic lab=vss}
N 1220 400 1260 400 {lab=vss}
C {lab_pin.sym} 1260 400 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=RM3n_1
L=1
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 370 1460 370 {lab=Rgn}
C {lab_pin.sym} 1460 370 0 1 {name=l125 sig_type=std_logic lab=Rgn}
N 1380 400 1340 400 {lab=vbn}
C {lab_pin.sym} 1340 400 0 0 {name=l126 sig_type=std_logic lab=vbn}
N 1420 430 1460 430 {lab=RM3n_1}
C {lab_pin.sym} 1460 430 0 1 {name=l127 sig_type=std_logic lab=RM3n_1}
N 1420 400 1460 400 {lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=RM7n
L=0.5
W=0.75
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1620 370 1660 370 {lab=vdd}
C {lab_pin.sym} 1660 370 0 1 {name=l129 sig_type=std_logic lab=vdd}
N 1580 400 1540 400 {lab=vrep}
C {lab_pin.sym} 1540 400 0 0 {name=l130 sig_type=std_logic lab=vrep}
N 1620 430 1660 430 {lab=Rn7}
C {lab_pin.sym} 1660 430 0 1 {name=l131 sig_type=std_logic lab=Rn7}
N 1620 400 1660 400 {lab=Rn7}
C {lab_pin.sym} 1660 400 0 1 {name=l132 sig_type=std_logic lab=Rn7}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=RM8n_0
L=6
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 370 1860 370 {lab=RM8n_1}
C {lab_pin.sym} 1860 370 0 1 {name=l133 sig_type=std_logic lab=RM8n_1}
N 1780 400 1740 400 {lab=vbn}
C {lab_pin.sym} 1740 400 0 0 {name=l134 sig_type=std_logic lab=vbn}
N 1820 430 1860 430 {lab=vss}
C {lab_pin.sym} 1860 430 0 1 {name=l135 sig_type=std_logic lab=vss}
N 1820 400 1860 400 {lab=vss}
C {lab_pin.sym} 1860 400 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=RM8n_1
L=6
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2020 370 2060 370 {lab=Rn7}
C {lab_pin.sym} 2060 370 0 1 {name=l137 sig_type=std_logic lab=Rn7}
N 1980 400 1940 400 {lab=vbn}
C {lab_pin.sym} 1940 400 0 0 {name=l138 sig_type=std_logic lab=vbn}
N 2020 430 2060 430 {lab=RM8n_1}
C {lab_pin.sym} 2060 430 0 1 {name=l139 sig_type=std_logic lab=RM8n_1}
N 2020 400 2060 400 {lab=vss}
C {lab_pin.sym} 2060 400 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=RM2p
L=0.18
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2220 430 2260 430 {lab=vss}
C {lab_pin.sym} 2260 430 0 1 {name=l141 sig_type=std_logic lab=vss}
N 2180 400 2140 400 {lab=Rn7}
C {lab_pin.sym} 2140 400 0 0 {name=l142 sig_type=std_logic lab=Rn7}
N 2220 370 2260 370 {lab=Rgp}
C {lab_pin.sym} 2260 370 0 1 {name=l143 sig_type=std_logic lab=Rgp}
N 2220 400 2260 400 {lab=vwp}
C {lab_pin.sym} 2260 400 0 1 {name=l144 sig_type=std_logic lab=vwp}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=RM3p_0
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 630 60 630 {lab=RM3p_1}
C {lab_pin.sym} 60 630 0 1 {name=l145 sig_type=std_logic lab=RM3p_1}
N -20 600 -60 600 {lab=vcm}
C {lab_pin.sym} -60 600 0 0 {name=l146 sig_type=std_logic lab=vcm}
N 20 570 60 570 {lab=vdd}
C {lab_pin.sym} 60 570 0 1 {name=l147 sig_type=std_logic lab=vdd}
N 20 600 60 600 {lab=vdd}
C {lab_pin.sym} 60 600 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=RM3p_1
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 220 630 260 630 {lab=Rgp}
C {lab_pin.sym} 260 630 0 1 {name=l149 sig_type=std_logic lab=Rgp}
N 180 600 140 600 {lab=vcm}
C {lab_pin.sym} 140 600 0 0 {name=l150 sig_type=std_logic lab=vcm}
N 220 570 260 570 {lab=RM3p_1}
C {lab_pin.sym} 260 570 0 1 {name=l151 sig_type=std_logic lab=RM3p_1}
N 220 600 260 600 {lab=vdd}
C {lab_pin.sym} 260 600 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mirep_0
L=0.35
W=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 570 460 570 {lab=irep_1}
C {lab_pin.sym} 460 570 0 1 {name=l153 sig_type=std_logic lab=irep_1}
N 380 600 340 600 {lab=Rgn}
C {lab_pin.sym} 340 600 0 0 {name=l154 sig_type=std_logic lab=Rgn}
N 420 630 460 630 {lab=vss}
C {lab_pin.sym} 460 630 0 1 {name=l155 sig_type=std_logic lab=vss}
N 420 600 460 600 {lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mirep_1
L=0.35
W=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 570 660 570 {lab=irep}
C {lab_pin.sym} 660 570 0 1 {name=l157 sig_type=std_logic lab=irep}
N 580 600 540 600 {lab=Rgn}
C {lab_pin.sym} 540 600 0 0 {name=l158 sig_type=std_logic lab=Rgn}
N 620 630 660 630 {lab=irep_1}
C {lab_pin.sym} 660 630 0 1 {name=l159 sig_type=std_logic lab=irep_1}
N 620 600 660 600 {lab=vss}
C {lab_pin.sym} 660 600 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 600 0 0 {name=Rlad0
L=244.235
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 800 630 840 630 {lab=t0}
C {lab_pin.sym} 840 630 0 1 {name=l161 sig_type=std_logic lab=t0}
N 800 570 840 570 {lab=vss}
C {lab_pin.sym} 840 570 0 1 {name=l162 sig_type=std_logic lab=vss}
N 780 600 740 600 {lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 600 0 0 {name=Rlad1
L=105.835
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 1000 630 1040 630 {lab=t1}
C {lab_pin.sym} 1040 630 0 1 {name=l164 sig_type=std_logic lab=t1}
N 1000 570 1040 570 {lab=t0}
C {lab_pin.sym} 1040 570 0 1 {name=l165 sig_type=std_logic lab=t0}
N 980 600 940 600 {lab=vss}
C {lab_pin.sym} 940 600 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 600 0 0 {name=Rlad2
L=105.835
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 1200 630 1240 630 {lab=t2}
C {lab_pin.sym} 1240 630 0 1 {name=l167 sig_type=std_logic lab=t2}
N 1200 570 1240 570 {lab=t1}
C {lab_pin.sym} 1240 570 0 1 {name=l168 sig_type=std_logic lab=t1}
N 1180 600 1140 600 {lab=vss}
C {lab_pin.sym} 1140 600 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 600 0 0 {name=Rlad3
L=105.835
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 1400 630 1440 630 {lab=t3}
C {lab_pin.sym} 1440 630 0 1 {name=l170 sig_type=std_logic lab=t3}
N 1400 570 1440 570 {lab=t2}
C {lab_pin.sym} 1440 570 0 1 {name=l171 sig_type=std_logic lab=t2}
N 1380 600 1340 600 {lab=vss}
C {lab_pin.sym} 1340 600 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 600 0 0 {name=Rlad4
L=105.835
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 1600 630 1640 630 {lab=t4}
C {lab_pin.sym} 1640 630 0 1 {name=l173 sig_type=std_logic lab=t4}
N 1600 570 1640 570 {lab=t3}
C {lab_pin.sym} 1640 570 0 1 {name=l174 sig_type=std_logic lab=t3}
N 1580 600 1540 600 {lab=vss}
C {lab_pin.sym} 1540 600 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 600 0 0 {name=Rlad5
L=105.835
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 1800 630 1840 630 {lab=t5}
C {lab_pin.sym} 1840 630 0 1 {name=l176 sig_type=std_logic lab=t5}
N 1800 570 1840 570 {lab=t4}
C {lab_pin.sym} 1840 570 0 1 {name=l177 sig_type=std_logic lab=t4}
N 1780 600 1740 600 {lab=vss}
C {lab_pin.sym} 1740 600 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 600 0 0 {name=Rlad6
L=40.705
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 2000 630 2040 630 {lab=vb5n}
C {lab_pin.sym} 2040 630 0 1 {name=l179 sig_type=std_logic lab=vb5n}
N 2000 570 2040 570 {lab=t5}
C {lab_pin.sym} 2040 570 0 1 {name=l180 sig_type=std_logic lab=t5}
N 1980 600 1940 600 {lab=vss}
C {lab_pin.sym} 1940 600 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 600 0 0 {name=Rlad7
L=47.49
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 2200 630 2240 630 {lab=vbn}
C {lab_pin.sym} 2240 630 0 1 {name=l182 sig_type=std_logic lab=vbn}
N 2200 570 2240 570 {lab=vb5n}
C {lab_pin.sym} 2240 570 0 1 {name=l183 sig_type=std_logic lab=vb5n}
N 2180 600 2140 600 {lab=vss}
C {lab_pin.sym} 2140 600 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 800 0 0 {name=Rlad8
L=17.64
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 0 830 40 830 {lab=t6}
C {lab_pin.sym} 40 830 0 1 {name=l185 sig_type=std_logic lab=t6}
N 0 770 40 770 {lab=vbn}
C {lab_pin.sym} 40 770 0 1 {name=l186 sig_type=std_logic lab=vbn}
N -20 800 -60 800 {lab=vss}
C {lab_pin.sym} -60 800 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 800 0 0 {name=Rlad9
L=105.835
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 200 830 240 830 {lab=t7}
C {lab_pin.sym} 240 830 0 1 {name=l188 sig_type=std_logic lab=t7}
N 200 770 240 770 {lab=t6}
C {lab_pin.sym} 240 770 0 1 {name=l189 sig_type=std_logic lab=t6}
N 180 800 140 800 {lab=vss}
C {lab_pin.sym} 140 800 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 800 0 0 {name=Rlad10
L=236.09
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 400 830 440 830 {lab=vcm}
C {lab_pin.sym} 440 830 0 1 {name=l191 sig_type=std_logic lab=vcm}
N 400 770 440 770 {lab=t7}
C {lab_pin.sym} 440 770 0 1 {name=l192 sig_type=std_logic lab=t7}
N 380 800 340 800 {lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Minv0n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 770 660 770 {lab=trim0b}
C {lab_pin.sym} 660 770 0 1 {name=l194 sig_type=std_logic lab=trim0b}
N 580 800 540 800 {lab=trim0}
C {lab_pin.sym} 540 800 0 0 {name=l195 sig_type=std_logic lab=trim0}
N 620 830 660 830 {lab=vss}
C {lab_pin.sym} 660 830 0 1 {name=l196 sig_type=std_logic lab=vss}
N 620 800 660 800 {lab=vss}
C {lab_pin.sym} 660 800 0 1 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=Minv0p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 830 860 830 {lab=trim0b}
C {lab_pin.sym} 860 830 0 1 {name=l198 sig_type=std_logic lab=trim0b}
N 780 800 740 800 {lab=trim0}
C {lab_pin.sym} 740 800 0 0 {name=l199 sig_type=std_logic lab=trim0}
N 820 770 860 770 {lab=vdd}
C {lab_pin.sym} 860 770 0 1 {name=l200 sig_type=std_logic lab=vdd}
N 820 800 860 800 {lab=vdd}
C {lab_pin.sym} 860 800 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=Minv1n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 770 1060 770 {lab=trim1b}
C {lab_pin.sym} 1060 770 0 1 {name=l202 sig_type=std_logic lab=trim1b}
N 980 800 940 800 {lab=trim1}
C {lab_pin.sym} 940 800 0 0 {name=l203 sig_type=std_logic lab=trim1}
N 1020 830 1060 830 {lab=vss}
C {lab_pin.sym} 1060 830 0 1 {name=l204 sig_type=std_logic lab=vss}
N 1020 800 1060 800 {lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=Minv1p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 830 1260 830 {lab=trim1b}
C {lab_pin.sym} 1260 830 0 1 {name=l206 sig_type=std_logic lab=trim1b}
N 1180 800 1140 800 {lab=trim1}
C {lab_pin.sym} 1140 800 0 0 {name=l207 sig_type=std_logic lab=trim1}
N 1220 770 1260 770 {lab=vdd}
C {lab_pin.sym} 1260 770 0 1 {name=l208 sig_type=std_logic lab=vdd}
N 1220 800 1260 800 {lab=vdd}
C {lab_pin.sym} 1260 800 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=Minv2n
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 770 1460 770 {lab=trim2b}
C {lab_pin.sym} 1460 770 0 1 {name=l210 sig_type=std_logic lab=trim2b}
N 1380 800 1340 800 {lab=trim2}
C {lab_pin.sym} 1340 800 0 0 {name=l211 sig_type=std_logic lab=trim2}
N 1420 830 1460 830 {lab=vss}
C {lab_pin.sym} 1460 830 0 1 {name=l212 sig_type=std_logic lab=vss}
N 1420 800 1460 800 {lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=Minv2p
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1620 830 1660 830 {lab=trim2b}
C {lab_pin.sym} 1660 830 0 1 {name=l214 sig_type=std_logic lab=trim2b}
N 1580 800 1540 800 {lab=trim2}
C {lab_pin.sym} 1540 800 0 0 {name=l215 sig_type=std_logic lab=trim2}
N 1620 770 1660 770 {lab=vdd}
C {lab_pin.sym} 1660 770 0 1 {name=l216 sig_type=std_logic lab=vdd}
N 1620 800 1660 800 {lab=vdd}
C {lab_pin.sym} 1660 800 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=Mx0_0an
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 770 1860 770 {lab=mux0_0}
C {lab_pin.sym} 1860 770 0 1 {name=l218 sig_type=std_logic lab=mux0_0}
N 1780 800 1740 800 {lab=trim0b}
C {lab_pin.sym} 1740 800 0 0 {name=l219 sig_type=std_logic lab=trim0b}
N 1820 830 1860 830 {lab=t0}
C {lab_pin.sym} 1860 830 0 1 {name=l220 sig_type=std_logic lab=t0}
N 1820 800 1860 800 {lab=vss}
C {lab_pin.sym} 1860 800 0 1 {name=l221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=Mx0_0ap
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2020 830 2060 830 {lab=mux0_0}
C {lab_pin.sym} 2060 830 0 1 {name=l222 sig_type=std_logic lab=mux0_0}
N 1980 800 1940 800 {lab=trim0}
C {lab_pin.sym} 1940 800 0 0 {name=l223 sig_type=std_logic lab=trim0}
N 2020 770 2060 770 {lab=t0}
C {lab_pin.sym} 2060 770 0 1 {name=l224 sig_type=std_logic lab=t0}
N 2020 800 2060 800 {lab=vdd}
C {lab_pin.sym} 2060 800 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=Mx0_0bn
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 770 2260 770 {lab=mux0_0}
C {lab_pin.sym} 2260 770 0 1 {name=l226 sig_type=std_logic lab=mux0_0}
N 2180 800 2140 800 {lab=trim0}
C {lab_pin.sym} 2140 800 0 0 {name=l227 sig_type=std_logic lab=trim0}
N 2220 830 2260 830 {lab=t1}
C {lab_pin.sym} 2260 830 0 1 {name=l228 sig_type=std_logic lab=t1}
N 2220 800 2260 800 {lab=vss}
C {lab_pin.sym} 2260 800 0 1 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mx0_0bp
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 1030 60 1030 {lab=mux0_0}
C {lab_pin.sym} 60 1030 0 1 {name=l230 sig_type=std_logic lab=mux0_0}
N -20 1000 -60 1000 {lab=trim0b}
C {lab_pin.sym} -60 1000 0 0 {name=l231 sig_type=std_logic lab=trim0b}
N 20 970 60 970 {lab=t1}
C {lab_pin.sym} 60 970 0 1 {name=l232 sig_type=std_logic lab=t1}
N 20 1000 60 1000 {lab=vdd}
C {lab_pin.sym} 60 1000 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=Mx0_2an
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 220 970 260 970 {lab=mux0_1}
C {lab_pin.sym} 260 970 0 1 {name=l234 sig_type=std_logic lab=mux0_1}
N 180 1000 140 1000 {lab=trim0b}
C {lab_pin.sym} 140 1000 0 0 {name=l235 sig_type=std_logic lab=trim0b}
N 220 1030 260 1030 {lab=t2}
C {lab_pin.sym} 260 1030 0 1 {name=l236 sig_type=std_logic lab=t2}
N 220 1000 260 1000 {lab=vss}
C {lab_pin.sym} 260 1000 0 1 {name=l237 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=Mx0_2ap
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 1030 460 1030 {lab=mux0_1}
C {lab_pin.sym} 460 1030 0 1 {name=l238 sig_type=std_logic lab=mux0_1}
N 380 1000 340 1000 {lab=trim0}
C {lab_pin.sym} 340 1000 0 0 {name=l239 sig_type=std_logic lab=trim0}
N 420 970 460 970 {lab=t2}
C {lab_pin.sym} 460 970 0 1 {name=l240 sig_type=std_logic lab=t2}
N 420 1000 460 1000 {lab=vdd}
C {lab_pin.sym} 460 1000 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=Mx0_2bn
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 970 660 970 {lab=mux0_1}
C {lab_pin.sym} 660 970 0 1 {name=l242 sig_type=std_logic lab=mux0_1}
N 580 1000 540 1000 {lab=trim0}
C {lab_pin.sym} 540 1000 0 0 {name=l243 sig_type=std_logic lab=trim0}
N 620 1030 660 1030 {lab=t3}
C {lab_pin.sym} 660 1030 0 1 {name=l244 sig_type=std_logic lab=t3}
N 620 1000 660 1000 {lab=vss}
C {lab_pin.sym} 660 1000 0 1 {name=l245 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=Mx0_2bp
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 1030 860 1030 {lab=mux0_1}
C {lab_pin.sym} 860 1030 0 1 {name=l246 sig_type=std_logic lab=mux0_1}
N 780 1000 740 1000 {lab=trim0b}
C {lab_pin.sym} 740 1000 0 0 {name=l247 sig_type=std_logic lab=trim0b}
N 820 970 860 970 {lab=t3}
C {lab_pin.sym} 860 970 0 1 {name=l248 sig_type=std_logic lab=t3}
N 820 1000 860 1000 {lab=vdd}
C {lab_pin.sym} 860 1000 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=Mx0_4an
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 970 1060 970 {lab=mux0_2}
C {lab_pin.sym} 1060 970 0 1 {name=l250 sig_type=std_logic lab=mux0_2}
N 980 1000 940 1000 {lab=trim0b}
C {lab_pin.sym} 940 1000 0 0 {name=l251 sig_type=std_logic lab=trim0b}
N 1020 1030 1060 1030 {lab=t4}
C {lab_pin.sym} 1060 1030 0 1 {name=l252 sig_type=std_logic lab=t4}
N 1020 1000 1060 1000 {lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l253 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=Mx0_4ap
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 1030 1260 1030 {lab=mux0_2}
C {lab_pin.sym} 1260 1030 0 1 {name=l254 sig_type=std_logic lab=mux0_2}
N 1180 1000 1140 1000 {lab=trim0}
C {lab_pin.sym} 1140 1000 0 0 {name=l255 sig_type=std_logic lab=trim0}
N 1220 970 1260 970 {lab=t4}
C {lab_pin.sym} 1260 970 0 1 {name=l256 sig_type=std_logic lab=t4}
N 1220 1000 1260 1000 {lab=vdd}
C {lab_pin.sym} 1260 1000 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=Mx0_4bn
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 970 1460 970 {lab=mux0_2}
C {lab_pin.sym} 1460 970 0 1 {name=l258 sig_type=std_logic lab=mux0_2}
N 1380 1000 1340 1000 {lab=trim0}
C {lab_pin.sym} 1340 1000 0 0 {name=l259 sig_type=std_logic lab=trim0}
N 1420 1030 1460 1030 {lab=t5}
C {lab_pin.sym} 1460 1030 0 1 {name=l260 sig_type=std_logic lab=t5}
N 1420 1000 1460 1000 {lab=vss}
C {lab_pin.sym} 1460 1000 0 1 {name=l261 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=Mx0_4bp
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1620 1030 1660 1030 {lab=mux0_2}
C {lab_pin.sym} 1660 1030 0 1 {name=l262 sig_type=std_logic lab=mux0_2}
N 1580 1000 1540 1000 {lab=trim0b}
C {lab_pin.sym} 1540 1000 0 0 {name=l263 sig_type=std_logic lab=trim0b}
N 1620 970 1660 970 {lab=t5}
C {lab_pin.sym} 1660 970 0 1 {name=l264 sig_type=std_logic lab=t5}
N 1620 1000 1660 1000 {lab=vdd}
C {lab_pin.sym} 1660 1000 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=Mx0_6an
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 970 1860 970 {lab=mux0_3}
C {lab_pin.sym} 1860 970 0 1 {name=l266 sig_type=std_logic lab=mux0_3}
N 1780 1000 1740 1000 {lab=trim0b}
C {lab_pin.sym} 1740 1000 0 0 {name=l267 sig_type=std_logic lab=trim0b}
N 1820 1030 1860 1030 {lab=t6}
C {lab_pin.sym} 1860 1030 0 1 {name=l268 sig_type=std_logic lab=t6}
N 1820 1000 1860 1000 {lab=vss}
C {lab_pin.sym} 1860 1000 0 1 {name=l269 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=Mx0_6ap
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2020 1030 2060 1030 {lab=mux0_3}
C {lab_pin.sym} 2060 1030 0 1 {name=l270 sig_type=std_logic lab=mux0_3}
N 1980 1000 1940 1000 {lab=trim0}
C {lab_pin.sym} 1940 1000 0 0 {name=l271 sig_type=std_logic lab=trim0}
N 2020 970 2060 970 {lab=t6}
C {lab_pin.sym} 2060 970 0 1 {name=l272 sig_type=std_logic lab=t6}
N 2020 1000 2060 1000 {lab=vdd}
C {lab_pin.sym} 2060 1000 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=Mx0_6bn
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 970 2260 970 {lab=mux0_3}
C {lab_pin.sym} 2260 970 0 1 {name=l274 sig_type=std_logic lab=mux0_3}
N 2180 1000 2140 1000 {lab=trim0}
C {lab_pin.sym} 2140 1000 0 0 {name=l275 sig_type=std_logic lab=trim0}
N 2220 1030 2260 1030 {lab=t7}
C {lab_pin.sym} 2260 1030 0 1 {name=l276 sig_type=std_logic lab=t7}
N 2220 1000 2260 1000 {lab=vss}
C {lab_pin.sym} 2260 1000 0 1 {name=l277 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mx0_6bp
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 1230 60 1230 {lab=mux0_3}
C {lab_pin.sym} 60 1230 0 1 {name=l278 sig_type=std_logic lab=mux0_3}
N -20 1200 -60 1200 {lab=trim0b}
C {lab_pin.sym} -60 1200 0 0 {name=l279 sig_type=std_logic lab=trim0b}
N 20 1170 60 1170 {lab=t7}
C {lab_pin.sym} 60 1170 0 1 {name=l280 sig_type=std_logic lab=t7}
N 20 1200 60 1200 {lab=vdd}
C {lab_pin.sym} 60 1200 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=Mx1_0an
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 220 1170 260 1170 {lab=mux1_0}
C {lab_pin.sym} 260 1170 0 1 {name=l282 sig_type=std_logic lab=mux1_0}
N 180 1200 140 1200 {lab=trim1b}
C {lab_pin.sym} 140 1200 0 0 {name=l283 sig_type=std_logic lab=trim1b}
N 220 1230 260 1230 {lab=mux0_0}
C {lab_pin.sym} 260 1230 0 1 {name=l284 sig_type=std_logic lab=mux0_0}
N 220 1200 260 1200 {lab=vss}
C {lab_pin.sym} 260 1200 0 1 {name=l285 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mx1_0ap
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 1230 460 1230 {lab=mux1_0}
C {lab_pin.sym} 460 1230 0 1 {name=l286 sig_type=std_logic lab=mux1_0}
N 380 1200 340 1200 {lab=trim1}
C {lab_pin.sym} 340 1200 0 0 {name=l287 sig_type=std_logic lab=trim1}
N 420 1170 460 1170 {lab=mux0_0}
C {lab_pin.sym} 460 1170 0 1 {name=l288 sig_type=std_logic lab=mux0_0}
N 420 1200 460 1200 {lab=vdd}
C {lab_pin.sym} 460 1200 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=Mx1_0bn
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 1170 660 1170 {lab=mux1_0}
C {lab_pin.sym} 660 1170 0 1 {name=l290 sig_type=std_logic lab=mux1_0}
N 580 1200 540 1200 {lab=trim1}
C {lab_pin.sym} 540 1200 0 0 {name=l291 sig_type=std_logic lab=trim1}
N 620 1230 660 1230 {lab=mux0_1}
C {lab_pin.sym} 660 1230 0 1 {name=l292 sig_type=std_logic lab=mux0_1}
N 620 1200 660 1200 {lab=vss}
C {lab_pin.sym} 660 1200 0 1 {name=l293 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Mx1_0bp
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 1230 860 1230 {lab=mux1_0}
C {lab_pin.sym} 860 1230 0 1 {name=l294 sig_type=std_logic lab=mux1_0}
N 780 1200 740 1200 {lab=trim1b}
C {lab_pin.sym} 740 1200 0 0 {name=l295 sig_type=std_logic lab=trim1b}
N 820 1170 860 1170 {lab=mux0_1}
C {lab_pin.sym} 860 1170 0 1 {name=l296 sig_type=std_logic lab=mux0_1}
N 820 1200 860 1200 {lab=vdd}
C {lab_pin.sym} 860 1200 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=Mx1_2an
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 1170 1060 1170 {lab=mux1_1}
C {lab_pin.sym} 1060 1170 0 1 {name=l298 sig_type=std_logic lab=mux1_1}
N 980 1200 940 1200 {lab=trim1b}
C {lab_pin.sym} 940 1200 0 0 {name=l299 sig_type=std_logic lab=trim1b}
N 1020 1230 1060 1230 {lab=mux0_2}
C {lab_pin.sym} 1060 1230 0 1 {name=l300 sig_type=std_logic lab=mux0_2}
N 1020 1200 1060 1200 {lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l301 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=Mx1_2ap
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 1230 1260 1230 {lab=mux1_1}
C {lab_pin.sym} 1260 1230 0 1 {name=l302 sig_type=std_logic lab=mux1_1}
N 1180 1200 1140 1200 {lab=trim1}
C {lab_pin.sym} 1140 1200 0 0 {name=l303 sig_type=std_logic lab=trim1}
N 1220 1170 1260 1170 {lab=mux0_2}
C {lab_pin.sym} 1260 1170 0 1 {name=l304 sig_type=std_logic lab=mux0_2}
N 1220 1200 1260 1200 {lab=vdd}
C {lab_pin.sym} 1260 1200 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=Mx1_2bn
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 1170 1460 1170 {lab=mux1_1}
C {lab_pin.sym} 1460 1170 0 1 {name=l306 sig_type=std_logic lab=mux1_1}
N 1380 1200 1340 1200 {lab=trim1}
C {lab_pin.sym} 1340 1200 0 0 {name=l307 sig_type=std_logic lab=trim1}
N 1420 1230 1460 1230 {lab=mux0_3}
C {lab_pin.sym} 1460 1230 0 1 {name=l308 sig_type=std_logic lab=mux0_3}
N 1420 1200 1460 1200 {lab=vss}
C {lab_pin.sym} 1460 1200 0 1 {name=l309 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Mx1_2bp
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1620 1230 1660 1230 {lab=mux1_1}
C {lab_pin.sym} 1660 1230 0 1 {name=l310 sig_type=std_logic lab=mux1_1}
N 1580 1200 1540 1200 {lab=trim1b}
C {lab_pin.sym} 1540 1200 0 0 {name=l311 sig_type=std_logic lab=trim1b}
N 1620 1170 1660 1170 {lab=mux0_3}
C {lab_pin.sym} 1660 1170 0 1 {name=l312 sig_type=std_logic lab=mux0_3}
N 1620 1200 1660 1200 {lab=vdd}
C {lab_pin.sym} 1660 1200 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=Mx2_0an
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 1170 1860 1170 {lab=vwn}
C {lab_pin.sym} 1860 1170 0 1 {name=l314 sig_type=std_logic lab=vwn}
N 1780 1200 1740 1200 {lab=trim2b}
C {lab_pin.sym} 1740 1200 0 0 {name=l315 sig_type=std_logic lab=trim2b}
N 1820 1230 1860 1230 {lab=mux1_0}
C {lab_pin.sym} 1860 1230 0 1 {name=l316 sig_type=std_logic lab=mux1_0}
N 1820 1200 1860 1200 {lab=vss}
C {lab_pin.sym} 1860 1200 0 1 {name=l317 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=Mx2_0ap
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2020 1230 2060 1230 {lab=vwn}
C {lab_pin.sym} 2060 1230 0 1 {name=l318 sig_type=std_logic lab=vwn}
N 1980 1200 1940 1200 {lab=trim2}
C {lab_pin.sym} 1940 1200 0 0 {name=l319 sig_type=std_logic lab=trim2}
N 2020 1170 2060 1170 {lab=mux1_0}
C {lab_pin.sym} 2060 1170 0 1 {name=l320 sig_type=std_logic lab=mux1_0}
N 2020 1200 2060 1200 {lab=vdd}
C {lab_pin.sym} 2060 1200 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=Mx2_0bn
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 1170 2260 1170 {lab=vwn}
C {lab_pin.sym} 2260 1170 0 1 {name=l322 sig_type=std_logic lab=vwn}
N 2180 1200 2140 1200 {lab=trim2}
C {lab_pin.sym} 2140 1200 0 0 {name=l323 sig_type=std_logic lab=trim2}
N 2220 1230 2260 1230 {lab=mux1_1}
C {lab_pin.sym} 2260 1230 0 1 {name=l324 sig_type=std_logic lab=mux1_1}
N 2220 1200 2260 1200 {lab=vss}
C {lab_pin.sym} 2260 1200 0 1 {name=l325 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=Mx2_0bp
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 1430 60 1430 {lab=vwn}
C {lab_pin.sym} 60 1430 0 1 {name=l326 sig_type=std_logic lab=vwn}
N -20 1400 -60 1400 {lab=trim2b}
C {lab_pin.sym} -60 1400 0 0 {name=l327 sig_type=std_logic lab=trim2b}
N 20 1370 60 1370 {lab=mux1_1}
C {lab_pin.sym} 60 1370 0 1 {name=l328 sig_type=std_logic lab=mux1_1}
N 20 1400 60 1400 {lab=vdd}
C {lab_pin.sym} 60 1400 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=Ms1
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 220 1370 260 1370 {lab=sdiode}
C {lab_pin.sym} 260 1370 0 1 {name=l330 sig_type=std_logic lab=sdiode}
N 180 1400 140 1400 {lab=vrep}
C {lab_pin.sym} 140 1400 0 0 {name=l331 sig_type=std_logic lab=vrep}
N 220 1430 260 1430 {lab=stail}
C {lab_pin.sym} 260 1430 0 1 {name=l332 sig_type=std_logic lab=stail}
N 220 1400 260 1400 {lab=vss}
C {lab_pin.sym} 260 1400 0 1 {name=l333 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=Ms2
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 1370 460 1370 {lab=vwp}
C {lab_pin.sym} 460 1370 0 1 {name=l334 sig_type=std_logic lab=vwp}
N 380 1400 340 1400 {lab=vcm}
C {lab_pin.sym} 340 1400 0 0 {name=l335 sig_type=std_logic lab=vcm}
N 420 1430 460 1430 {lab=stail}
C {lab_pin.sym} 460 1430 0 1 {name=l336 sig_type=std_logic lab=stail}
N 420 1400 460 1400 {lab=vss}
C {lab_pin.sym} 460 1400 0 1 {name=l337 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=Ms3
L=2
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 1430 660 1430 {lab=sdiode}
C {lab_pin.sym} 660 1430 0 1 {name=l338 sig_type=std_logic lab=sdiode}
N 580 1400 540 1400 {lab=sdiode}
C {lab_pin.sym} 540 1400 0 0 {name=l339 sig_type=std_logic lab=sdiode}
N 620 1370 660 1370 {lab=vdd}
C {lab_pin.sym} 660 1370 0 1 {name=l340 sig_type=std_logic lab=vdd}
N 620 1400 660 1400 {lab=vdd}
C {lab_pin.sym} 660 1400 0 1 {name=l341 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=Ms4
L=2
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 820 1430 860 1430 {lab=vwp}
C {lab_pin.sym} 860 1430 0 1 {name=l342 sig_type=std_logic lab=vwp}
N 780 1400 740 1400 {lab=sdiode}
C {lab_pin.sym} 740 1400 0 0 {name=l343 sig_type=std_logic lab=sdiode}
N 820 1370 860 1370 {lab=vdd}
C {lab_pin.sym} 860 1370 0 1 {name=l344 sig_type=std_logic lab=vdd}
N 820 1400 860 1400 {lab=vdd}
C {lab_pin.sym} 860 1400 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=Ms5
L=4
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 1370 1060 1370 {lab=stail}
C {lab_pin.sym} 1060 1370 0 1 {name=l346 sig_type=std_logic lab=stail}
N 980 1400 940 1400 {lab=vb5n}
C {lab_pin.sym} 940 1400 0 0 {name=l347 sig_type=std_logic lab=vb5n}
N 1020 1430 1060 1430 {lab=vss}
C {lab_pin.sym} 1060 1430 0 1 {name=l348 sig_type=std_logic lab=vss}
N 1020 1400 1060 1400 {lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=l349 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=Mcvbn
L=12
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 1430 1260 1430 {lab=vdd}
C {lab_pin.sym} 1260 1430 0 1 {name=l350 sig_type=std_logic lab=vdd}
N 1180 1400 1140 1400 {lab=vbn}
C {lab_pin.sym} 1140 1400 0 0 {name=l351 sig_type=std_logic lab=vbn}
N 1220 1370 1260 1370 {lab=vdd}
C {lab_pin.sym} 1260 1370 0 1 {name=l352 sig_type=std_logic lab=vdd}
N 1220 1400 1260 1400 {lab=vdd}
C {lab_pin.sym} 1260 1400 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=Mcvb5n
L=6
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1420 1430 1460 1430 {lab=vdd}
C {lab_pin.sym} 1460 1430 0 1 {name=l354 sig_type=std_logic lab=vdd}
N 1380 1400 1340 1400 {lab=vb5n}
C {lab_pin.sym} 1340 1400 0 0 {name=l355 sig_type=std_logic lab=vb5n}
N 1420 1370 1460 1370 {lab=vdd}
C {lab_pin.sym} 1460 1370 0 1 {name=l356 sig_type=std_logic lab=vdd}
N 1420 1400 1460 1400 {lab=vdd}
C {lab_pin.sym} 1460 1400 0 1 {name=l357 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=Mcvwn
L=12
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1620 1430 1660 1430 {lab=vdd}
C {lab_pin.sym} 1660 1430 0 1 {name=l358 sig_type=std_logic lab=vdd}
N 1580 1400 1540 1400 {lab=vwn}
C {lab_pin.sym} 1540 1400 0 0 {name=l359 sig_type=std_logic lab=vwn}
N 1620 1370 1660 1370 {lab=vdd}
C {lab_pin.sym} 1660 1370 0 1 {name=l360 sig_type=std_logic lab=vdd}
N 1620 1400 1660 1400 {lab=vdd}
C {lab_pin.sym} 1660 1400 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=Mcvwp
L=12
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 1370 1860 1370 {lab=vss}
C {lab_pin.sym} 1860 1370 0 1 {name=l362 sig_type=std_logic lab=vss}
N 1780 1400 1740 1400 {lab=vwp}
C {lab_pin.sym} 1740 1400 0 0 {name=l363 sig_type=std_logic lab=vwp}
N 1820 1430 1860 1430 {lab=vss}
C {lab_pin.sym} 1860 1430 0 1 {name=l364 sig_type=std_logic lab=vss}
N 1820 1400 1860 1400 {lab=vss}
C {lab_pin.sym} 1860 1400 0 1 {name=l365 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=Mcrep
L=6
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2020 1370 2060 1370 {lab=vss}
C {lab_pin.sym} 2060 1370 0 1 {name=l366 sig_type=std_logic lab=vss}
N 1980 1400 1940 1400 {lab=vrep}
C {lab_pin.sym} 1940 1400 0 0 {name=l367 sig_type=std_logic lab=vrep}
N 2020 1430 2060 1430 {lab=vss}
C {lab_pin.sym} 2060 1430 0 1 {name=l368 sig_type=std_logic lab=vss}
N 2020 1400 2060 1400 {lab=vss}
C {lab_pin.sym} 2060 1400 0 1 {name=l369 sig_type=std_logic lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {opin.sym} -400 40 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=irep}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
