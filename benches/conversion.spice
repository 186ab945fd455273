* STEPPED CONVERSIONS
* Shared by the convert, ripple200 and convert_quiet benches, which set ripple_amplitude. Eight
* inputs at code centres, the quiet set, then the same conversions under supply ripple in the
* same transient. An amplitude of zero stops after the quiet set.

.include benches/conversion_setup.spice

.param code0=512 code1=998 code2=26 code3=767 code4=256 code5=640 code6=133 code7=885
.csparam code0={code0} code1={code1} code2={code2} code3={code3}
.csparam code4={code4} code5={code5} code6={code6} code7={code7}

* The ripple set starts nine conversions after the quiet set. The conversion between them
* converts code0 and is not read.
.param ripple_delay={9*tconv}
.param tstop={ripple_amplitude > 0 ? tstart+ripple_delay+8*tconv+10n : tstart+8*tconv+10n}
.csparam ripple_delay={ripple_delay}

* MODES
* Back to back from reset.
vstart start 0 {vdd}
vpd pd 0 0

* INPUTS
* Each step lands at c0 of its conversion with a 2 ns edge.
vinp_source inp_source 0 pwl(
+ 0 {vpos(code0)}
+ {tstart+1*tconv} {vpos(code0)} {tstart+1*tconv+2n} {vpos(code1)}
+ {tstart+2*tconv} {vpos(code1)} {tstart+2*tconv+2n} {vpos(code2)}
+ {tstart+3*tconv} {vpos(code2)} {tstart+3*tconv+2n} {vpos(code3)}
+ {tstart+4*tconv} {vpos(code3)} {tstart+4*tconv+2n} {vpos(code4)}
+ {tstart+5*tconv} {vpos(code4)} {tstart+5*tconv+2n} {vpos(code5)}
+ {tstart+6*tconv} {vpos(code5)} {tstart+6*tconv+2n} {vpos(code6)}
+ {tstart+7*tconv} {vpos(code6)} {tstart+7*tconv+2n} {vpos(code7)}
+ {tstart+8*tconv} {vpos(code7)} {tstart+8*tconv+2n} {vpos(code0)}
+ {tstart+ripple_delay+1*tconv} {vpos(code0)} {tstart+ripple_delay+1*tconv+2n} {vpos(code1)}
+ {tstart+ripple_delay+2*tconv} {vpos(code1)} {tstart+ripple_delay+2*tconv+2n} {vpos(code2)}
+ {tstart+ripple_delay+3*tconv} {vpos(code2)} {tstart+ripple_delay+3*tconv+2n} {vpos(code3)}
+ {tstart+ripple_delay+4*tconv} {vpos(code3)} {tstart+ripple_delay+4*tconv+2n} {vpos(code4)}
+ {tstart+ripple_delay+5*tconv} {vpos(code4)} {tstart+ripple_delay+5*tconv+2n} {vpos(code5)}
+ {tstart+ripple_delay+6*tconv} {vpos(code5)} {tstart+ripple_delay+6*tconv+2n} {vpos(code6)}
+ {tstart+ripple_delay+7*tconv} {vpos(code6)} {tstart+ripple_delay+7*tconv+2n} {vpos(code7)})
vinn_source inn_source 0 pwl(
+ 0 {vneg(code0)}
+ {tstart+1*tconv} {vneg(code0)} {tstart+1*tconv+2n} {vneg(code1)}
+ {tstart+2*tconv} {vneg(code1)} {tstart+2*tconv+2n} {vneg(code2)}
+ {tstart+3*tconv} {vneg(code2)} {tstart+3*tconv+2n} {vneg(code3)}
+ {tstart+4*tconv} {vneg(code3)} {tstart+4*tconv+2n} {vneg(code4)}
+ {tstart+5*tconv} {vneg(code4)} {tstart+5*tconv+2n} {vneg(code5)}
+ {tstart+6*tconv} {vneg(code5)} {tstart+6*tconv+2n} {vneg(code6)}
+ {tstart+7*tconv} {vneg(code6)} {tstart+7*tconv+2n} {vneg(code7)}
+ {tstart+8*tconv} {vneg(code7)} {tstart+8*tconv+2n} {vneg(code0)}
+ {tstart+ripple_delay+1*tconv} {vneg(code0)} {tstart+ripple_delay+1*tconv+2n} {vneg(code1)}
+ {tstart+ripple_delay+2*tconv} {vneg(code1)} {tstart+ripple_delay+2*tconv+2n} {vneg(code2)}
+ {tstart+ripple_delay+3*tconv} {vneg(code2)} {tstart+ripple_delay+3*tconv+2n} {vneg(code3)}
+ {tstart+ripple_delay+4*tconv} {vneg(code3)} {tstart+ripple_delay+4*tconv+2n} {vneg(code4)}
+ {tstart+ripple_delay+5*tconv} {vneg(code4)} {tstart+ripple_delay+5*tconv+2n} {vneg(code5)}
+ {tstart+ripple_delay+6*tconv} {vneg(code5)} {tstart+ripple_delay+6*tconv+2n} {vneg(code6)}
+ {tstart+ripple_delay+7*tconv} {vneg(code6)} {tstart+ripple_delay+7*tconv+2n} {vneg(code7)})

