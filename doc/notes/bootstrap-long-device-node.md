# Floating node between long devices

The bottom-plate follower was first built from two 0.15u/7u NMOS devices in
series. In the sample bench at the typical corner the node between them jumped
to 8.6 V within 0.1 ns of the gate starting to rise, and the device-voltage
check reported 8 V. The node carries only junction and overlap capacitance,
while the quasi-static channel charge of the long devices is assigned to it at
once. The spike is a model artefact, but it also makes the run sensitive to the
time step. The follower is now one 0.15u/10u device, whose terminals are VIN and
the bottom plate with its 380 fF load.
