* supply: rejection of supply ripple in the integration phase at n = 10
.param range_level=0
.include benches/supply_channel.spice
.end
