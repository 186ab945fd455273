v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vtp}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vtn}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 -520 0 0 {name=p4 lab=smpt}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -460 0 0 {name=p6 lab=vss}
T {Input buffer} -100 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -600 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -630 0 0 {name=l7 sig_type=std_logic lab=smptx}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l8 sig_type=std_logic lab=smpt}
C {devices/lab_pin.sym} -80 -570 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -500 0 0 {name=MB2 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l11 sig_type=std_logic lab=smptx}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l12 sig_type=std_logic lab=smpt}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l15 sig_type=std_logic lab=smpty}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l16 sig_type=std_logic lab=smptx}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -600 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MB4 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l19 sig_type=std_logic lab=smpty}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l20 sig_type=std_logic lab=smptx}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {Boosted gate, as in bootsw with VCM as its input} 400 -720 0 0 0.25 0.25 {}
T {A transmission gate at VCM has so little overdrive at 1.7 V that its resistance follows the supply, and the ripple then moves the sampling delay.} 400 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=CB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l23 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l24 sig_type=std_logic lab=cb}
T {16 x 16 um, about 0.6 pF, 8 x the gate node} 430 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MCT L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l25 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l26 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l28 sig_type=std_logic lab=ct}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=MCB L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l29 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l30 sig_type=std_logic lab=smptx}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MTOP L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l33 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l34 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l35 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l36 sig_type=std_logic lab=ct}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MIN L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l38 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l39 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPG L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l41 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l42 sig_type=std_logic lab=smpty}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MKICK L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l45 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l46 sig_type=std_logic lab=smpty}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l47 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MPGB L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l49 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l50 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l51 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MOFF1 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 0 {name=l53 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 380 50 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 80 0 0 {name=l55 sig_type=std_logic lab=goff}
C {devices/lab_pin.sym} 420 50 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MOFF2 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 20 0 0 {name=l57 sig_type=std_logic lab=goff}
C {devices/lab_pin.sym} 680 50 0 0 {name=l58 sig_type=std_logic lab=smptx}
C {devices/lab_pin.sym} 720 80 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 50 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Top-plate switches, equal so that their channel charge lands on vtp and vtn alike} 1200 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=MSP L=0.15 W=10 nf=5 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l61 sig_type=std_logic lab=vtp}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l62 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l63 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {10 um, about 60 ohm at tt} 1240 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=MSN L=0.15 W=10 nf=5 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l65 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l66 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l67 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l68 sig_type=std_logic lab=vss}
T {10 um} 1240 -460 0 0 0.2 0.2 {}
