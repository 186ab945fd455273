* APUSAR MACRO
.include frontend.spice
.include cdac.spice
.include drivers.spice
.include comparator.spice
.include decoupling.spice
.include wires_frontend.spice
.include wires_cdac.spice
.include wires_comparator.spice

.subckt apusar vdd vss vrefp vrefn vcm vinp vinn clk smpt smpb den aen pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 na9 na8 na7 na6 na5 na4 na3 na2 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 p1u p1d q qb

xfrontend vinp vinn vtp vtn vcm smpt smpb
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vdd vss frontend

xcdac vtp vtn
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ den pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2
+ na9 na8 na7 na6 na5 na4 na3 na2 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2
+ p1u p1d vrefp vrefn vcm vdd vss cdac

xcomparator vtp vtn clk aen q qb vdd vss comparator

xdecoupling vdd vss vrefp vrefn vcm decoupling

* WIRE ESTIMATES
xwires_frontend vinp vinn
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vss wires_frontend

xwires_cdac vtp vtn
+ bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0
+ bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0
+ vrefp vrefn vcm vss wires_cdac

xwires_comparator clk q qb vss wires_comparator

.ends apusar
