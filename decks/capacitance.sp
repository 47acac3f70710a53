* toniq capacitance: $cell pin $pin, $corner
* ----------------------------------------------------------------------------
* capacitance.sp : input pin charge over swing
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
Vpin $pin 0 PWL(0 {low} {start} {low} {start+ramp} {high})

* Cell
$dut

.control
$points
.endc
.end
