* supply_1pf: rejection of supply ripple in the integration phase at n = 10 in the 1 pF range
.param range_level=1
.include benches/supply_channel.spice
.end
