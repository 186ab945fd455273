* PREAMP SETUP
* Bias, preamp and its wire loads, a latch in reset as the load, and a differential source at
* 0.9 V for .ac and .noise. The bench gives the supply.

xbias_pre vbn_pre vdd vdd vss bias
xpreamp_pre inp_pre inn_pre outp_pre outn_pre vbn_pre vdd vss preamp

* LATCH IN RESET AS THE LOAD
* It has a supply of its own, because the operating point leaves its SR latch metastable,
* drawing crowbar current that is no part of the preamp's.
xsupply_latch_pre vdd_latch_pre vss_latch_pre 0 fixture_supply
xlatch_pre outp_pre outn_pre vss_latch_pre vdd_latch_pre q_pre qb_pre vdd_latch_pre vss_latch_pre latch
xwires_pre vss q_pre qb_pre vss wires_comparator
* outp and outn as drawn: 36 fF each in the comparator's extraction, 24 fF of it to vss and 7 fF
* to the tail
coutp_pre outp_pre vss 36f
coutn_pre outn_pre vss 36f

* DIFFERENTIAL INPUT AT 0.9 V
vcm_pre cm_pre 0 0.9
vdiff_pre diff_pre 0 dc 0 ac 1
ep_pre inp_pre cm_pre diff_pre 0 0.5
en_pre inn_pre cm_pre diff_pre 0 -0.5
