carray weights: the charge each group of the drawn array moves onto its held top plate
* The top plate is held at VCM and every bottom plate sits at VREFN. Each group in turn steps to
* VREFP, and a 1 MHz .ac on its source gives the group's capacitance to the top plate as the
* current into the hold source over the voltage across the group. The level above places the
* array once a side, so the N side's lines repeat the P side's. Writes weights.txt for
* scripts/weights.tcl.

.include benches/fixture.spice

.param fmeas=1e6
.csparam fmeas={fmeas}
.csparam vrefp_level={vrefp_level}
.csparam vrefn_level={vrefn_level}

* TOP PLATE HELD AT VCM
vhold hold 0 {vcm_level}
rhold hold top 50
vvss vss 0 0

* BOTTOM PLATES
vbp16 bp16 0 {vrefn_level}
vbp15 bp15 0 {vrefn_level}
vbp14 bp14 0 {vrefn_level}
vbp13 bp13 0 {vrefn_level}
vbp12 bp12 0 {vrefn_level}
vbp11 bp11 0 {vrefn_level}
vbp10 bp10 0 {vrefn_level}
vbp9 bp9 0 {vrefn_level}
vbp8 bp8 0 {vrefn_level}
vbp7 bp7 0 {vrefn_level}
vbp6 bp6 0 {vrefn_level}
vbp5 bp5 0 {vrefn_level}
vbp4 bp4 0 {vrefn_level}
vbp3 bp3 0 {vrefn_level}
vbp2 bp2 0 {vrefn_level}
vbp1 bp1 0 {vrefn_level}
vbp0 bp0 0 {vrefn_level}

xarray top bp16 bp15 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss carray

.control
set num_threads=1
set numdgt=10
shell rm -f weights.txt
let omega = 2*pi*fmeas

* GROUPS
foreach index 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  alter @vbp{$index}[dc] = $&vrefp_level
  alter @vbp{$index}[acmag] = 1
  ac lin 1 $&fmeas $&fmeas
  let c = imag(i(vhold)/(v(bp$index) - v(top)))/omega
  echo "p $index $&c" >> weights.txt
  if $index > 0
    echo "n $index $&c" >> weights.txt
  end
  destroy all
  alter @vbp{$index}[acmag] = 0
  alter @vbp{$index}[dc] = $&vrefn_level
end

* TOP PLATE TO VSS
alter @vvss[acmag] = 1
ac lin 1 $&fmeas $&fmeas
let c = imag(i(vhold)/(v(vss) - v(top)))/omega
let top_parasitic_ff = c*1e15
echo "top_parasitic_ff = $&top_parasitic_ff"
.endc
.end
