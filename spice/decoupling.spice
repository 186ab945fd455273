* ON-CHIP DECOUPLING
* MOS gate capacitance, about 7.6 fF/um2 at 1 V of gate drive. Each rail has a small plain
* bank for the fastest edges and a large bank behind a poly resistor near 1.4 sqrt(L/C) of
* its 4 nH package loop, so the package rings out within a few nanoseconds. Undamped banks
* rang at 200 to 800 MHz on every driver edge.

.subckt decoupling vdd vss vrefp vrefn vcm

* REFERENCE PAIR
* The gate sits on VREFP over a channel tied to VREFN. An NMOS from VREFN to VSS
* would see only 0.4 V of gate drive and stay depleted.
xref0 vrefn vrefp vrefn vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrref vrefp vrefd sky130_fd_pr__res_generic_po w=13.4 l=2
xref1 vrefn vrefd vrefn vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
xref2 vrefn vrefd vrefn vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58

* The pair has no capacitance of its own to a supply rail. Paths from VREFP to VSS and from VREFN
* to VDD turned every supply edge into a differential reference ring of +-4 mV for about 5 ns,
* which moved a compare right after the edge by 2 to 3 LSB near full scale. The pair's common
* mode rests on the junctions of the bank above and on the array, and a common-mode step moves
* both top plates alike.

* COMMON MODE
xcm0 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrcm vcm vcmd sky130_fd_pr__res_generic_po w=9.6 l=2
xcm1 vss vcmd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58

* SUPPLY
xvdd0 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xrvdd vdd vddd sky130_fd_pr__res_generic_po w=10 l=2
xvdd1 vss vddd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
xvdd2 vss vddd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
xvdd3 vss vddd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58

.ends decoupling
