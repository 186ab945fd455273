.subckt frontend vinp vinn vtp vtn vcm smpt smpb bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9
+ bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 vdd vss

* INPUT SWITCHES
xbootp vinp smpb bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2
+ bpp1 bpp0 vdd vss bootsw
xbootn vinn smpb bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2
+ bpn1 bpn0 vdd vss bootsw

* TOP-PLATE SWITCHES
xtop vtp vtn vcm smpt vdd vss topsw
.ends frontend
