* Routes outside the drawn front end, still estimated. Each input runs about 300 um on metal 3
* from its pin to the front end (about 0.15 fF/um with fringe), and each bottom-plate strap
* about 60 um from the edge of the front end to the array edge, 8 fF. The straps, gates and
* boost capacitor wiring inside the front end are in its extracted netlist, and the array's
* own plate wiring is in wires_cdac.
.subckt wires_frontend vinp vinn bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5
+ bpp4 bpp3 bpp2 bpp1 bpp0 bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4
+ bpn3 bpn2 bpn1 bpn0 vss

* INPUTS
cinp vinp vss 45f
cinn vinn vss 45f

* P SIDE BOTTOM PLATES
cbp16 bpp16 vss 8f
cbp15 bpp15 vss 8f
cbp14 bpp14 vss 8f
cbp13 bpp13 vss 8f
cbp12 bpp12 vss 8f
cbp11 bpp11 vss 8f
cbp10 bpp10 vss 8f
cbp9 bpp9 vss 8f
cbp8 bpp8 vss 8f
cbp7 bpp7 vss 8f
cbp6 bpp6 vss 8f
cbp5 bpp5 vss 8f
cbp4 bpp4 vss 8f
cbp3 bpp3 vss 8f
cbp2 bpp2 vss 8f
cbp1 bpp1 vss 8f
cbp0 bpp0 vss 8f

* N SIDE BOTTOM PLATES
cbn16 bpn16 vss 8f
cbn15 bpn15 vss 8f
cbn14 bpn14 vss 8f
cbn13 bpn13 vss 8f
cbn12 bpn12 vss 8f
cbn11 bpn11 vss 8f
cbn10 bpn10 vss 8f
cbn9 bpn9 vss 8f
cbn8 bpn8 vss 8f
cbn7 bpn7 vss 8f
cbn6 bpn6 vss 8f
cbn5 bpn5 vss 8f
cbn4 bpn4 vss 8f
cbn3 bpn3 vss 8f
cbn2 bpn2 vss 8f
cbn1 bpn1 vss 8f
cbn0 bpn0 vss 8f
.ends wires_frontend
