# Driver subcircuit broke the whole-circuit run

When the 28 bottom-plate drivers first moved into their own subcircuit,
`botaq_drivers`, its ports were the 86 selects, the 28 plates and then VREF,
VCM, VAQ, VDD and VSS, 119 in all. `make demo INPUT=0.3` then gave code 1020 in
place of 667, drew 394 uW and needed a smaller transient step. The expanded
netlist showed every driver device on a node named `{vdd}` in place of `vdd`,
so no inverter of any driver had a supply.

ngspice 45 treats a subcircuit port past the hundredth as a parameter
reference when a parameter of the same name exists, and the decks define
`.param vdd`. A test subcircuit with a resistor from VDD to VSS showed it: with
100 ports VDD stayed a node, and with 101 ports or more it became `{vdd}`. The
same subcircuit with VDD as its first port of 110 was expanded correctly.

The references and supplies now come first in the port list, and every port
past the hundredth is a select, whose name is never a parameter. The expanded
netlist of the whole circuit is the same as before the move apart from the
instance prefix, and `make demo INPUT=0.3` gives code 667 again. Keep any
subcircuit of more than 100 ports free of port names that a deck may use as a
parameter.
