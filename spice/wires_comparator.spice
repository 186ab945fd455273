* COMPARATOR WIRE LOADS
* Estimates at 0.12 fF/um for routed metal with neighbours on both sides. Top plates run about
* 170 um from the array edge on metal 4, clk about 300 um from its pin, q and qb about 250 um to
* the logic; the preamp outputs stay inside the comparator (about 40 um of metal 1).
* The preamp outputs are internal nets, so the level above passes them by their flattened names
* (xcomp.outp and xcomp.outn for an instance named xcomp).
.subckt wires_comparator inp inn outp outn clk q qb vss
cinp inp vss 20f
cinn inn vss 20f
coutp outp vss 5f
coutn outn vss 5f
cclk clk vss 36f
cq q vss 30f
cqb qb vss 30f
.ends wires_comparator
