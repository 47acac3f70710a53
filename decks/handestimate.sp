* toniq hand estimate: $cell, $corner, $samples samples, seed $seed
* ----------------------------------------------------------------------------
* handestimate.sp : mismatch samples of one cell on one ideal input edge
* ----------------------------------------------------------------------------

* Models with mismatch, each instance drawing its own from the seed
.option seed=$seed
$models
.include $netlist

* Corner
.temp $temperature
.param vdd=$supply

* Supplies
$supplies

* Input, one source for every sample
Vin input 0 PWL(0 0 $start 0 $end {vdd})

* Samples, each with its own load
$instances

.control
tran $step $stop 0 $step
$measures
.endc
.end
