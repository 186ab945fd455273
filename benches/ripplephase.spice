apusar conversion under 100 mVpp supply ripple with an edge just before each of the last compares
* One conversion from reset a run. For each input a quiet run, then three runs whose ripple start
* phase puts a supply edge 4 ns before the rising edge of c12, c13 and c14, the compares that a
* single ripple phase never reaches.

.include benches/conversion_setup.spice

.param input_code=512
.csparam vdd_level={vdd}
vinp_source inp_source 0 {vpos(input_code)}
vinn_source inn_source 0 {vneg(input_code)}

* Maximum step 5 ns, as in the stepped conversions, so the 1 ns print step does not cap it.
.tran 1n {tstart+tconv+10n} 0 5n

.control
* XSPICE bridges would otherwise cut the truncation tolerance to 1.
set xtrtol=7
save v(code)
let inputs = vector(3)
let inputs[0] = 512
let inputs[1] = 998
let inputs[2] = 26
let ripple_half = 0.5/1.3e6
let tread = tstart + 15.5*62.5e-9
shell rm -f codes.txt

let index = 0
while index < 3
  let input = inputs[index]
  alterparam input_code=$&input
  let run = 0
  while run < 4
    if run = 0
      set runname = quiet
      alterparam vrip=0
    else
      let cycle = 11 + run
      set runname = c$&cycle
      let target = tstart + cycle*62.5e-9 - 4e-9
      let phase = target - floor(target/ripple_half)*ripple_half
      alterparam vrip=0.1
      alterparam trip=$&phase
    end
    reset
    run
    rusage accept rejected traniter
    meas tran code_read find v(code) at=$&tread
    echo "$runname $&index $&input $&code_read" >> codes.txt
    let run = run + 1
  end
  let index = index + 1
end
.endc
.end
