v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -100 0 0 {name=p0 lab=vbn}
C {devices/ipin.sym} -300 -130 0 0 {name=p3 lab=aen}
C {devices/iopin.sym} -300 -70 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1[15:0] W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l0 sig_type=std_logic lab=rtop,rseg[14:0]}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l1 sig_type=std_logic lab=rseg[14:0],vbn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=vss}
T {About 3.4 uA at tt. The preamp loads are the same poly, so their IR drop tracks the resistor corner.} 60 -110 0 0 0.25 0.25 {}
T {16 segments in series, as drawn beside the loads. Each segment's heads add about 1 kohm, so 19.1 um segments give the 319 kohm of one 320 um bar.} 60 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 50 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 80 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 50 0 0 {name=l6 sig_type=std_logic lab=vss}
T {diode, L = 1 for matching} 60 40 0 0 0.25 0.25 {}
T {power-down} 300 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l101 sig_type=std_logic lab=aen}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l103 sig_type=std_logic lab=aenb}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {aen inverter} 280 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.58 nrs=0.58 model=nfet_01v8 spiceprefix=X}
T {half of M2, a static node} 280 35 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 0 0 0 {name=l105 sig_type=std_logic lab=aen}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l106 sig_type=std_logic lab=aenb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l109 sig_type=std_logic lab=aenb}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l111 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {about 1 kohm on, 0.4 % of R1} 480 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 L=0.5 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.58 nrs=0.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l113 sig_type=std_logic lab=aenb}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l116 sig_type=std_logic lab=vss}
T {holds the tail off while R1 is open} 480 35 0 0 0.15 0.15 {}
