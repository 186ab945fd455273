* BOARD AND PACKAGE
* Shared by every bench: node 0 is the board ground, vdd and vss are on chip.
* Ripple is a voltage in series with the board supply, ahead of the package.

.param vrip=0 trip=0 frip=1.3e6
.param vrefp_level=1.4 vrefn_level=0.4 vcm_level=0.9
.param tclk=62.5n tclk0=0

* package pin
.subckt fixture_package board chip
rpkg board mid 0.2
lpkg mid chip 2n
.ends fixture_package

* supply, with ripple driven from the node ripple against board ground
* A quiet bench ties ripple to 0.
.subckt fixture_supply vdd vss ripple
vdc dc 0 {vdd}
eripple board dc ripple 0 1
xvdd board vdd fixture_package
xvss 0 vss fixture_package
.ends fixture_supply

* square-wave ripple for the node ripple
.subckt fixture_ripple ripple
vripple ripple 0 pulse({-vrip/2} {vrip/2} {trip} 2n 2n {0.5/frip-2n} {1/frip})
.ends fixture_ripple

* reference with board decoupling
.subckt fixture_reference chip level=0.9
vsrc src 0 {level}
rsrc src board 5
cboard board esr 100n
resr esr esl 50m
lesl esl 0 0.5n
xpin board chip fixture_package
.ends fixture_reference

* analog input, source node driven by the bench
* The pin's pad and protection add 1 pF at the chip side of the bond wire.
.subckt fixture_input src chip
rsrc src mid 50
lsrc mid chip 2n
cpad chip 0 1p
.ends fixture_input

* 16 MHz clock, through a pin like any input
.subckt fixture_clock chip
vclk src 0 pulse(0 {vdd} {tclk0} 1n 1n {tclk/2-1n} {tclk})
xpin src chip fixture_input
.ends fixture_clock

* LOGIC INTO THE MACRO'S OWN BUFFERS
* The routed sar_ctrl drives den through sky130_fd_sc_hd__buf_2 and every other pin through the
* hold buffer sky130_fd_sc_hd__clkdlybuf4s15_1. A bridge stands for the cell's switching, and a
* resistor from it to the pin for its output resistance, the slope of delay against load in the
* kit's tt_025C_1v80 Liberty between 10 and 160 fF: 3.3 kohm rising and 1.6 to 1.9 kohm falling
* for buf_2, 6.5 and 5.5 kohm for clkdlybuf4s15_1, each pair averaged.
.param rcell_den=2.5k rcell=6k
.model fixture_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model fixture_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
