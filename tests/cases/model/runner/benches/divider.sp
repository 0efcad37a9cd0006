* divider: a deck that runs
vsup top 0 {vdd}
xhalf top mid alpha
xlow mid 0 alpha

.control
set num_threads=1
op
let level = v(mid)
echo "level = $&level"
.endc
.end
