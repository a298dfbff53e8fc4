* 100 fF at the pin beside a known 5 kohm to VDDIO, the resistor in a subcircuit of its own so that
* it can be declared by instance and terminal; at 1 kohm from the bench the pin rests at 0.55 V
.subckt cap_known A VDDIO VSSIO
c1 A VSSIO 100f
xk A VDDIO known_5k
.ends

* the known 5 kohm alone, a pin with no capacitance
.subckt known_only A VDDIO VSSIO
xk A VDDIO known_5k
.ends

* the known 5 kohm with a leak of 660 kohm (10.23%) or 690 kohm (9.78%) to VSSIO that is not declared;
* each share is the leak's static charge from the rise's crossing to its window's end (6.75 ns) over
* the 330 fC of 100 fF at 3.3 V
.subckt cap_known_leak_over A VDDIO VSSIO
c1 A VSSIO 100f
r1 A VSSIO 660k
xk A VDDIO known_5k
.ends

.subckt cap_known_leak_under A VDDIO VSSIO
c1 A VSSIO 100f
r1 A VSSIO 690k
xk A VDDIO known_5k
.ends

.subckt known_5k PIN SUPPLY
r1 PIN SUPPLY 5k
.ends

* the same 100 fF and 5 kohm in one subcircuit, for a run that does not declare the resistor
.subckt cap_known_flat A VDDIO VSSIO
c1 A VSSIO 100f
r1 A VDDIO 5k
.ends
