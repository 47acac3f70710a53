* toniq arc: $cell $related to $output, $edge output, $corner
* ----------------------------------------------------------------------------
* arc.sp : one combinational edge over table points
* ----------------------------------------------------------------------------

* Models
$models
.include $netlist

* Corner
.temp $temperature
.param vdd=$supply ramp=$first_ramp load=$first_load

* Supplies
$supplies

* Stimulus
$stimulus

* Cell and load
Xdut $ports $cell
Cload $output 0 {load}

.control
$points
.endc
.end
