* CDAC WEIGHTS
* Writes weights.txt, one group a line: side, bottom-plate index, capacitance in farads.

.control
set num_threads=1
set numdgt=10
shell rm -f weights.txt
alter @v.xrefp.vsrc[acmag] = 1
let omega = 2*pi*fmeas

* SPLIT GROUPS
* Group index, P driver and N driver, from C9a down to C2b.
let index = 16
foreach half a9 b9 a8 b8 a7 b7 a6 b6 a5 b5 a4 b4 a3 b3 a2 b2
  alter @v.xp{$half}.vsrc[dc] = $&vdd_level
  alter @v.xn{$half}.vsrc[dc] = $&vdd_level
  ac lin 1 $&fmeas $&fmeas
  let cp = imag(i(vholdp)/(v(bpp$&index) - v(vtp)))/omega
  let cn = imag(i(vholdn)/(v(bpn$&index) - v(vtn)))/omega
  echo "p $&index $&cp" >> weights.txt
  echo "n $&index $&cn" >> weights.txt
  destroy ac1
  alter @v.xp{$half}.vsrc[dc] = 0
  alter @v.xn{$half}.vsrc[dc] = 0
  let index = index - 1
end

* C1
* Only the P side moves, from VCM to VREFP or VREFN. The N side's C1 stays at VCM, so no
* driver can step it.
alter @v.xp1u.vsrc[dc] = $&vdd_level
ac lin 1 $&fmeas $&fmeas
let cp = imag(i(vholdp)/(v(bpp0) - v(vtp)))/omega
echo "p 0 $&cp" >> weights.txt
.endc
