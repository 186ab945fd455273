* Estimates before layout, for an array of about 92 x 92 um a side beside a driver row.
* Top plate: 100 fF to vss for its metal 4 grid and the routes to the comparator and front end,
* plus 0.5 fF to every bottom-plate net where its route crosses them.
* Bottom plate: 10 fF of route from the driver row plus 0.4 fF a unit of plate fringe and strap.
* Rails: 60 fF each on vrefp and vrefn along the driver row, 30 fF on vcm.
.subckt wires_cdac vtp vtn bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4
+ bpp3 bpp2 bpp1 bpp0 bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3
+ bpn2 bpn1 bpn0 vrefp vrefn vcm vss

* P SIDE
ctp vtp vss 100f
cbp16 bpp16 vss 61.2f
cbp15 bpp15 vss 61.2f
cbp14 bpp14 vss 35.6f
cbp13 bpp13 vss 35.6f
cbp12 bpp12 vss 22.8f
cbp11 bpp11 vss 22.8f
cbp10 bpp10 vss 16.4f
cbp9 bpp9 vss 16.4f
cbp8 bpp8 vss 13.2f
cbp7 bpp7 vss 13.2f
cbp6 bpp6 vss 11.6f
cbp5 bpp5 vss 11.6f
cbp4 bpp4 vss 10.8f
cbp3 bpp3 vss 10.8f
cbp2 bpp2 vss 10.4f
cbp1 bpp1 vss 10.4f
cbp0 bpp0 vss 10.8f
cxp16 vtp bpp16 0.5f
cxp15 vtp bpp15 0.5f
cxp14 vtp bpp14 0.5f
cxp13 vtp bpp13 0.5f
cxp12 vtp bpp12 0.5f
cxp11 vtp bpp11 0.5f
cxp10 vtp bpp10 0.5f
cxp9 vtp bpp9 0.5f
cxp8 vtp bpp8 0.5f
cxp7 vtp bpp7 0.5f
cxp6 vtp bpp6 0.5f
cxp5 vtp bpp5 0.5f
cxp4 vtp bpp4 0.5f
cxp3 vtp bpp3 0.5f
cxp2 vtp bpp2 0.5f
cxp1 vtp bpp1 0.5f
cxp0 vtp bpp0 0.5f

* N SIDE
ctn vtn vss 100f
cbn16 bpn16 vss 61.2f
cbn15 bpn15 vss 61.2f
cbn14 bpn14 vss 35.6f
cbn13 bpn13 vss 35.6f
cbn12 bpn12 vss 22.8f
cbn11 bpn11 vss 22.8f
cbn10 bpn10 vss 16.4f
cbn9 bpn9 vss 16.4f
cbn8 bpn8 vss 13.2f
cbn7 bpn7 vss 13.2f
cbn6 bpn6 vss 11.6f
cbn5 bpn5 vss 11.6f
cbn4 bpn4 vss 10.8f
cbn3 bpn3 vss 10.8f
cbn2 bpn2 vss 10.4f
cbn1 bpn1 vss 10.4f
cbn0 bpn0 vss 10.8f
cxn16 vtn bpn16 0.5f
cxn15 vtn bpn15 0.5f
cxn14 vtn bpn14 0.5f
cxn13 vtn bpn13 0.5f
cxn12 vtn bpn12 0.5f
cxn11 vtn bpn11 0.5f
cxn10 vtn bpn10 0.5f
cxn9 vtn bpn9 0.5f
cxn8 vtn bpn8 0.5f
cxn7 vtn bpn7 0.5f
cxn6 vtn bpn6 0.5f
cxn5 vtn bpn5 0.5f
cxn4 vtn bpn4 0.5f
cxn3 vtn bpn3 0.5f
cxn2 vtn bpn2 0.5f
cxn1 vtn bpn1 0.5f
cxn0 vtn bpn0 0.5f

* RAILS
crefp vrefp vss 60f
crefn vrefn vss 60f
ccm vcm vss 30f
.ends wires_cdac
