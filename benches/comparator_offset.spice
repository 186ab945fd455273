comparator input-referred offset
.include benches/fixture.spice
.include spice/comparator.spice
.include spice/wires_comparator.spice

.param vdiff=0
.param tclk0=20n

* DUT
xsupply vdd vss fixture_supply
xclock clk fixture_clock
xcomp inp inn clk q qb vdd vss comparator
xwires inp inn xcomp.outp xcomp.outn clk q qb vss wires_comparator

* TOP PLATES
* As in the decision-time bench, one carray a side on a driven bottom-plate node, the level set
* at the operating point through 10 Gohm, so the plates float and take the kickback.
xarray_p inp botp botp botp botp botp botp botp botp botp botp botp botp botp botp botp botp botp carray
xarray_n inn botn botn botn botn botn botn botn botn botn botn botn botn botn botn botn botn botn carray
vlevel_p level_p 0 {0.9 + vdiff / 2}
vlevel_n level_n 0 {0.9 - vdiff / 2}
rlevel_p level_p inp 10G
rlevel_n level_n inn 10G
vbot bot 0 0
xinput_p bot botp fixture_input
xinput_n bot botn fixture_input

.save v(clk) v(q) v(qb) v(inp) v(inn)
.tran 20p 85n

.control
set num_threads=1

* BISECTION
* The first decision after the operating point is read just before the second rising edge.
* The offset is the source that, in series with inp, models the comparator: it decides q high
* when vinp - vinn + offset > 0, so a positive offset favours q. The two ends are checked
* first, then 12 halvings of +-40 mV leave 19.5 uV.
* The search state is kept in shell variables, because vectors live in the plot of one run.
set low = -40m
set high = 40m
set step = 0
repeat 14
  if $step = 0
    let point = $low
  else
    if $step = 1
      let point = $high
    else
      let point = ($low + $high) / 2
    end
  end
  alterparam vdiff = $&point
  reset
  run

  let threshold = vecmax(v(clk)) / 2
  meas tran qread find v(q) at=80n
  meas tran qbread find v(qb) at=80n
  let decision = -1
  if (qread > threshold) & (qbread < threshold)
    let decision = 1
  end
  if (qread < threshold) & (qbread > threshold)
    let decision = 0
  end
  if decision < 0
    echo "ERROR: no decision at $&point V"
    quit 1
  end
  if ($step = 0) & (decision = 1)
    echo "ERROR: q high at the lower end of the search, $&point V"
    quit 1
  end
  if ($step = 1) & (decision = 0)
    echo "ERROR: q low at the upper end of the search, $&point V"
    quit 1
  end
  if ($step > 1) & (decision = 1)
    set high = "$&point"
  end
  if ($step > 1) & (decision = 0)
    set low = "$&point"
  end

  let next = $step + 1
  set step = "$&next"
  destroy all
end

let offset_mv = -($low + $high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
