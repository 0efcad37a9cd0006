* failed_measure: a deck that asks for a vector it never made
vsup top 0 {vdd}
xhalf top mid alpha
xlow mid 0 alpha

.control
set num_threads=1
op
let level = v(absent)
echo "level = $&level"
.endc
.end
