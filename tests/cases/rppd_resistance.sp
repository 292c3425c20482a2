rppd array resistance at one corner
* ------------------------------------------------------------------------------
* rppd_resistance.sp    resistance from a to b of one rppd_array
* ------------------------------------------------------------------------------
* The test supplies the corner header, the netlist and the cell's name. A
* small voltage keeps every segment near zero bias, where the model's field
* and depletion terms are negligible.

.include NETLIST

Xdut  a 0 0  CELL
Va    a 0    dc 0.1

.control
op
let resistance = -0.1 / i(Va)
echo "resistance = $&resistance"
.endc
.end
