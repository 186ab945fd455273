v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=up}
C {devices/ipin.sym} -400 -370 0 0 {name=p1 lab=dn}
C {devices/ipin.sym} -400 -340 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 -310 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vrefp}
C {devices/iopin.sym} -400 -250 0 0 {name=p5 lab=vrefn}
C {devices/iopin.sym} -400 -220 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -400 -190 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=bu1p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum input buffer, one small gate on each logic net} -20 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=bu1n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of bu1p} -20 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=bu2p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as bu1p} 180 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 sig_type=std_logic lab=upbuf}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=bu2n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as bu1n} 180 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 90 0 0 {name=l13 sig_type=std_logic lab=upbuf}
C {devices/lab_pin.sym} 180 120 0 0 {name=l14 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 220 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 120 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=bd1p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as bu1p} 380 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=bd1n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as bu1n} 380 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 90 0 0 {name=l21 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 380 120 0 0 {name=l22 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 420 150 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=bd2p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as bu1p} 3380 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l25 sig_type=std_logic lab=dnbuf}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l26 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 120 0 0 {name=bd2n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as bu1n} 3380 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3420 90 0 0 {name=l29 sig_type=std_logic lab=dnbuf}
C {devices/lab_pin.sym} 3380 120 0 0 {name=l30 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 3420 150 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 120 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=be1p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as bu1p} 580 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 30 0 0 {name=l33 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=be1n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as bu1n} 580 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 90 0 0 {name=l37 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 120 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 150 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 120 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=be2p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as bu1p} 780 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 30 0 0 {name=l41 sig_type=std_logic lab=enbuf}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=be2n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as bu1n} 780 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 90 0 0 {name=l45 sig_type=std_logic lab=enbuf}
C {devices/lab_pin.sym} 780 120 0 0 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 150 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 120 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=gpa L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND of en and up drives the VREFP device} 980 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l49 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 sig_type=std_logic lab=enbuf}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=gpb L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as gpa} 1180 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l53 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l54 sig_type=std_logic lab=upbuf}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=gna L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series pair at 0.84 um, twice the single NMOS} 980 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l57 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 980 120 0 0 {name=l58 sig_type=std_logic lab=enbuf}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l59 sig_type=std_logic lab=gpm}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=gnb L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as gna} 980 275 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l61 sig_type=std_logic lab=gpm}
C {devices/lab_pin.sym} 980 240 0 0 {name=l62 sig_type=std_logic lab=upbuf}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=gpc L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR of enb and dnb drives the VREFN device; series PMOS at 0.84 um} 1380 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l65 sig_type=std_logic lab=gnm}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l66 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 120 0 0 {name=gpd L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as gpc} 1380 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l69 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l70 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l71 sig_type=std_logic lab=gnm}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=gnc L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as bu1n} 1380 275 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l73 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l74 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=gnd L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as bu1n} 1580 275 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l77 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l78 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=spa L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three PMOS in series at 1.5 x minimum, so sel rises as fast as it falls} 1780 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l81 sig_type=std_logic lab=sm1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l82 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 120 0 0 {name=spb L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as spa} 1780 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l85 sig_type=std_logic lab=sm2}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l86 sig_type=std_logic lab=upbuf}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l87 sig_type=std_logic lab=sm1}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=spc L=0.15 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as spa} 1780 275 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l89 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l90 sig_type=std_logic lab=dnbuf}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l91 sig_type=std_logic lab=sm2}
C {devices/lab_pin.sym} 1820 240 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=sna L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sel high only with en high and up = dn = 0} 1980 275 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 210 0 0 {name=l93 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l94 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 240 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 240 0 0 {name=snb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as sna} 2180 275 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 210 0 0 {name=l97 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l98 sig_type=std_logic lab=upbuf}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=snc L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as sna} 2380 275 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l101 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l102 sig_type=std_logic lab=dnbuf}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 240 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=bsp L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {selb for the PMOS of the VCM gate} 2580 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l105 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l106 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 120 0 0 {name=bsn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of bsp} 2580 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 90 0 0 {name=l109 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 2580 120 0 0 {name=l110 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 120 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=outp L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum width: 2 units and their route settle with a tau well under 1 ns} 2880 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l113 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l114 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l115 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 120 0 0 {name=outn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {from VREFN the NMOS has 1.3 V of drive, so half the PMOS width settles alike} 2880 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2920 90 0 0 {name=l117 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2880 120 0 0 {name=l118 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2920 150 0 0 {name=l119 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2920 120 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 120 0 0 {name=tgn L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {VCM gate, both halves conduct at 0.9 V; 4 um so bp0 and its strap settle to VCM within 29 ns of den at ss_cold} 3080 155 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3120 90 0 0 {name=l121 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3080 120 0 0 {name=l122 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 3120 150 0 0 {name=l123 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3120 120 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=tgp L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice tgn for equal on-resistance} 3080 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l125 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l126 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l127 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {Two units (18.5 fF) only. The VCM gate must stay off with en low, so it never fights the input switch while tracking.} 3000 -80 0 0 0.25 0.25 {}
