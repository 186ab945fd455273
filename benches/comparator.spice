comparator decision time at 0.98 mV
.include benches/fixture.spice
.include spice/comparator.spice
.include spice/wires_comparator.spice

* INPUT LEVELS
* The top plates start at 0.9 V +- 0.49 mV. Each later cycle flips the sign by stepping the
* bottom plates. The step is 6 % larger to cover the top-plate parasitic (about 5 %), so the
* plates still differ by at least 0.98 mV. The smallest difference at a rising edge is printed.
.param vhalf=0.49m
.param parasitic=1.06
.param tclk0=20n
.param tflip={tclk0 + 0.75 * tclk}

* DUT
xsupply vdd vss 0 fixture_supply
xclock clk fixture_clock
xcomp inp inn clk vdd q qb vdd vss comparator
xwires clk q qb vss wires_comparator

* TOP PLATES
* One carray a side with every bottom plate on one driven node. The 10 Gohm path only sets the
* level at the operating point and holds it for 47 ms, so the plates float while they compare.
xarray_p inp botp botp botp botp botp botp botp botp botp botp botp botp botp botp botp botp botp vss carray
xarray_n inn botn botn botn botn botn botn botn botn botn botn botn botn botn botn botn botn botn vss carray
vlevel_p level_p 0 {0.9 + vhalf}
vlevel_n level_n 0 {0.9 - vhalf}
rlevel_p level_p inp 10G
rlevel_n level_n inn 10G

* BOTTOM PLATES
* Cycle 1 compares +0.98 mV, cycle 2 -0.98 mV, and so on; the flips fall in the reset phase.
vbot_p src_p 0 pwl(0 0
+ {tflip} 0 {tflip + 2n} {-2 * vhalf * parasitic}
+ {tflip + tclk} {-2 * vhalf * parasitic} {tflip + tclk + 2n} 0
+ {tflip + 2 * tclk} 0 {tflip + 2 * tclk + 2n} {-2 * vhalf * parasitic}
+ {tflip + 3 * tclk} {-2 * vhalf * parasitic} {tflip + 3 * tclk + 2n} 0)
vbot_n src_n 0 pwl(0 0
+ {tflip} 0 {tflip + 2n} {2 * vhalf * parasitic}
+ {tflip + tclk} {2 * vhalf * parasitic} {tflip + tclk + 2n} 0
+ {tflip + 2 * tclk} 0 {tflip + 2 * tclk + 2n} {2 * vhalf * parasitic}
+ {tflip + 3 * tclk} {2 * vhalf * parasitic} {tflip + 3 * tclk + 2n} 0)
xinput_p src_p botp fixture_input
xinput_n src_n botn fixture_input

* LOGIC INPUT BRIDGES
abridge [q qb] [logic_q logic_qb] fixture_adc

.save v(clk) v(q) v(qb) v(inp) v(inn) i(v.xsupply.vdc)
.tran 20p 340n

.control
run
let vd = v(inp) - v(inn)
meas tran supply max v(clk)
let threshold = supply / 2
meas tran current avg i(v.xsupply.vdc) from=20n to=332.5n
let current_ua = -current * 1e6
echo "current_ua = $&current_ua"

* PER CYCLE
* Each measure gets a fresh name, because a failed measure leaves an old value behind.
let worst = 0
let wrong = 0
let smallest = 1
let k = 1
repeat 5
  let polarity = 1 - 2 * ((k - 1) % 2)
  meas tran edge when v(clk)=$&threshold rise=$&k
  meas tran fall when v(clk)=$&threshold fall=$&k
  meas tran vdiff find vd at=$&edge
  meas tran qread find v(q) at=$&fall
  meas tran qbread find v(qb) at=$&fall
  let late = fall + 25n
  meas tran qhold find v(q) at=$&late
  meas tran qbhold find v(qb) at=$&late
  let input_mv = vdiff * 1e3 * polarity
  if input_mv < smallest
    let smallest = input_mv
  end

* The read is at the falling edge; 25 ns later the inputs have flipped and q must still hold
  let right = 0
  if (polarity > 0) & (qread > threshold) & (qbread < threshold) & (qhold > threshold) & (qbhold < threshold)
    let right = 1
  end
  if (polarity < 0) & (qread < threshold) & (qbread > threshold) & (qhold < threshold) & (qbhold > threshold)
    let right = 1
  end
  echo "right_cycle$&k = $&right"
  if right = 0
    let wrong = wrong + 1
  end
  if k > 1
    meas tran qcross when v(q)=$&threshold cross=1 td=$&edge
    meas tran qbcross when v(qb)=$&threshold cross=1 td=$&edge
    let decide = qcross - edge
    if qbcross - edge > decide
      let decide = qbcross - edge
    end
    if decide > worst
      let worst = decide
    end
    let decide_ns = decide * 1e9
    echo "decide_ns_cycle$&k = $&decide_ns"
    unlet qcross qbcross
  end
  unlet edge fall vdiff qread qbread qhold qbhold
  let k = k + 1
end

echo "input_mv = $&smallest"
if wrong > 0
  echo "ERROR: $&wrong wrong decisions, no decision time"
  quit 1
end
let t_decide_ns = worst * 1e9
echo "t_decide_ns = $&t_decide_ns"
.endc
.end
