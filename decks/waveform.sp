* toniq waveform: $cell driver edges, $corner
* ----------------------------------------------------------------------------
* waveform.sp : chains of inv_1 whose last edges set the input shape of every deck
* ----------------------------------------------------------------------------

* Models
$models
.include $netlist

* Corner
.temp $temperature
.param vdd=$supply

* Supplies
$supplies

* Input, a straight ramp that the first stages forget
Vin n0 0 PWL(0 0 $start 0 $end $supply)

* Chains and their loads
$chain

.control
$points
.endc
.end
