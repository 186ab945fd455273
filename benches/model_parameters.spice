* MODEL PARAMETERS
* Follows the top-plate totals. Adds the preamp's noise and offset and the switch's lag to
* model_deck.txt.

.control
set num_threads=1
set numdgt=10

* Settings live in shell variables, because vectors go with the plots that each step destroys.
set nominal = "$&vdd_level"
let high = vdd_level + 0.05
set high = "$&high"

* COMPARATOR NOISE AND PREAMP OFFSET
* The preamp's .noise, integrated over its own pole and referred to its input, is the estimate
* of the comparator's noise; the latch behind a gain of about 9 is left out. The preamp's offset
* at two supplies gives the threshold's supply slope.
foreach supply $nominal $high
  alterparam vdd = $supply
  reset
  op
  let unbalance = v(outp_pre) - v(outn_pre)
  set unbalance = "$&unbalance"
  ac lin 1 1k 1k
  let gain = mag(v(outp_pre) - v(outn_pre))
  set gain = "$&gain"
  let offset = $unbalance / $gain
  echo "preamp_offset $supply $&offset" >> model_deck.txt
  if $supply = $nominal
    noise v(outp_pre, outn_pre) vdiff_pre dec 20 1k 10g 1
    setplot
    let comparator = onoise_total / $gain
    echo "comparator_noise 0 $&comparator" >> model_deck.txt
  end
  destroy all
end

* SWITCH LAG
* Tracking at each level, both inputs step 10 mV at 30 ns. For each group the area between the
* pin and its bottom plate over the step is its time constant times the step. The last run
* repeats mid-scale at a higher supply for the boost capacitor's charge.
alterparam den_level = 0
alterparam vstep = 10m
foreach run 1 2 3 4 5 6
  if $run = 6
    set level = 0.9
    set supply = $high
  else
    let level = 0.15 + 0.25 * $run
    set level = "$&level"
    set supply = $nominal
  end
  alterparam vdd = $supply
  alterparam track_level = $supply
  alterparam vin_level = $level
  reset
  tran 50p 45n 0 200p
  let index = 0
  while index <= 16
    let lagp = v(vinp) - v(bpp$&index)
    let lagn = v(vinn) - v(bpn$&index)
    meas tran areap integ lagp from=30n to=45n
    meas tran arean integ lagn from=30n to=45n
    meas tran restp find lagp at=29.9n
    meas tran restn find lagn at=29.9n
    let areap = areap - restp * 15n
    let arean = arean - restn * 15n
    echo "lag p $level $supply $&index $&areap" >> model_deck.txt
    echo "lag n $level $supply $&index $&arean" >> model_deck.txt
    let index = index + 1
  end
  destroy all
end
.endc
