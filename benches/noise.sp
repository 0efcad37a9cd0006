* noise: reset and integration phases at n = 10
.param range_level=0
.include benches/noise_channel.spice
.end
