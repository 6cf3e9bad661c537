# Stack nodes and switch gates of the drivers

Every gate of the drivers' decode turns a switch on through a 0.15u/1u device,
and each long NMOS has a 0.15u/0.13u NMOS under it for the fast-corner
leakage (see the note on fast-corner leakage). Each stack node that can float,
and each switch gate, now carries a kit MIM capacitor to VSS:

| Node | Subcircuit | Capacitor | Kit size |
|---|---|---|---|
| FOOT, under the long NMOS | bpdrv_inv_pgate, bpdrv_nand2_pgate | 10 fF | 2.6 um by 2.6 um |
| MID, UPPER, LOWER of the PMOS stacks | bpdrv_nor2_ngate, bpdrv_nor3_ngate | 7 fF | 2.2 um by 2.2 um |
| MID of the NMOS stack | bpdrv_nand2 (M0 only) | 7 fF | 2.2 um by 2.2 um |
| GCMP, GREF, GCMN, GGND, GAQ | every decode | 6 fF | 2 um by 2 um |

The 28 drivers hold 204 of these capacitors, about 1,000 um2 of MIM. Each one
has its first terminal (the model's PLUS) on VSS, for the reason given under
Operating point below.

## Cause

The sequencer's output buffers switch a select in about 0.1 ns (0.14 ns
rising, 0.114 ns falling as a full-swing ramp). An edge that fast turns a long
device off before its channel charge can drain to the side that is held, so
a share of that charge, of the order of 1 fC for a 0.15u/1u device, lands on
each node beside it. A node of a few fF then moves by 0.3 to 0.5 V, until a
junction clamps it:

- FOOT, floating once the select falls, goes below VSS while the gate's
  output rises to VDD, so the long NMOS above it sees VDD plus the dip. This is
  the fault in design review, R20.
- GCMN goes above VDD as GCMP rises, through the long PMOS of
  bpdrv_inv_ngate. GREF and GGND go below VSS as SELREF falls, and GCMP as
  SELCM falls. The switches of the 1, 2 and 4 unit drivers and the dummies
  have the smallest gates, so they move most.
- MID of a NOR pull-up goes above VDD when both of its inputs rise at once,
  which the sequencer never does but the drivers bench's every-select-high
  phase (and a power-up select state) does.

Before the change, at ss, 1.32 V, 0 C, FOOT reached -0.49 V, GCMN 0.45 V above
VDD, GGND and GAQ 0.41 V below VSS and the NOR stack nodes 0.54 V above VDD.
With the capacitors, no node of the bench leaves a rail by more than 0.15 V
at any of the four conditions below (FOOT -0.11 V at fast, the switch gates
within 0.09 V). A PMOS holding FOOT at VDD while the select is low was
considered instead and not kept, because the short NMOS under the long one
would then leak 0.29 nA in place of 0.12 nA for the pair at the fast corner
(about 9 nW over the 42 gates that rest with it off in reset).

## Results

The drivers bench takes one driver of each kind through every select high and
then every select low, and an M and an L driver of each kind (and M0 and L0)
through the plates' sequences, with the edges above on every select. It
prints the largest voltage between any two of drain, gate and source over its
418 MOS devices. The drivers are simulated from their schematics in every
figure below, and the steps, settle and convert benches hold the extracted
front end. The figures before come from the same benches with
circuits/bpdrv.spice as it was at commit fbcb8ad. For both columns the steps
deck was regenerated with the same ramps on every select, while SMP and the
comparator clock kept their 2 ns edges. That deck is not committed.

| Figure | Before | After |
|---|---|---|
| Largest Vds, Vgs, Vgd, typical | 1.661, 1.473, 1.520 V | 1.291, 1.277, 1.298 V |
| Largest Vds, Vgs, Vgd, slow | 1.606, 1.406, 1.461 V | 1.166, 1.156, 1.178 V |
| Largest Vds, Vgs, Vgd, fast | 1.703, 1.560, 1.583 V | 1.429, 1.390, 1.409 V |
| Largest Vds, Vgs, Vgd, ss, 1.32 V, 0 C | 1.854, 1.623, 1.671 V | 1.411, 1.400, 1.422 V |
| Terminal pairs above 1.5 V, typical, slow, fast, ss at 1.32 V and 0 C | 38, 14, 148, 187 | 0, 0, 0, 0 |
| Idle current in reset, fast: VDD, VREF, VCM, VAQ | 49.881, 24.174, 4.741, 0.325 nA | 49.881, 24.174, 4.741, 0.325 nA |
| Shoot-through charge, typical, slow, fast | 0.0348, 0.0005, 0.0484 fC | 0.0074, 0.0010, 0.0240 fC |
| Step error, typical, slow, fast | 0.0470, 0.0402, 0.0800 LSB | 0.0471, 0.0403, 0.0803 LSB |
| DAC settling after D9, typical, slow, fast | 0.0482, 0.0437, 0.0596 LSB | 0.0482, 0.0437, 0.0596 LSB |
| Power converting, fast, eight inputs (convert bench) | 0.320 uW | 0.336 uW |
| Idle power in reset, fast (convert bench) | 0.142 uW | 0.142 uW |
| Reference current, every select high, typical, slow, fast | 0.158, 0.154, 1.234 nA | 0.095, 0.044, 1.229 nA |
| Reference current, every select low, typical, slow, fast | 0.098, 0.003, 3.722 nA | 0.098, 0.003, 3.722 nA |

