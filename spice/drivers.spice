* BOTTOM-PLATE DRIVERS
* The 32 bpdrv and the two c1drv of both arrays, drawn as one row (layout/drivers.tcl).
* Group 16 and 15 are the two halves of C9 (pa9 and pb9), down to group 1 (pb2); group 0 is C1.
.subckt drivers den pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 na9 na8 na7 na6
+ na5 na4 na3 na2 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 p1u p1d bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10
+ bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9
+ bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 vrefp vrefn vcm vdd vss

* P SIDE
xdrvp16 pa9 den bpp16 vrefp vrefn vdd vss bpdrv
xdrvp15 pb9 den bpp15 vrefp vrefn vdd vss bpdrv
xdrvp14 pa8 den bpp14 vrefp vrefn vdd vss bpdrv
xdrvp13 pb8 den bpp13 vrefp vrefn vdd vss bpdrv
xdrvp12 pa7 den bpp12 vrefp vrefn vdd vss bpdrv
xdrvp11 pb7 den bpp11 vrefp vrefn vdd vss bpdrv
xdrvp10 pa6 den bpp10 vrefp vrefn vdd vss bpdrv
xdrvp9 pb6 den bpp9 vrefp vrefn vdd vss bpdrv
xdrvp8 pa5 den bpp8 vrefp vrefn vdd vss bpdrv
xdrvp7 pb5 den bpp7 vrefp vrefn vdd vss bpdrv
xdrvp6 pa4 den bpp6 vrefp vrefn vdd vss bpdrv
xdrvp5 pb4 den bpp5 vrefp vrefn vdd vss bpdrv
xdrvp4 pa3 den bpp4 vrefp vrefn vdd vss bpdrv
xdrvp3 pb3 den bpp3 vrefp vrefn vdd vss bpdrv
xdrvp2 pa2 den bpp2 vrefp vrefn vdd vss bpdrv
xdrvp1 pb2 den bpp1 vrefp vrefn vdd vss bpdrv
xc1p p1u p1d den bpp0 vrefp vrefn vcm vdd vss c1drv

* N SIDE
xdrvn16 na9 den bpn16 vrefp vrefn vdd vss bpdrv
xdrvn15 nb9 den bpn15 vrefp vrefn vdd vss bpdrv
xdrvn14 na8 den bpn14 vrefp vrefn vdd vss bpdrv
xdrvn13 nb8 den bpn13 vrefp vrefn vdd vss bpdrv
xdrvn12 na7 den bpn12 vrefp vrefn vdd vss bpdrv
xdrvn11 nb7 den bpn11 vrefp vrefn vdd vss bpdrv
xdrvn10 na6 den bpn10 vrefp vrefn vdd vss bpdrv
xdrvn9 nb6 den bpn9 vrefp vrefn vdd vss bpdrv
xdrvn8 na5 den bpn8 vrefp vrefn vdd vss bpdrv
xdrvn7 nb5 den bpn7 vrefp vrefn vdd vss bpdrv
xdrvn6 na4 den bpn6 vrefp vrefn vdd vss bpdrv
xdrvn5 nb4 den bpn5 vrefp vrefn vdd vss bpdrv
xdrvn4 na3 den bpn4 vrefp vrefn vdd vss bpdrv
xdrvn3 nb3 den bpn3 vrefp vrefn vdd vss bpdrv
xdrvn2 na2 den bpn2 vrefp vrefn vdd vss bpdrv
xdrvn1 nb2 den bpn1 vrefp vrefn vdd vss bpdrv
* held at VCM (single-side-fixed)
xc1n vss vss den bpn0 vrefp vrefn vcm vdd vss c1drv
.ends drivers
