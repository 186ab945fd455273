* STEPPED CONVERSIONS
* Shared by the convert, ripple200 and convert_quiet benches, which set ripple_amplitude. Eight
* inputs at code centres, a quiet run, then the same conversions under supply ripple. An
* amplitude of zero leaves out the ripple run.

.include benches/conversion_setup.spice

.param code0=512 code1=998 code2=26 code3=767 code4=256 code5=640 code6=133 code7=885
.csparam code0={code0} code1={code1} code2={code2} code3={code3}
.csparam code4={code4} code5={code5} code6={code6} code7={code7}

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
+ {tstart+7*tconv} {vpos(code6)} {tstart+7*tconv+2n} {vpos(code7)})
vinn_source inn_source 0 pwl(
+ 0 {vneg(code0)}
+ {tstart+1*tconv} {vneg(code0)} {tstart+1*tconv+2n} {vneg(code1)}
+ {tstart+2*tconv} {vneg(code1)} {tstart+2*tconv+2n} {vneg(code2)}
+ {tstart+3*tconv} {vneg(code2)} {tstart+3*tconv+2n} {vneg(code3)}
+ {tstart+4*tconv} {vneg(code3)} {tstart+4*tconv+2n} {vneg(code4)}
+ {tstart+5*tconv} {vneg(code4)} {tstart+5*tconv+2n} {vneg(code5)}
+ {tstart+6*tconv} {vneg(code5)} {tstart+6*tconv+2n} {vneg(code6)}
+ {tstart+7*tconv} {vneg(code6)} {tstart+7*tconv+2n} {vneg(code7)})

* Maximum step 5 ns. Without it ngspice caps the step at the 1 ns print step, which set about a
* tenth of the points in the settled part of each half cycle.
.tran 1n {tstart+8*tconv+10n} 0 5n

.control
* XSPICE bridges would otherwise cut the truncation tolerance to 1.
set xtrtol=7
save v(vdd) v(vss) v(vrefp) v(vrefn) v(vinp) v(xadc.bpp0) v(code)
+ v.xsupply.vdc#branch v.xvrefp.vsrc#branch v.xvrefn.vsrc#branch v.xvcm.vsrc#branch
let tstop = tstart + 8*tconv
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

let runs = 1 + (ripple_amplitude gt 0)
let run = 0
while run < runs
  if run = 0
    set runname = quiet
    alterparam vrip=0
  else
    set runname = ripple
    alterparam vrip=$&ripple_amplitude
  end
  reset
  run

  * time points of the run
  rusage accept rejected traniter

  * codes at c15 of each conversion
  let k = 0
  while k < 8
    let tread = tstart + k*tconv + 15.5*62.5e-9
    meas tran code_read find v(code) at=$&tread
    let ideal = codes[k]
    echo "$runname $&k $&ideal $&code_read" >> codes.txt
    let k = k + 1
  end

  * power, references and bp<0> of the quiet run
  if run = 0
    meas tran isupply avg v.xsupply.vdc#branch from=$&tstart to=$&tstop
    meas tran irefp avg v.xvrefp.vsrc#branch from=$&tstart to=$&tstop
    meas tran irefn avg v.xvrefn.vsrc#branch from=$&tstart to=$&tstop
    meas tran icm avg v.xvcm.vsrc#branch from=$&tstart to=$&tstop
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
  else
    let vchip = v(vdd) - v(vss)
    meas tran vdd_peak max vchip from=$&tstart to=$&tstop
    echo "vdd_peak_v = $&vdd_peak"
  end

  let run = run + 1
end
.endc
