* COMPARATOR WIRE LOADS
* Routes between the drawn comparator and the logic, at 0.12 fF/um for routed metal with
* neighbours on both sides: clk about 300 um from its pin, q and qb about 250 um to the logic.
* The top-plate routes to the comparator's inputs are in the array's estimate, and the wiring
* inside the comparator is in its extracted netlist.
.subckt wires_comparator clk q qb vss
cclk clk vss 36f
cq q vss 30f
cqb qb vss 30f
.ends wires_comparator
