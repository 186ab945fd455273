v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -300 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -600 -270 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -600 -240 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -600 -225 0 0 {name=p7 lab=aen}
C {devices/opin.sym} -600 -210 0 0 {name=p3 lab=q}
C {devices/opin.sym} -600 -180 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -600 -150 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 200 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
T {first clock stage, small so the CLK pin sees a few fF} -520 235 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -480 230 0 0 {name=l0 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} -520 200 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -480 170 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 200 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {clock buffer} -440 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 300 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
T {with M25 in series as strong as 1 um, half of M20, for a mid-rail trip} -520 335 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -480 270 0 0 {name=l4 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} -520 300 0 0 {name=l5 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -480 330 0 0 {name=l6 sig_type=std_logic lab=clkstack}
C {devices/lab_pin.sym} -480 300 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -350 200 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.0725 nrs=0.0725 model=pfet_01v8 spiceprefix=X}
T {drives M0 and the four reset devices, 6 um of gate} -370 235 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -330 230 0 0 {name=l8 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} -370 200 0 0 {name=l9 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} -330 170 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -330 200 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -350 300 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
T {half of M22} -370 335 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -330 270 0 0 {name=l12 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} -370 300 0 0 {name=l13 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} -330 330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -330 300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
T {twice the cross pair, so the input sets the imbalance before regeneration; its offset divides by the preamp gain} -20 235 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l16 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {input pair} 60 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.0725 nrs=0.0725 model=nfet_01v8 spiceprefix=X}
T {as M1} 180 235 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 170 0 0 {name=l20 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 180 200 0 0 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 200 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
T {tail at half the pair, so the pair integrates longer before the cross pair fires} 80 385 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 320 0 0 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 350 0 0 {name=l25 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 120 380 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
T {cross-coupled NMOS, small on dl and dr} -20 85 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 20 0 0 {name=l28 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} -20 50 0 0 {name=l29 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 20 80 0 0 {name=l30 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 20 50 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
T {as M3} 180 85 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 20 0 0 {name=l32 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 180 50 0 0 {name=l33 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 220 80 0 0 {name=l34 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 220 50 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
T {cross-coupled PMOS, pulls the winning side to VDD} -20 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l36 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l37 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
T {as M5} 180 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l40 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l41 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -150 -100 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
T {resets outl to VDD within the low half cycle} -170 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -130 -70 0 0 {name=l44 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} -170 -100 0 0 {name=l45 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} -130 -130 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -130 -100 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {reset} -90 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -100 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
T {as M7} 330 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 370 -70 0 0 {name=l48 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 330 -100 0 0 {name=l49 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 370 -130 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 -100 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -150 50 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
T {resets dl, so no charge of the last decision stays on the pair} -170 85 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -130 80 0 0 {name=l52 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -170 50 0 0 {name=l53 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} -130 20 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -130 50 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 350 50 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
T {as M9} 330 85 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 370 80 0 0 {name=l56 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 330 50 0 0 {name=l57 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 370 20 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 50 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
T {smallest load on outl, 2:1 for a mid-rail trip} 480 435 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 430 0 0 {name=l60 sig_type=std_logic lab=setmid}
C {devices/lab_pin.sym} 480 400 0 0 {name=l61 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 520 370 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 400 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {Buffers give the StrongARM equal loads whatever the SR latch holds. A NAND input loads its side by the held state and flipped decisions at 10 mV.} 560 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M51 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.58 nrs=0.58 model=nfet_01v8 spiceprefix=X}
T {as M50} 480 535 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 470 0 0 {name=l64 sig_type=std_logic lab=setmid}
C {devices/lab_pin.sym} 480 500 0 0 {name=l65 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 520 530 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 500 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
T {drives the SR latch input} 780 435 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 430 0 0 {name=l68 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l69 sig_type=std_logic lab=setmid}
C {devices/lab_pin.sym} 820 370 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
T {half of M52} 780 535 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 470 0 0 {name=l72 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 780 500 0 0 {name=l73 sig_type=std_logic lab=setmid}
C {devices/lab_pin.sym} 820 530 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 500 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 400 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
T {as M50, on outr} 630 435 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 670 430 0 0 {name=l76 sig_type=std_logic lab=resetmid}
C {devices/lab_pin.sym} 630 400 0 0 {name=l77 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 670 370 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670 400 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 500 0 0 {name=M55 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.58 nrs=0.58 model=nfet_01v8 spiceprefix=X}
T {as M51} 630 535 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 670 470 0 0 {name=l80 sig_type=std_logic lab=resetmid}
C {devices/lab_pin.sym} 630 500 0 0 {name=l81 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 670 530 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 500 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 400 0 0 {name=M56 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
T {as M52} 930 435 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 970 430 0 0 {name=l84 sig_type=std_logic lab=resetn}
C {devices/lab_pin.sym} 930 400 0 0 {name=l85 sig_type=std_logic lab=resetmid}
C {devices/lab_pin.sym} 970 370 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970 400 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 500 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
T {as M53} 930 535 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 970 470 0 0 {name=l88 sig_type=std_logic lab=resetn}
C {devices/lab_pin.sym} 930 500 0 0 {name=l89 sig_type=std_logic lab=resetmid}
C {devices/lab_pin.sym} 970 530 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 970 500 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
T {NAND SR latch at 1 um, holds the decision while the StrongARM resets} 580 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l92 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l93 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {SR latch} 660 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -100 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
T {as M30} 730 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 770 -70 0 0 {name=l96 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 730 -100 0 0 {name=l97 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 770 -130 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 -100 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
T {as M30} 580 85 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 20 0 0 {name=l100 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 580 50 0 0 {name=l101 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 620 80 0 0 {name=l102 sig_type=std_logic lab=nqi}
C {devices/lab_pin.sym} 620 50 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
T {as M30} 580 185 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 120 0 0 {name=l104 sig_type=std_logic lab=nqi}
C {devices/lab_pin.sym} 580 150 0 0 {name=l105 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 620 180 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
T {as M30} 980 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l108 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l109 sig_type=std_logic lab=resetn}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -100 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=pfet_01v8 spiceprefix=X}
T {as M30} 1130 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1170 -70 0 0 {name=l112 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 1130 -100 0 0 {name=l113 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1170 -130 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 -100 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
T {as M30} 980 85 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l116 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 980 50 0 0 {name=l117 sig_type=std_logic lab=resetn}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l118 sig_type=std_logic lab=nqbi}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
T {as M30} 980 185 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l120 sig_type=std_logic lab=nqbi}
C {devices/lab_pin.sym} 980 150 0 0 {name=l121 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
T {drives q with about 30 fF of route to the logic} 1380 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l124 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l125 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {output buffer} 1460 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
T {half of M40} 1380 85 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l128 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l129 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
T {as M40, on qb} 1580 -65 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l132 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l133 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.29 nrs=0.29 model=nfet_01v8 spiceprefix=X}
T {half of M42} 1580 85 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l136 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l137 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l139 sig_type=std_logic lab=vss}
T {clock gate, a NAND with M20 and M21: aen low holds clki low and the latch in reset} -700 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 200 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -670 200 0 0 {name=l201 sig_type=std_logic lab=aen}
C {devices/lab_pin.sym} -630 170 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -630 230 0 0 {name=l203 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} -630 200 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {as M20} -670 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 420 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" sa=0 sb=0 sd=0 nrd=0.145 nrs=0.145 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 420 0 0 {name=l205 sig_type=std_logic lab=aen}
C {devices/lab_pin.sym} -480 390 0 0 {name=l206 sig_type=std_logic lab=clkstack}
C {devices/lab_pin.sym} -480 450 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 420 0 0 {name=l208 sig_type=std_logic lab=vss}
T {as M21} -520 455 0 0 0.15 0.15 {}
