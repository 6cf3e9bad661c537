# Two switches on one bottom plate

In the first drivers every select passed through inverters of its own, one to
the REF PMOS and the CM PMOS half, and two to the CM NMOS half and to the AQ
and GND NMOS. Nothing kept one switch off while another was on. A move changes
two selects at the same edge, so the switch that turned on and the one that
turned off conducted together for a fraction of a nanosecond. The worst case
was a plate going from VCM to VSS at reset, where the CM NMOS half turns off
two inverter delays after SELCM falls and the GND NMOS turns on two delays
after SELGND rises. A select state that is not one-hot, such as the one before
reset at power-up, turned on every selected switch.

## Fix

Each driver now decodes its selects with a fixed priority, CM over REF over AQ
over GND. Any select state, every select high included, therefore turns on at
most one switch of a plate. The decode is a chain of gates without a loop.

| Switch gate | Gate | Switch on when |
|---|---|---|
| CM PMOS (GCMP) | inverter of SELCM | SELCM |
| CM NMOS (GCMN) | inverter of GCMP | SELCM |
| REF (GREF) | NAND of SELREF and GCMP | SELREF, not SELCM |
| AQ (GAQ) | NOR of SELREF and NAND(SELAQ, GCMP) | SELAQ, not SELCM or SELREF |
| GND (GGND) | NOR of SELREF and NAND(SELGND, GCMP, AQ enable) | SELGND alone |

The AQ enable appears only in the M0 dummy, and the L0 dummy has no GND switch.

The order of the chain and the sizes give break before make on every move:

- REF, AQ and GND are enabled by GCMP. When SELCM rises, the falling GCMP
  turns them off as it passes their gate thresholds, long before it is low
  enough to turn the CM PMOS on. When SELCM falls, REF turns on only once GCMP
  is above VDD minus a PMOS threshold, and GCMN has fallen by then.
- SELREF pulls the AQ and GND gates low through short devices as soon as it
  passes an NMOS threshold, while the REF gate's 0.6 um pull-up holds it high
  until SELREF is near VDD.
- Every gate that drives a switch turns it off through 0.13 um devices and on
  through a 1 um long one, so REF turning off on a move to VCM or VSS is over
  long before the other switch turns on.

Each select still drives only gate inputs of the driver's own decode, so the
switch energy is drawn from VDD. The ports of every driver are unchanged.

## Results

The steps bench now prints `shoot_through_fc`, and the new drivers bench
prints the steady reference currents of one driver of each kind with every
select high and with every select low. Both benches ran at all three corners
on the first and on the new drivers.

| Figure | Corner | First drivers | Break before make |
|---|---|---|---|
| shoot_through_fc | typical | 63.14 fC | 0.050 fC |
| | slow | 10.96 fC | 0.0021 fC |
| | fast | 128.47 fC | 0.039 fC |
| allhigh_ref_current_na | typical | 317,365 nA | 0.048 nA |
| | slow | 192,713 nA | 0.038 nA |
| | fast | 478,786 nA | 2.60 nA |
| alllow_ref_current_na | typical | 0.050 nA | 0.048 nA |
| | slow | 0.0026 nA | 0.0026 nA |
| | fast | 2.65 nA | 2.59 nA |

The largest shoot-through of the first drivers was 26.9 fC on BNM6 at the
typical corner. With every select high, the largest current flowed from VREF
into bpdrv_rcg_w32. With the steps deck typed out for 0.1 ns select edges in
place of the benches' 2 ns, the new drivers still give 0.041 fC at the typical
corner, 0.0004 fC at the slow corner and 0.050 fC at the fast corner.

The step error and alpha are unchanged at the typical corner (0.0468 LSB and
0.98439, against 0.0467 LSB and 0.98439), as is the settle bench (0.0482 LSB).
The convert bench gives the codes 667 at +0.299074 FS and 18 at -0.95 FS, as
before, and 0.1416 uW and 0.1382 uW against 0.1364 uW and 0.1335 uW.

The 28 drivers now hold 582 transistors instead of 402, six more for each
driver with three switches and twelve more for the M0 dummy. This adds about
a third to the transistors of a whole-circuit run, and each Newton iteration
costs as much more. One conversion run at +0.299074 FS took 160.9 s of CPU time
against 102.9 s, both run side by side on one machine.

Note that the top plates now move differently at the plate reset, because the
plates going to VREF and to VSS no longer arrive together. At +0.299074 FS the
P top plate peaks at 0.901 V about 5 ns after the edge and is back at 0.778 V
within 10 ns, where the first drivers dipped the N top plate to 0.248 V instead. At -0.95 FS the
lowest top-plate value rose from -0.102 V to -0.059 V.

## Measurement

The steps bench saves the kit's channel current (ids) of every switch device
through the top level's driver subcircuit, with the plates and the references.
ids is a magnitude, so each switch current takes its direction from its
reference against its plate. At each moment, the current that enters a plate
through some switches and leaves through others has passed from one reference
to another. It is summed over 100 ns from each edge, less each plate's settled
level over the last fifth of that window, so leakage through the switches that
are off does not count.
