* toniq path: $top in $kit, $corner
* ----------------------------------------------------------------------------
* path.sp : transistor-level run of a timed chain
* ----------------------------------------------------------------------------

* Models
$models
.include $netlist

* Corner
.temp $temperature
.param vdd=$supply ramp=$ramp start=$start low=0 high=$supply

* Supplies
$supplies

* Stimulus
$stimulus
Vfrom $source 0 PWL(0 {low} {start} {low} {start+ramp} {high})

* Chain and load
$instances
Cload $sink 0 $load

.control
$points
.endc
.end
