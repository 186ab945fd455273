* COMPARATOR
.subckt comparator inp inn clk q qb vdd vss
xbias vbn vdd vss bias
xpreamp inp inn outp outn vbn vdd vss preamp
xlatch outp outn clk q qb vdd vss latch
.ends comparator
