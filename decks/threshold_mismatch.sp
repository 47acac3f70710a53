* toniq threshold mismatch: $kit, $samples samples a flavour at $temperature C, seed $seed
* ----------------------------------------------------------------------------
* threshold_mismatch.sp : threshold sweep of mismatch samples of each flavour
* ----------------------------------------------------------------------------

* Models with mismatch, each instance drawing its own from the seed
.option seed=$seed
$models

* Corner
.temp $temperature

* Gates, the p-channel one mirrored so that one sweep serves both
Vgate gate_n 0 0
Egate gate_p 0 gate_n 0 -1

* Samples, source and body grounded, each drain at its own source
$devices

.control
dc Vgate 0 $supply $step
$measures
.endc
.end
