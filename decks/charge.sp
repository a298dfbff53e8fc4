* imprint-pins charge bench: $cell at $corner
* one probe a pin and state, each ramped to its own supply; fN copies the source's
* current into a 1 F capacitor, so v(qN) is the charge delivered, in pC

.lib "$models" $section
.include "$netlist"
.temp $temperature
.options $options

$supplies

$probes

.ic $initial

.control
* static pin currents with every pin low, then high
op
$static_low
$pins_high
op
$static_high
$pins_low
* count limit of the transient
stop after $points
tran $step $stop
write $raw $saves
.endc
.end
