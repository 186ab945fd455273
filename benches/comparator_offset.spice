comparator input-referred offset
.include benches/fixture.spice
.include spice/comparator.spice
.include spice/wires_comparator.spice

xsupply vdd vss 0 fixture_supply
.include benches/offset_setup.spice

.save v(clk_offset) v(q_offset) v(qb_offset) v(inp_offset) v(inn_offset)
.include benches/offset_search.spice
.end
