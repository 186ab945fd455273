apusar conversion under 100 mVpp supply ripple with an edge just before each of the last compares
* Fourteen conversions in one transient from reset. For each input a quiet conversion, then three
* conversions whose ripple phase puts a supply edge 4 ns before the rising edge of c12, c13 and
* c14, the compares that a single ripple phase never reaches. Inputs 998 and 26 are stepped at c0
* of a conversion that is not read, so every conversion read sees a settled input.

.include benches/conversion_setup.spice

.param ripple_amplitude=0.1
.param input0=512 input1=998 input2=26
.csparam input0={input0} input1={input1} input2={input2}
.csparam vdd_level={vdd}

* conversions 0 to 3, 5 to 8 and 10 to 13: quiet, then c12, c13 and c14
.func begin(conversion) {tstart + conversion*tconv}
.func midway(conversion) {begin(conversion) + tconv/2}
.func hit(conversion, cycle, halves) {begin(conversion) + cycle*tclk - 4n - halves*0.5/frip}
.param high={ripple_amplitude/2} low={-ripple_amplitude/2}

* MODES
* Back to back from reset.
vstart start 0 {vdd}
vpd pd 0 0

* INPUTS
vinp_source inp_source 0 pwl(0 {vpos(input0)}
+ {begin(4)} {vpos(input0)} {begin(4)+2n} {vpos(input1)}
+ {begin(9)} {vpos(input1)} {begin(9)+2n} {vpos(input2)})
vinn_source inn_source 0 pwl(0 {vneg(input0)}
+ {begin(4)} {vneg(input0)} {begin(4)+2n} {vneg(input1)}
+ {begin(9)} {vneg(input1)} {begin(9)+2n} {vneg(input2)})

* SUPPLY RIPPLE
* The square wave's phase is set conversion by conversion through a list of its edges. In each
* ripple conversion it falls half a period before the edge 4 ns before c12, c13 or c14 and rises
* at it, and it stays high from there through the next conversion's sampling, so the phase steps
* without an edge of its own. Before the c12 conversion it rises from zero a whole period ahead
* of that edge, 23 ns before c0, and in each conversion that steps the input it returns to zero
* halfway through. The list covers the first input's five conversions and repeats for the others.
vripple ripple 0 pwl(
+ 0 0
+ {hit(1,12,2)} 0 {hit(1,12,2)+2n} {high}
+ {hit(1,12,1)} {high} {hit(1,12,1)+2n} {low}
+ {hit(1,12,0)} {low} {hit(1,12,0)+2n} {high}
+ {hit(2,13,1)} {high} {hit(2,13,1)+2n} {low}
+ {hit(2,13,0)} {low} {hit(2,13,0)+2n} {high}
+ {hit(3,14,1)} {high} {hit(3,14,1)+2n} {low}
+ {hit(3,14,0)} {low} {hit(3,14,0)+2n} {high}
+ {midway(4)} {high} {midway(4)+2n} 0
+ {5*tconv} 0) r=0

* Maximum step 5 ns, as in the stepped conversions, so the 1 ns print step does not cap it.
.tran 1n {begin(14)+10n} 0 5n

.control
* XSPICE bridges would otherwise cut the truncation tolerance to 1.
set xtrtol=7
save v(code) v(ripple)
let inputs = vector(3)
let inputs[0] = input0
let inputs[1] = input1
let inputs[2] = input2
shell rm -f codes.txt

run
rusage accept rejected traniter

* codes at c15 of each conversion
let index = 0
while index < 3
  let input = inputs[index]
  let part = 0
  while part < 4
    if part = 0
      set runname = quiet
    else
      let cycle = 11 + part
      set runname = c$&cycle
    end
    let tread = tstart + (5*index + part)*tconv + 15.5*62.5e-9
    meas tran code_read find v(code) at=$&tread
    echo "$runname $&index $&input $&code_read" >> codes.txt
    let part = part + 1
  end
  let index = index + 1
end
.endc
.end
