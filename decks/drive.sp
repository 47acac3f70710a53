* toniq drive: $cell on-current, $corner
* ----------------------------------------------------------------------------
* drive.sp : output current with the output held at half supply
* ----------------------------------------------------------------------------

* Models
$models
.include $netlist

* Corner
.temp $temperature
.param vdd=$supply level=0

* Supplies
$supplies

* Input and held output
Vin $input 0 {level}
Vout $output 0 {vdd/2}

* Cell
Xdut $ports $cell

.control
alterparam level=0
reset
op
let pull_up = abs(i(Vout))
print pull_up
alterparam level=$supply
reset
op
let pull_down = abs(i(Vout))
print pull_down
.endc
.end