* SUPPLY RIPPLE
* The square wave falls to its low level half a period before ripple_delay and rises at
* ripple_delay, 125 ns before c0 of the first ripple conversion. So each ripple conversion
* meets the phase of a transient of its own whose ripple starts at time zero. vripple_gate
* holds the sum at zero through the quiet set.
vripple ripple ripple_gate pulse({-ripple_amplitude/2} {ripple_amplitude/2} {ripple_delay} 2n 2n {0.5/frip-2n} {1/frip})
vripple_gate ripple_gate 0 pwl(0 {ripple_amplitude/2} {ripple_delay-0.5/frip} {ripple_amplitude/2} {ripple_delay-0.5/frip+2n} 0)

* Maximum step 5 ns. Without it ngspice caps the step at the 1 ns print step, which set about a
* tenth of the points in the settled part of each half cycle.
.tran 1n {tstop} 0 5n

.control
* XSPICE bridges would otherwise cut the truncation tolerance to 1.
set xtrtol=7
save v(vdd) v(vss) v(vrefp) v(vrefn) v(vinp) v(xadc.bpp0) v(code)
+ v.xsupply.vdc#branch v.xvrefp.vsrc#branch v.xvrefn.vsrc#branch v.xvcm.vsrc#branch
let quiet_end = tstart + 8*tconv
let codes = vector(8)
let codes[0] = code0
let codes[1] = code1
let codes[2] = code2
let codes[3] = code3
let codes[4] = code4
let codes[5] = code5
let codes[6] = code6
let codes[7] = code7
shell rm -f codes.txt

run
rusage accept rejected traniter

* codes at c15 of each conversion
let parts = 1 + (ripple_amplitude gt 0)
let part = 0
while part < parts
  if part = 0
    set runname = quiet
  else
    set runname = ripple
  end
  let k = 0
  while k < 8
    let tread = tstart + part*ripple_delay + k*tconv + 15.5*62.5e-9
    meas tran code_read find v(code) at=$&tread
    let ideal = codes[k]
    echo "$runname $&k $&ideal $&code_read" >> codes.txt
    let k = k + 1
  end
  let part = part + 1
end

* power, references and bp<0> of the quiet set
meas tran isupply avg v.xsupply.vdc#branch from=$&tstart to=$&quiet_end
meas tran irefp avg v.xvrefp.vsrc#branch from=$&tstart to=$&quiet_end
meas tran irefn avg v.xvrefn.vsrc#branch from=$&tstart to=$&quiet_end
meas tran icm avg v.xvcm.vsrc#branch from=$&tstart to=$&quiet_end
let power = abs(isupply)*vdd_level + abs(irefp)*vrefp_level + abs(irefn)*vrefn_level + abs(icm)*vcm_level
let power_uw = power*1e6
echo "power_uw = $&power_uw"

let worst_reference = 0
let worst_bp0 = 0
let k = 0
while k < 8
  let tsample = tstart + k*tconv + 3.5*62.5e-9 + 1e-9
  meas tran bp0 find v(xadc.bpp0) at=$&tsample
  meas tran vin find v(vinp) at=$&tsample
  let worst_bp0 = max(worst_bp0, abs(bp0 - vin))
  let cycle = 5
  while cycle < 15
    let tcompare = tstart + k*tconv + cycle*62.5e-9 + 0.5e-9
    meas tran refhi find v(vrefp) at=$&tcompare
    meas tran reflo find v(vrefn) at=$&tcompare
    let worst_reference = max(worst_reference, abs(refhi - reflo - (vrefp_level - vrefn_level)))
    let cycle = cycle + 1
  end
  let k = k + 1
end
let ref_err_lsb = worst_reference/lsb
let bp0_err_lsb = worst_bp0/lsb
echo "ref_err_lsb = $&ref_err_lsb"
echo "bp0_err_lsb = $&bp0_err_lsb"

* peak on-chip supply of the ripple set
if ripple_amplitude gt 0
  let vchip = v(vdd) - v(vss)
  let ripple_begin = tstart + ripple_delay
  let ripple_end = ripple_begin + 8*tconv
  meas tran vdd_peak max vchip from=$&ripple_begin to=$&ripple_end
  echo "vdd_peak_v = $&vdd_peak"
end
.endc