The largest figures after the change come from M0's NOR3 (Vds of its long
PMOS in the every-select-high phase), from the REF PMOS of M0 (Vgs) and from
the REF gate NAND of L0 and the 1 unit driver (Vgd of the series PMOS on
GCMP). The margin is 71 mV at the fast corner. The same bench at tt and ff
with 1.32 V and 0 C gave 1.420 V and 1.427 V.

The idle currents come from a scratch deck, not committed, that holds all 28
drivers in reset, each with its group's MIM as the plate, and averages them
from 10 to 20 us of a transient at the fast corner. The capacitors add no DC path, so the currents agree to every digit
printed, and the 101.0 nW that the drivers draw there is unchanged. The
reference currents with every select high and low before the change differ
from those of the clean-clone run in the results (0.031, 0.087, 1.21 nA and
0.098, 0.003, 3.72 nA), because the bench's selects now switch in 0.14 ns and
it runs 12.5 us instead of 5.5 us.

The capacitors cost converting power. Every switch gate now swings its 6 fF
with the switch, and the convert bench at the fast corner (extracted front
end) gives 0.336 uW against 0.320 uW (0.3195 and 0.3360 uW printed), so the
own budget of 0.35 uW keeps 14 nW of margin in place of 30. The idle power,
the line deviation (0.43 LSB) and the model agreement (1 LSB) are unchanged.
The gate capacitors of the 16 and 32 unit drivers, whose switch gates are
already large, are the first to trim if that margin is needed. That was not
tried here.

A maximum step of 0.5 ns in the drivers bench gave the same stress figures to
the fourth digit at the fast corner and at ss, 1.32 V, 0 C. Run side by side,
the steps bench took 77.6 s of CPU time at the typical corner against 75.0 s
before, and the convert bench at the fast corner 757 s against 745 s.

## Trimming the capacitors for power

The capacitors on nodes that swing at each plate move are charged from VDD
every conversion, and the convert bench at the fast corner (extracted front
end, drivers and comparator from their schematics) gives 0.3467 uW against
the own budget of 0.35 uW since the comparator's clock-gate capacitors were
added. A trim of the drivers' capacitors to what each node needs was tried in
commit c542868 and then reverted, because it won back 6.3 nW and not the
10 nW that the budget needs. The sizes tried were these:

| Node | Capacitor tried |
|---|---|
| FOOT | 10 fF, unchanged |
| MID of bpdrv_nor2_ngate | 4 fF (1.6 um by 1.6 um) |
| UPPER, LOWER of bpdrv_nor3_ngate | 7 fF, unchanged |
| MID of bpdrv_nand2 | 2 fF (1.14 um by 1.14 um) |
| Switch gates of the 1, 2 and 4 unit drivers, M0 and L0 | 3.6 fF (1.5 um by 1.5 um) |
| Switch gates of the 8, 16 and 32 unit drivers | 2 fF (1.14 um by 1.14 um) |

| Figure | Uniform capacitors | Trimmed |
|---|---|---|
| Power converting, fast (convert bench) | 0.3467 uW | 0.3404 uW |
| Idle power in reset, fast (convert bench) | 0.143 uW | 0.143 uW |
| Largest Vds, Vgs, Vgd, typical | 1.291, 1.277, 1.298 V | 1.335, 1.320, 1.343 V |
| Largest Vds, Vgs, Vgd, slow | 1.166, 1.156, 1.178 V | 1.217, 1.217, 1.237 V |
| Largest Vds, Vgs, Vgd, fast | 1.429, 1.390, 1.409 V | 1.461, 1.424, 1.444 V |
| Largest Vds, Vgs, Vgd, ss, 1.32 V, 0 C | 1.411, 1.400, 1.422 V | 1.459, 1.450, 1.474 V |
| Shoot-through charge, fast (steps bench) | 0.024 fC | 0.022 fC |
| Step error, fast (steps bench) | 0.080 LSB | 0.080 LSB |

