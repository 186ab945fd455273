v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One MIM unit per instance, so each draws its own mismatch. c0 (capm top plate) is on top, the least parasitic side.} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -160 0 0 {name=p0 lab=top}
C {devices/iopin.sym} 0 -130 0 0 {name=p1 lab=bp16}
C {devices/iopin.sym} 0 -100 0 0 {name=p2 lab=bp15}
C {devices/iopin.sym} 0 -70 0 0 {name=p3 lab=bp14}
C {devices/iopin.sym} 0 -40 0 0 {name=p4 lab=bp13}
C {devices/iopin.sym} 0 -10 0 0 {name=p5 lab=bp12}
C {devices/iopin.sym} 0 20 0 0 {name=p6 lab=bp11}
C {devices/iopin.sym} 0 50 0 0 {name=p7 lab=bp10}
C {devices/iopin.sym} 0 80 0 0 {name=p8 lab=bp9}
C {devices/iopin.sym} 0 110 0 0 {name=p9 lab=bp8}
C {devices/iopin.sym} 0 140 0 0 {name=p10 lab=bp7}
C {devices/iopin.sym} 0 170 0 0 {name=p11 lab=bp6}
C {devices/iopin.sym} 0 200 0 0 {name=p12 lab=bp5}
C {devices/iopin.sym} 0 230 0 0 {name=p13 lab=bp4}
C {devices/iopin.sym} 0 260 0 0 {name=p14 lab=bp3}
C {devices/iopin.sym} 0 290 0 0 {name=p15 lab=bp2}
C {devices/iopin.sym} 0 320 0 0 {name=p16 lab=bp1}
C {devices/iopin.sym} 0 350 0 0 {name=p17 lab=bp0}
C {devices/iopin.sym} 0 380 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C16[127:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 1 0 {name=lt16 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 300 30 3 0 {name=lb16 sig_type=std_logic lab=bp16}
T {128 units} 270 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C15[127:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 1 0 {name=lt15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 420 30 3 0 {name=lb15 sig_type=std_logic lab=bp15}
T {128 units} 390 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 0 0 {name=C14[63:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 1 0 {name=lt14 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 540 30 3 0 {name=lb14 sig_type=std_logic lab=bp14}
T {64 units} 510 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 0 0 0 {name=C13[63:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 1 0 {name=lt13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 660 30 3 0 {name=lb13 sig_type=std_logic lab=bp13}
T {64 units} 630 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C12[31:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 1 0 {name=lt12 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 780 30 3 0 {name=lb12 sig_type=std_logic lab=bp12}
T {32 units} 750 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C11[31:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 1 0 {name=lt11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 900 30 3 0 {name=lb11 sig_type=std_logic lab=bp11}
T {32 units} 870 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 0 0 0 {name=C10[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 1 0 {name=lt10 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1020 30 3 0 {name=lb10 sig_type=std_logic lab=bp10}
T {16 units} 990 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 0 0 0 {name=C9[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 1 0 {name=lt9 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1140 30 3 0 {name=lb9 sig_type=std_logic lab=bp9}
T {16 units} 1110 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=C8[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 1 0 {name=lt8 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1260 30 3 0 {name=lb8 sig_type=std_logic lab=bp8}
T {8 units} 1230 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 0 0 0 {name=C7[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 1 0 {name=lt7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1380 30 3 0 {name=lb7 sig_type=std_logic lab=bp7}
T {8 units} 1350 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C6[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 1 0 {name=lt6 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1500 30 3 0 {name=lb6 sig_type=std_logic lab=bp6}
T {4 units} 1470 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 0 0 0 {name=C5[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 1 0 {name=lt5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1620 30 3 0 {name=lb5 sig_type=std_logic lab=bp5}
T {4 units} 1590 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 0 0 0 {name=C4[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -30 1 0 {name=lt4 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1740 30 3 0 {name=lb4 sig_type=std_logic lab=bp4}
T {2 units} 1710 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 0 0 0 {name=C3[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -30 1 0 {name=lt3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1860 30 3 0 {name=lb3 sig_type=std_logic lab=bp3}
T {2 units} 1830 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 0 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 1 0 {name=lt2 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1980 30 3 0 {name=lb2 sig_type=std_logic lab=bp2}
T {1 units} 1950 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 1 0 {name=lt1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 2100 30 3 0 {name=lb1 sig_type=std_logic lab=bp1}
T {1 units} 2070 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 0 0 0 {name=C0[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 1 0 {name=lt0 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 2220 30 3 0 {name=lb0 sig_type=std_logic lab=bp0}
T {2 units} 2190 60 0 0 0.3 0.3 {}
