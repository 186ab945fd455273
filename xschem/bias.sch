v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -100 0 0 {name=p0 lab=vbn}
C {devices/iopin.sym} -300 -70 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=0.35 L=320 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l0 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=vss}
T {About 3.4 uA at tt. The preamp loads are the same poly, so their IR drop tracks the resistor corner.} 60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 50 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 80 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 50 0 0 {name=l6 sig_type=std_logic lab=vss}
T {diode, L = 1 for matching} 60 40 0 0 0.25 0.25 {}
