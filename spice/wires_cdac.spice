* Estimates before layout, for an array of about 92 x 92 um a side beside a driver row.
* Routing rule: no bottom-plate net runs beside or across a top-plate net without a grounded
* shield between them, so each of the 17 crossings of a side adds 0.6 fF to vss on both nets.
* The coupling that remains is each unit's own metal-3 plate edge under the metal-4 top-plate
* grid, 0.05 fF a unit, which scales with the group and so only trims the gain.
* Top plate: 100 fF to vss for its grid and the routes to the comparator and front end.
* Bottom plate: 10 fF of route from the driver row plus 0.4 fF a unit of plate fringe and strap.
* Rails: 60 fF each on vrefp and vrefn along the driver row, 30 fF on vcm.
.subckt wires_cdac vtp vtn bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4
+ bpp3 bpp2 bpp1 bpp0 bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3
+ bpn2 bpn1 bpn0 vrefp vrefn vcm vss

* P SIDE
ctp vtp vss 100f
cstp vtp vss 10.2f
cbp16 bpp16 vss 61.8f
cbp15 bpp15 vss 61.8f
cbp14 bpp14 vss 36.2f
cbp13 bpp13 vss 36.2f
cbp12 bpp12 vss 23.4f
cbp11 bpp11 vss 23.4f
cbp10 bpp10 vss 17f
cbp9 bpp9 vss 17f
cbp8 bpp8 vss 13.8f
cbp7 bpp7 vss 13.8f
cbp6 bpp6 vss 12.2f
cbp5 bpp5 vss 12.2f
cbp4 bpp4 vss 11.4f
cbp3 bpp3 vss 11.4f
cbp2 bpp2 vss 11f
cbp1 bpp1 vss 11f
cbp0 bpp0 vss 11.4f
cxp16 vtp bpp16 6.4f
cxp15 vtp bpp15 6.4f
cxp14 vtp bpp14 3.2f
cxp13 vtp bpp13 3.2f
cxp12 vtp bpp12 1.6f
cxp11 vtp bpp11 1.6f
cxp10 vtp bpp10 0.8f
cxp9 vtp bpp9 0.8f
cxp8 vtp bpp8 0.4f
cxp7 vtp bpp7 0.4f
cxp6 vtp bpp6 0.2f
cxp5 vtp bpp5 0.2f
cxp4 vtp bpp4 0.1f
cxp3 vtp bpp3 0.1f
cxp2 vtp bpp2 0.05f
cxp1 vtp bpp1 0.05f
cxp0 vtp bpp0 0.1f

* N SIDE
ctn vtn vss 100f
cstn vtn vss 10.2f
cbn16 bpn16 vss 61.8f
cbn15 bpn15 vss 61.8f
cbn14 bpn14 vss 36.2f
cbn13 bpn13 vss 36.2f
cbn12 bpn12 vss 23.4f
cbn11 bpn11 vss 23.4f
cbn10 bpn10 vss 17f
cbn9 bpn9 vss 17f
cbn8 bpn8 vss 13.8f
cbn7 bpn7 vss 13.8f
cbn6 bpn6 vss 12.2f
cbn5 bpn5 vss 12.2f
cbn4 bpn4 vss 11.4f
cbn3 bpn3 vss 11.4f
cbn2 bpn2 vss 11f
cbn1 bpn1 vss 11f
cbn0 bpn0 vss 11.4f
cxn16 vtn bpn16 6.4f
cxn15 vtn bpn15 6.4f
cxn14 vtn bpn14 3.2f
cxn13 vtn bpn13 3.2f
cxn12 vtn bpn12 1.6f
cxn11 vtn bpn11 1.6f
cxn10 vtn bpn10 0.8f
cxn9 vtn bpn9 0.8f
cxn8 vtn bpn8 0.4f
cxn7 vtn bpn7 0.4f
cxn6 vtn bpn6 0.2f
cxn5 vtn bpn5 0.2f
cxn4 vtn bpn4 0.1f
cxn3 vtn bpn3 0.1f
cxn2 vtn bpn2 0.05f
cxn1 vtn bpn1 0.05f
cxn0 vtn bpn0 0.1f

* RAILS
crefp vrefp vss 60f
crefn vrefn vss 60f
ccm vcm vss 30f
.ends wires_cdac
