# Coupling between the bootstrap's tracks

The first bootstrap layout ran one Metal3 track a net at a pitch of 0.45 um.
On its extracted netlist the sample bench at the typical corner gave device
voltages of up to 1.356 V (gate to drain of MPM) and 1.303 V (gate to source of
MI4N), against 1.225 V on the schematic. Long neighbouring tracks coupled GATE
to MID by 6.5 fF, so that the gate's fall at the end of tracking pulled MID
below VSS, and EN to SMPL by 4.8 fF, which lifted SMPL above VDD.

A VSS shield between each two tracks brought the device voltages back to
1.235 V, but it loaded the boosted domain. BT and GATE gained 34 fF and 24 fF
to nets outside that domain, mostly the shields, and GATE minus VIN in the
middle of tracking fell from 1.115 to 1.135 V on the schematic to 0.998 to
1.112 V, lowest at the top of the input range.

The nets of the boosted domain (BB, GATE, BT and YB) move together, so their
tracks now lie side by side with no shield between them, and every capacitor's
top plate leaves on its inner side. BT and GATE then carry 9 fF and 12 fF to
nets outside the domain, against the 8 fF that the schematic's wire estimates
gave them together. On the extracted netlist at the typical corner, GATE minus
VIN is 1.071 to 1.114 V, the largest device voltage is 1.236 V, and the held
levels lie within 0.014 LSB of a straight line.
