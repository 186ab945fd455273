* COMPARATOR
.subckt comparator inp inn clk aen q qb vdd vss
xbias vbn aen vdd vss bias
xpreamp inp inn outp outn vbn vdd vss preamp
xlatch outp outn clk aen q qb vdd vss latch
.ends comparator
