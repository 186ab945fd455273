* a cell whose device runs on to a continuation line, which the finger merge does not read
.subckt one d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2
+ w=1 l=0.15
.ends
