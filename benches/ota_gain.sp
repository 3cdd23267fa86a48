probe
Vdd vdd 0 {vdd}
R1 vdd 0 1k
.control
set num_threads=1
op
echo "x = 1"
.endc
.end
