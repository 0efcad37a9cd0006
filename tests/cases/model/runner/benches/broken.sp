* broken: a deck whose subcircuit does not exist
vsup top 0 {vdd}
xhalf top mid gamma

.control
set num_threads=1
op
.endc
.end
