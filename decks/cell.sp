* toniq $kind: $cell, $corner
* ----------------------------------------------------------------------------
* cell.sp : one cell, a ramp on every input, a load on every output
* ----------------------------------------------------------------------------

* Models
$models
.include $netlist

* Corner
.temp $temperature
.param vdd=$supply start=$start
.param $parameters

* Supplies
$supplies

* Inputs
$inputs

* Cell and loads
$dut
$loads

.control
$points
.endc
.end
