* a finger that carries a multiplier of its own
.subckt one d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15 m=2
.ends
