apusar conversions after power-down
* One conversion from reset, then twice 2.19 us of power-down followed by one conversion. Each
* input after wake-up sits 1.5 LSB from mid-scale, so its first compare decides 2.9 mV on a
* preamp and bias that were off a few cycles before. The SR latch holds its last decision through
* power-down, and a first compare that never fires leaves that decision as the MSB. The two
* inputs need opposite MSBs, so whichever way the latch was left, one of them reads 2 LSB off.

.include benches/conversion_setup.spice

.param code_before=767 code0=513 code1=510
.csparam code0={code0} code1={code1}

* start falls and pd rises in c3 of every conversion, which runs whole. They return 10 ns after a
* rising edge. The synchroniser passes them at the second falling edge, aen rises at the next
* rising edge, and c0 follows one cycle later.
.param tfirst0={tstart + tconv + 36*tclk}
.param tfirst1={tfirst0 + tconv + 36*tclk}
.param twake0={tfirst0 - 177.5n} twake1={tfirst1 - 177.5n}
.param tstop={tfirst1 + tconv + 10n}
.csparam tfirst0={tfirst0} tfirst1={tfirst1} twake0={twake0} twake1={twake1} tclk={tclk}
.csparam vdd_level={vdd}

* MODES
vstart start 0 pwl(0 {vdd} {tstart+200n} {vdd} {tstart+201n} 0
+ {twake0} 0 {twake0+1n} {vdd} {tfirst0+200n} {vdd} {tfirst0+201n} 0
+ {twake1} 0 {twake1+1n} {vdd})
vpd pd 0 pwl(0 0 {tstart+200n} 0 {tstart+201n} {vdd}
+ {twake0} {vdd} {twake0+1n} 0 {tfirst0+200n} 0 {tfirst0+201n} {vdd}
+ {twake1} {vdd} {twake1+1n} 0)

* INPUTS AND SUPPLY
* Each input after wake-up lands at c0 of its conversion with a 2 ns edge.
vinp_source inp_source 0 pwl(0 {vpos(code_before)} {tfirst0} {vpos(code_before)} {tfirst0+2n} {vpos(code0)}
+ {tfirst1} {vpos(code0)} {tfirst1+2n} {vpos(code1)})
vinn_source inn_source 0 pwl(0 {vneg(code_before)} {tfirst0} {vneg(code_before)} {tfirst0+2n} {vneg(code0)}
+ {tfirst1} {vneg(code0)} {tfirst1+2n} {vneg(code1)})
vripple ripple 0 0

.tran 1n {tstop} 0 5n

.control
* XSPICE bridges would otherwise cut the truncation tolerance to 1.
set xtrtol=7
save v(aen) v(code)
shell rm -f codes.txt
run
rusage accept rejected traniter

* aen through each power-down, and its lead on c0 after it
let vhalf = vdd_level/2
let down0 = tstart + tconv + 100n
let down1 = tfirst0 + tconv + 100n
meas tran aen_down0 max v(aen) from=$&down0 to=$&twake0
meas tran aen_down1 max v(aen) from=$&down1 to=$&twake1
meas tran aen_rise0 when v(aen)=$&vhalf rise=1 td=$&twake0
meas tran aen_rise1 when v(aen)=$&vhalf rise=1 td=$&twake1
let aen_down_v = max(aen_down0, aen_down1)
let aen_lead_ns = min(tfirst0 - aen_rise0, tfirst1 - aen_rise1)*1e9
echo "aen_down_v = $&aen_down_v"
echo "aen_lead_ns = $&aen_lead_ns"

* codes at c15
* A core that never went down leaves the table empty, and the code script fails on it.
if aen_down_v < vhalf
  let tread0 = tfirst0 + 15.5*tclk
  let tread1 = tfirst1 + 15.5*tclk
  meas tran code_read0 find v(code) at=$&tread0
  meas tran code_read1 find v(code) at=$&tread1
  echo "wake 0 $&code0 $&code_read0" >> codes.txt
  echo "wake 1 $&code1 $&code_read1" >> codes.txt
end
.endc
.end