The uniform column's power is the one recorded for
`signoff sim signoff/botaq.toml convert --corner fast -j 1` at commit
279a76f, which was not run again for this table, and its stress figures are
those of the Results table above. The
trimmed column comes from the same commands on c542868 (drivers at typical,
slow and fast, steps at fast). The steps bench at typical and slow, the
settle bench and the frames bench were not run on the trim.

Two more steps were measured in the drivers bench and not kept:

- With no gate capacitor at all, the 32 unit driver stays within 1.5 V on
  its own switch gates, but the 16 unit driver reaches 1.533 V and the 1 unit
  driver 1.754 V at ss, 1.32 V, 0 C.
- With 2 fF on every switch gate and on the NOR stack nodes, the stack node
  of bpdrv_nor2_ngate puts 1.51 V on its long PMOS at the fast corner in the
  every-select-high phase, and GCMP of the small drivers puts 1.505 V across
  the series PMOS of their REF gate NAND at ss, 1.32 V, 0 C.

The trim above keeps a margin of 26 mV at ss, 1.32 V, 0 C, against 71 mV at
the fast corner before. The remaining 4 nW would have to come from FOOT,
whose 56 capacitors of 10 fF set the largest Vds at the fast corner, or from
the stack nodes of the NOR pull-ups, whose kick comes only from the
every-select-high phase of the bench.

## What is kept

The clean-clone `.ci/run` at commit f5ca5fd, with the uniform capacitors and
the comparator's clock-gate capacitors on GX and GY, gave 0.3495 uW at the
fast corner, 0.5 nW inside the own budget, so part of the trim is kept. The
frames bench then showed what the drivers bench alone does not: with 2 fF on
the switch gates of the 8 unit driver, or 3.6 fF on those of the 4 unit one,
a plate rose up to 0.17 V above VDD at the fast corner when its REF gate was
kicked towards off, 1.48 to 1.49 V across its GND switch. The drivers of 8
units and fewer therefore keep 6 fF on every switch gate. The 16 and 32 unit
drivers take 2 fF, the NOR2 stack node 4 fF and the M0 NAND2 stack node 2 fF,
and GX alone carries a capacitor in the comparator. With that, at commit
d29d452 and a5ca982 (`signoff sim signoff/botaq.toml convert --corner fast`
and `frames --corner slow,fast`, extracted front end, 2026-12-26), the
converting power at the fast corner is 0.3429 uW, the drivers bench's largest
voltage is 1.463 V (ss, 1.32 V, 0 C), and the frames bench's largest is
1.479 V at the fast corner, on the GND switch of a 32 unit plate that rises
above VDD, and 1.482 V at ss, 1.32 V, 0 C, on a bootstrap's plate-side
T-switch device (the drivers' largest there is 1.481 V). Both margins are
thin, 7 nW and 18 mV. A plate's rise above VDD, not a stack node, now sets
the drivers' largest device voltage, so the next step is the REF gate's hold
while a neighbour's edge couples through the array.

## Operating point

With the capacitors' PLUS terminal on the stack node, the settle bench's
operating point failed at the slow corner (gmin and source stepping both
failed, and the transient operating point stopped on a time step too small at
node vdd). The drivers and steps benches fell back to a transient operating
point at some corners as well. The kit's cap_cmim puts a 55 mohm resistor in
series with its PLUS terminal, and on a stack node that floats at DC that
leaves a second floating node joined to it by 18 S. With PLUS on VSS the
resistor joins two driven nodes, every operating point of the benches above
converges, and the settle bench at the slow corner gives 0.0437 LSB as
before.

## Running the checks

You can rerun the stress figures at any condition, for example:

```
signoff sim signoff/botaq.toml drivers --corner slow --at vdd=1.32 --at temp=0 --out build/scratch/drivers_cold -j 1
signoff sim signoff/botaq.toml drivers --corner fast --out build/scratch/drivers_fast -j 1
```

The post script names the worst device of each figure. If you add or rename a
MOS in the drivers, write its nodes into the deck's `write stress.raw` line
as well, because the post script fails on a node that the record lacks (the
drivers bench's tests compare the two).
