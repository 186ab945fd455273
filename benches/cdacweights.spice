cdac weights: the charge each driver group moves onto the held top plates
* Front end (switches off) and CDAC with their wire loads, the top plates held at VCM. Each
* group in turn is driven to VREFP and every other group to VREFN, and a 1 MHz .ac on the VREFP
* pin gives that group's capacitance to its top plate as the current into the hold source over
* the voltage across the group. Couplings from any bottom-plate net to a top plate count in
* its group, as they do in a conversion. Writes weights.txt for scripts/weights.tcl.

.include benches/fixture.spice
.include spice/frontend.spice
.include spice/wires_frontend.spice
.include spice/cdac.spice
.include spice/drivers.spice
.include spice/wires_cdac.spice
.include spice/comparator.spice

.include benches/weights_setup.spice
.include benches/weights_control.spice
.end
