probe
vdd vdd 0 {vdd}
r1 vdd 0 1k
.control
op
echo "error_mv = 1"
.endc
.end
