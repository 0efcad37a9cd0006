include = "tests/cases/results/limits.toml"

[[spec]]
name = "sample_offset"
figure = "sample_offset.offset_n1_pa"
min = -10
max = 10
unit = "pA"
about = "Offset between the held samples"

[[spec]]
name = "noise_stretch"
figure = "noise.noise_pa"
max = 0.5
unit = "pA"
stretch = true
about = "Noise, stretch"
