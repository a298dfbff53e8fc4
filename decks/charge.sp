* imprint-pins charge bench: $cell at $corner
* one probe a pin and state, all on one pin waveform; fN copies the source's
* current into a 1 F capacitor, so v(qN) is the charge delivered, in fC

.lib "$models" $section
.include "$netlist"
.temp $temperature
.options $options

vsupply vdd 0 $vdd
vground vss 0 0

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
tran $step $stop
write $raw $saves
.endc
.end
