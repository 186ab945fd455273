* TOP-PLATE TOTALS
* Follows the weights. Adds each side's total capacitance to model_deck.txt, for
* scripts/model.tcl. Each side is driven alone from its hold source, every bottom plate held by
* its driver.

.control
set num_threads=1
set numdgt=10
shell rm -f model_deck.txt
set frequency = "$&fmeas"
reset
alter @vholdp[acmag] = 1
ac lin 1 $frequency $frequency
let total = imag(-i(vholdp) / v(vtp)) / (2 * pi * $frequency)
echo "total p $&total" >> model_deck.txt
reset
alter @vholdn[acmag] = 1
ac lin 1 $frequency $frequency
let total = imag(-i(vholdn) / v(vtn)) / (2 * pi * $frequency)
echo "total n $&total" >> model_deck.txt
destroy all
.endc
