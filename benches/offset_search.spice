* COMPARATOR OFFSET SEARCH
* Prints offset_mv, the source in series with inp that models the comparator: it decides q high
* when vinp - vinn + offset > 0.

.control
set num_threads=1

* BISECTION
* The first decision after the operating point is read just before the second rising edge.
* The two ends are checked first, then 12 halvings of +-40 mV leave 19.5 uV. The search state
* is kept in shell variables, because vectors live in the plot of one run.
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

  let threshold = vecmax(v(clk_offset)) / 2
  meas tran qread find v(q_offset) at=80n
  meas tran qbread find v(qb_offset) at=80n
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
