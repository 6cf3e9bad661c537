# Two switches on one bottom plate

In the drivers every select passes through inverters of its own, one to the
REF PMOS and the CM PMOS half, and two to the CM NMOS half and to the AQ and
GND NMOS. Nothing keeps one switch off while another is on. A move changes two
selects at the same edge, so the switch that turns on and the one that turns
off conduct together for a fraction of a nanosecond, and a select state that
is not one-hot, such as the one before reset at power-up, turns on every
selected switch.

## Measured on the drivers as they are

The steps deck was extended to save every switch's channel current, and a
drivers deck drove one driver of each kind with every select high and then
low (typical, slow and fast corners, extracted front end).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Largest charge from one reference to another through a plate at one edge | 63.1 fC | 11.0 fC | 128.5 fC |
| Steady reference current, every select high | 317 uA | 193 uA | 479 uA |
| Steady reference current, every select low | 0.05 nA | 0.003 nA | 2.65 nA |

The worst edge is the plate reset, with BNM6 going from VCM to VSS (26.9 fC at
typical).

## Fix tried and not kept

Each driver decoded its selects with a fixed priority, CM over REF over AQ over
GND, through NAND and NOR gates with no loop, and every gate that drives a
switch turned it off through 0.13 um devices and on through a 1 um long one.
That took the largest charge to 0.050, 0.002 and 0.039 fC and the every-select
-high current to 0.048, 0.038 and 2.6 nA (leakage), with the same codes, step
errors and alpha as before, for 180 more transistors in the 28 drivers.

In the whole circuit it did not hold up. One conversion run took 56 % more CPU
time (103 s to 161 s at typical, input +0.299074 FS), and in the convert bench
four of the eight runs at the typical corner stopped on time-step failures at
the 100 ns ceiling and one again at 20 ns. The CPU budget of `.ci/run` had no
room for that, so the drivers stay as they were and break before make stays
on the pending list. A decode with fewer devices, or one whose slow turn-on
edges the kit's models integrate without failing, is the next step.
