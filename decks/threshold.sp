* toniq threshold: $kit transistor flavours at $temperature C
* ----------------------------------------------------------------------------
* threshold.sp : constant-current threshold sweep of each flavour
* ----------------------------------------------------------------------------

* Models
$models

* Corner
.temp $temperature

* Devices, source and body grounded, each drain at its own bias
$devices

.control
$sweeps
.endc
.end
