bias start-up
vdd vdd 0 pwl(0 0 1u {vdd})
xdut vbn vb_rf vb_lo vbu vdd 0 bias
.control
tran 10n 5u
echo "start_us = 0"
.endc
.end
