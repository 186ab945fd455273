.subckt cdac vtp vtn bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3
+ bpp2 bpp1 bpp0 bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2
+ bpn1 bpn0 den pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 na9 na8 na7 na6 na5
+ na4 na3 na2 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 p1u p1d vrefp vrefn vcm vdd vss

* P SIDE ARRAY
xarrayp vtp bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9 bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 vss carray

* N SIDE ARRAY
xarrayn vtn bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8 bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 vss carray

* DRIVERS
xdrivers den pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 na9 na8 na7 na6 na5 na4
+ na3 na2 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 p1u p1d bpp16 bpp15 bpp14 bpp13 bpp12 bpp11 bpp10 bpp9
+ bpp8 bpp7 bpp6 bpp5 bpp4 bpp3 bpp2 bpp1 bpp0 bpn16 bpn15 bpn14 bpn13 bpn12 bpn11 bpn10 bpn9 bpn8
+ bpn7 bpn6 bpn5 bpn4 bpn3 bpn2 bpn1 bpn0 vrefp vrefn vcm vdd vss drivers
.ends cdac
