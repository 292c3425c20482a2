cmim array capacitance at one corner
* ------------------------------------------------------------------------------
* cmim_capacitance.sp    capacitance from top to bottom of one cmim_array
* ------------------------------------------------------------------------------
* The test supplies the corner header, the netlist and the cell's name. At
* 1 MHz the model's 55 mohm series resistance is negligible, so the
* capacitance is the imaginary part of the current over 2 pi f.

.include NETLIST

Xdut  top 0  CELL
Vtop  top 0  dc 0 ac 1

.control
ac lin 1 1meg 1meg
let capacitance = -imag(i(Vtop)) / (2 * pi * 1e6)
echo "capacitance = $&capacitance"
.endc
.end
