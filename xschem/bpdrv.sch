v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=in}
C {devices/ipin.sym} -400 -370 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 -340 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -310 0 0 {name=p3 lab=vrefp}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vrefn}
C {devices/iopin.sym} -400 -250 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=binp L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=binn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=be1p L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=be1n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l13 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 180 120 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 120 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=be2p L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 sig_type=std_logic lab=enbuf}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=be2n L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l21 sig_type=std_logic lab=enbuf}
C {devices/lab_pin.sym} 380 120 0 0 {name=l22 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 150 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=outpd L=0.15 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l25 sig_type=std_logic lab=midp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l27 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 720 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=outpe L=0.15 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l30 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 720 -190 0 0 {name=l31 sig_type=std_logic lab=midp}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=outne L=0.15 W=6 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=enbuf}
C {devices/lab_pin.sym} 920 30 0 0 {name=l35 sig_type=std_logic lab=midn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=outnd L=0.15 W=6 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l37 sig_type=std_logic lab=midn}
C {devices/lab_pin.sym} 880 160 0 0 {name=l38 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 920 190 0 0 {name=l39 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 920 160 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Stacked tri-state stage on the reference rails, sized for the 128-unit groups at ss, 1.7 V, 85 C (tau near 1.5 ns). Every group uses the same cell, so one instance drives each bottom plate.} 1000 -120 0 0 0.25 0.25 {}
T {Gates swing 0 to VDD, so an off device sees -0.4 V (NMOS) or +0.4 V (PMOS) and leaks little when tri-stated.} 1000 -90 0 0 0.25 0.25 {}
T {PMOS well on VDD so a bottom plate above VREFP never forward-biases it.} 1000 -60 0 0 0.25 0.25 {}
