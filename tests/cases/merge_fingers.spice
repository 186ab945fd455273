* a cell of three transistors drawn in six fingers, for the finger merge
.subckt pair inp inn outp outn tail vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.3 ps=2 w=2 l=0.15
X1 tail inp outp vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2.5 w=2 l=0.15
X2 outn inn tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15
X3 outn inn tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X4 tail inn outn vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15
X5 outn inp tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15
X6 outp vss sky130_fd_pr__res_xhigh_po_0p35 l=10
Cw0 outp outn 1.5e-15
.ends
