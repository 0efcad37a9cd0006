* noise_1pf: reset and integration phases at n = 10 in the 1 pF range
.param range_level=1
.include benches/noise_channel.spice
.end
