* toniq path: $top in $kit, $corner
* ----------------------------------------------------------------------------
* path.sp : transistor-level run of a timed chain
* ----------------------------------------------------------------------------

* Models
$models
.include $netlist

* Corner
.temp $temperature
.param vdd=$supply start=$start

* Supplies
$supplies

* Stimulus
$stimulus
Vfrom $source 0 PWL(0 0 {start} 0)

* Chain and load
$instances
Cload $sink 0 $load

.control
$points
.endc
.end
