kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "noise"
figure = "noise.noise_pa"
max = 1.0
unit = "pA"
about = "Input-referred noise"

[[spec]]
name = "leakage"
figure = "leakage.leak_pa"
max = 10
unit = "pA"
corners = ["ff_hot"]
about = "Leakage"
