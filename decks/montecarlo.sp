* toniq $kind: $cell, $corner, seed $seed
* ----------------------------------------------------------------------------
* montecarlo.sp : one mismatch sample of one cell, every point of its arcs
* ----------------------------------------------------------------------------

* Models with mismatch, drawn once for the deck from its seed
.option seed=$seed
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
