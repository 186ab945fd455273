v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 -170 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -400 -140 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -400 -110 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -50 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -20 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 -250 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -280 0 0 {name=l0 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -220 0 0 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l2 sig_type=std_logic lab=vss}
T {About 20 kohm. The drop of 0.45 V keeps the latch pair near 1.3 V and sets gain 8 to 9.5.} -40 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 -250 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {as R1, the same poly as the bias resistor so the drop tracks it} 180 -215 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l4 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 -100 0 0 {name=M1 L=0.3 W=52 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.005577 nrs=0.005577 model=nfet_01v8 spiceprefix=X}
T {L = 0.3 for lower offset than minimum length, four fingers for a common-centroid split} -140 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l6 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -140 -100 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
T {Weak inversion for gm/Id. Wider lowers noise but loses bandwidth to Cgd at ss, 85 C.} -60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -100 0 0 {name=M2 L=0.3 W=52 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.005577 nrs=0.005577 model=nfet_01v8 spiceprefix=X}
T {as M1} 160 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l10 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 30 50 0 0 {name=M3 L=1 W=28 nf=14 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.01036 nrs=0.01036 model=nfet_01v8 spiceprefix=X}
T {L = 1 as the bias diode, so the mirror ratio holds} 10 85 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 50 20 0 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 10 50 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 50 80 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 50 0 0 {name=l17 sig_type=std_logic lab=vss}
T {tail, 14 x bias, about 45 uA at tt} 90 40 0 0 0.25 0.25 {}
