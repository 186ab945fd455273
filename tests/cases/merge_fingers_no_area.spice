* a finger without its drain area
.subckt one d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 pd=2 as=0.3 ps=2 w=1 l=0.15
.ends
