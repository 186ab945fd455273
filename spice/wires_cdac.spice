* Routes between the drawn cells, still estimated. The plates, tracks and top-plate grid inside
* each array, and the rails along the driver row, are in the extracted netlists.
* Top plate: about 150 um of 0.8 um metal 4 over a VSS shield on metal 3, from the array's corner
* to the comparator's input and the front end's top switch, 20 fF.
* Bottom plate: 10 fF of route from the driver row to the array's track collector.
* References: straps from the pins to the driver row, about 150 um of wide metal 5, 20 fF each.
.subckt wires_cdac vtp vtn bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4
+ bpp3 bpp2 bpp1 bpp0 bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3
+ bpn2 bpn1 bpn0 vrefp vrefn vcm vss

* P SIDE
ctp vtp vss 20f
cbp16 bpp16 vss 10f
cbp15 bpp15 vss 10f
cbp14 bpp14 vss 10f
cbp13 bpp13 vss 10f
cbp12 bpp12 vss 10f
cbp11 bpp11 vss 10f
cbp10 bpp10 vss 10f
cbp9 bpp9 vss 10f
cbp8 bpp8 vss 10f
cbp7 bpp7 vss 10f
cbp6 bpp6 vss 10f
cbp5 bpp5 vss 10f
cbp4 bpp4 vss 10f
cbp3 bpp3 vss 10f
cbp2 bpp2 vss 10f
cbp1 bpp1 vss 10f
cbp0 bpp0 vss 10f

* N SIDE
ctn vtn vss 20f
cbn16 bpn16 vss 10f
cbn15 bpn15 vss 10f
cbn14 bpn14 vss 10f
cbn13 bpn13 vss 10f
cbn12 bpn12 vss 10f
cbn11 bpn11 vss 10f
cbn10 bpn10 vss 10f
cbn9 bpn9 vss 10f
cbn8 bpn8 vss 10f
cbn7 bpn7 vss 10f
cbn6 bpn6 vss 10f
cbn5 bpn5 vss 10f
cbn4 bpn4 vss 10f
cbn3 bpn3 vss 10f
cbn2 bpn2 vss 10f
cbn1 bpn1 vss 10f
cbn0 bpn0 vss 10f

* REFERENCE STRAPS
crefp vrefp vss 20f
crefn vrefn vss 20f
ccm vcm vss 20f
.ends wires_cdac
