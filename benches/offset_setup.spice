* COMPARATOR OFFSET SETUP
* The comparator with its wire loads to the logic, clocked from 20 ns, its inputs on one carray
* a side. The level is set at the operating point through 10 Gohm, so the plates float and take
* the kickback as the top plates do. The bench gives the supply.

.param vdiff=0
.param tclk0=20n

* DUT
xclock_offset clk_offset fixture_clock
xcomp_offset inp_offset inn_offset clk_offset vdd q_offset qb_offset vdd vss comparator
xwires_offset clk_offset q_offset qb_offset vss wires_comparator

* TOP PLATES
xarray_offset_p inp_offset botp_offset botp_offset botp_offset botp_offset botp_offset botp_offset
+ botp_offset botp_offset botp_offset botp_offset botp_offset botp_offset botp_offset botp_offset
+ botp_offset botp_offset botp_offset vss carray
xarray_offset_n inn_offset botn_offset botn_offset botn_offset botn_offset botn_offset botn_offset
+ botn_offset botn_offset botn_offset botn_offset botn_offset botn_offset botn_offset botn_offset
+ botn_offset botn_offset botn_offset vss carray
vlevel_offset_p level_offset_p 0 {0.9 + vdiff / 2}
vlevel_offset_n level_offset_n 0 {0.9 - vdiff / 2}
rlevel_offset_p level_offset_p inp_offset 10G
rlevel_offset_n level_offset_n inn_offset 10G
vbot_offset bot_offset 0 0
xinput_offset_p bot_offset botp_offset fixture_input
xinput_offset_n bot_offset botn_offset fixture_input

.tran 20p 85n
