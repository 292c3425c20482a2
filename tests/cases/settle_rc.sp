rc step for the settling measurement
* ------------------------------------------------------------------------------
* settle_rc.sp    one RC-fed gate stepped at 125 ns
* ------------------------------------------------------------------------------
Vrail rail 0 pwl(0 0 125n 0 125.01n 0.76)
Rfeed rail gate 400
Cgate gate 0 25p

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 400n 0 0.05n
wrdata rc_wave.txt v(gate)
echo "rc done"
.endc
.end
