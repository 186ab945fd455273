v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=smp}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=bp16}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=bp15}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=bp14}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=bp13}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=bp12}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=bp11}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=bp10}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=bp9}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=bp8}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=bp7}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=bp6}
C {devices/iopin.sym} -400 -340 0 0 {name=p14 lab=bp5}
C {devices/iopin.sym} -400 -320 0 0 {name=p15 lab=bp4}
C {devices/iopin.sym} -400 -300 0 0 {name=p16 lab=bp3}
C {devices/iopin.sym} -400 -280 0 0 {name=p17 lab=bp2}
C {devices/iopin.sym} -400 -260 0 0 {name=p18 lab=bp1}
C {devices/iopin.sym} -400 -240 0 0 {name=p19 lab=bp0}
C {devices/iopin.sym} -400 -200 0 0 {name=p20 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p21 lab=vss}
T {Input buffer} -100 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -600 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -630 0 0 {name=l22 sig_type=std_logic lab=smpx}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l23 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} -80 -570 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -500 0 0 {name=MB2 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l26 sig_type=std_logic lab=smpx}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l27 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=MB3 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l30 sig_type=std_logic lab=smpy}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l31 sig_type=std_logic lab=smpx}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -600 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MB4 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l34 sig_type=std_logic lab=smpy}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l35 sig_type=std_logic lab=smpx}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {smpx (hold) leads on the rising edge of smp, so the gate and cb are released before the kick.} -100 -430 0 0 0.25 0.25 {}
T {Boost capacitor and its charge path} 400 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=CBA model=cap_mim_m3_1 W=24 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -550 0 0 {name=l38b sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 400 -490 0 0 {name=l39b sig_type=std_logic lab=cb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -520 0 0 {name=CBB model=cap_mim_m3_1 W=24 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l38 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l39 sig_type=std_logic lab=cb}
T {Two halves of 24 x 12 um, about 1.3 pF, placed P N N P with the other side. The gate rises 0.94 VDD above vin on the schematic and 0.86 to 0.89 VDD on the extracted front end, whose boosted gate carries 50 to 62 fF of route (boost bench, three corners).} 430 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MCT L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l40 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l41 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l43 sig_type=std_logic lab=ct}
T {recharges CB during hold and reset; gate on g, body on ct, so it is off while boosted} 740 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=MCB L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l44 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l45 sig_type=std_logic lab=smpx}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l47 sig_type=std_logic lab=vss}
T {Boosted gate} 400 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MTOP L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l48 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l49 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l50 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l51 sig_type=std_logic lab=ct}
T {charges the gate node, about 80 fF} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MIN L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l52 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l53 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l54 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l55 sig_type=std_logic lab=vss}
T {follows vin onto cb} 740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPG L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l56 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l57 sig_type=std_logic lab=smpy}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MKICK L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l60 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l61 sig_type=std_logic lab=smpy}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l62 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l63 sig_type=std_logic lab=vss}
T {starts the boost from cb at 0 V} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MPGB L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l64 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l65 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l66 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l67 sig_type=std_logic lab=vss}
T {keeps pg at vin once the gate is up} 940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MOFF1 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 0 {name=l68 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 380 50 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 80 0 0 {name=l70 sig_type=std_logic lab=goff}
C {devices/lab_pin.sym} 420 50 0 0 {name=l71 sig_type=std_logic lab=vss}
T {cascode keeps Vgd and Vds of MOFF2 below VDD} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MOFF2 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 20 0 0 {name=l72 sig_type=std_logic lab=goff}
C {devices/lab_pin.sym} 680 50 0 0 {name=l73 sig_type=std_logic lab=smpx}
C {devices/lab_pin.sym} 720 80 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 50 0 0 {name=l75 sig_type=std_logic lab=vss}
T {Switch segments, W in proportion to the group down to 0.84 um. Every segment has two fingers or more, so the layout can split it about the centre line.} 1200 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=MS16 L=0.15 W=8 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l76 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l77 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l78 sig_type=std_logic lab=bp16}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l79 sig_type=std_logic lab=vss}
T {128 units} 1240 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -490 0 0 {name=MS15 L=0.15 W=8 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -520 0 0 {name=l80 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 -490 0 0 {name=l81 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 -460 0 0 {name=l82 sig_type=std_logic lab=bp15}
C {devices/lab_pin.sym} 1220 -490 0 0 {name=l83 sig_type=std_logic lab=vss}
T {128 units} 1240 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -380 0 0 {name=MS14 L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l84 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 -380 0 0 {name=l85 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l86 sig_type=std_logic lab=bp14}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l87 sig_type=std_logic lab=vss}
T {64 units} 1240 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -270 0 0 {name=MS13 L=0.15 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l88 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 -270 0 0 {name=l89 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l90 sig_type=std_logic lab=bp13}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l91 sig_type=std_logic lab=vss}
T {64 units} 1240 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=MS12 L=0.15 W=2 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -190 0 0 {name=l92 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l93 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l94 sig_type=std_logic lab=bp12}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l95 sig_type=std_logic lab=vss}
T {32 units} 1240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=MS11 L=0.15 W=2 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l96 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l97 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l98 sig_type=std_logic lab=bp11}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l99 sig_type=std_logic lab=vss}
T {32 units} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MS10 L=0.15 W=1 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l100 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l101 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l102 sig_type=std_logic lab=bp10}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l103 sig_type=std_logic lab=vss}
T {16 units} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 170 0 0 {name=MS9 L=0.15 W=1 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l104 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l105 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l106 sig_type=std_logic lab=bp9}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l107 sig_type=std_logic lab=vss}
T {16 units} 1240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=MS8 L=0.15 W=0.84 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l108 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l109 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 310 0 0 {name=l110 sig_type=std_logic lab=bp8}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l111 sig_type=std_logic lab=vss}
T {8 units, at 0.84 um a time constant 1.7 x shorter than the rest} 1240 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -600 0 0 {name=MS7 L=0.15 W=0.84 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l112 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l113 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l114 sig_type=std_logic lab=bp7}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l115 sig_type=std_logic lab=vss}
T {8 units, at 0.84 um a time constant 1.7 x shorter than the rest} 1640 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -490 0 0 {name=MS6 L=0.15 W=0.84 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -520 0 0 {name=l116 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1580 -490 0 0 {name=l117 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1620 -460 0 0 {name=l118 sig_type=std_logic lab=bp6}
C {devices/lab_pin.sym} 1620 -490 0 0 {name=l119 sig_type=std_logic lab=vss}
T {4 units, at 0.84 um a time constant 3.4 x shorter than the rest} 1640 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -380 0 0 {name=MS5 L=0.15 W=0.84 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -410 0 0 {name=l120 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1580 -380 0 0 {name=l121 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l122 sig_type=std_logic lab=bp5}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l123 sig_type=std_logic lab=vss}
T {4 units, at 0.84 um a time constant 3.4 x shorter than the rest} 1640 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -270 0 0 {name=MS4 L=0.15 W=0.84 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l124 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1580 -270 0 0 {name=l125 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=l126 sig_type=std_logic lab=bp4}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l127 sig_type=std_logic lab=vss}
T {2 units, at 0.84 um a time constant 6.7 x shorter than the rest} 1640 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=MS3 L=0.15 W=0.84 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -190 0 0 {name=l128 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l129 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l130 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 1620 -160 0 0 {name=l131 sig_type=std_logic lab=vss}
T {2 units, at 0.84 um a time constant 6.7 x shorter than the rest} 1640 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=MS2 L=0.15 W=0.84 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l132 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l133 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l134 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l135 sig_type=std_logic lab=vss}
T {1 unit, at 0.84 um a time constant 13 x shorter than the rest} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=MS1 L=0.15 W=0.84 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l136 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l137 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l138 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l139 sig_type=std_logic lab=vss}
T {1 unit, at 0.84 um a time constant 13 x shorter than the rest} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 170 0 0 {name=MS0 L=0.15 W=0.84 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 140 0 0 {name=l140 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l141 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l142 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l143 sig_type=std_logic lab=vss}
T {2 units, at 0.84 um a time constant 6.7 x shorter than the rest} 1640 160 0 0 0.2 0.2 {}
