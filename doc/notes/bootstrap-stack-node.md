# Bootstrap stack node

The slow inverter that drives SMPL pulls down through the 1 um long MI3N
stacked on the minimum-length MI3F, which the fast-corner leakage redesign
added to cut the inverter's off-leakage in reset and hold. The node between
them, SMPLF, is now driven in every phase. MI3F holds it at VSS while EN is
high, and a PMOS, MI3H (0.15u/0.13u, gate on EN), holds it at VDD while EN is
low.

## Cause

Before MI3H was added, SMPLF floated whenever EN was low. At the crossing ss,
1.32 V, 0 C (`make crossings`, extracted front end) the sample bench's largest
drain-source voltage was 1.484 V, on MI3N of each switch. SMPLF went to
-0.154 V while SMPL sat at 1.33 V, just as EN started to rise and SLOWB fell.
The extraction gives SMPLF 4.19 fF to VSS, 1.20 fF to EN, 1.61 fF to SLOWB
and 0.49 fF to SMPL, so the edges of EN and SLOWB were coupled onto the
floating node. Design review R20 lists it.

## Fix

MI3H and MI3F form an inverter on EN whose output is SMPLF, so the node is
never left floating and no edge can hold it beyond a rail. In reset and hold
MI3N then has no voltage across it and MI3F takes the whole supply. MI3F
alone at 1.32 V leaks 0.29 nA at the fast corner, against 0.12 nA for the
floating stack and 3.69 nA for MI3N alone (fast-corner leakage note), so most
of the leakage gain is kept.

A MIM capacitor on SMPLF was not used, because it only shrinks the
excursion. MI3H was first drawn 1 um long to leak less while tracking. EN's
fall then took SMPLF to -0.090 V before MI3H turned on, and MI3H saw 1.409 V
(boundary-ramp deck below, extracted, ss, 1.32 V, 0 C). On the schematic,
in the same deck, SMPLF also reached 1.668 V with the 1 um device, which put
1.668 V across MI3F. At minimum length MI3H pulls SMPLF up while EN is still
falling, and the schematic's largest device voltage there is 1.366 V.

MI3H adds one device a switch. The drawn front end grows from 201.5 um by
87.1 um to 204.8 um by 87.1 um (17,845 um2), and `signoff run
signoff/frontend.toml` ends `SIGNOFF PASS` with 318 devices matched.

## Results

Each figure is from the extracted front end. To run the edges as the
routed sequencer gives them, a scratch copy of the sample deck drives SMP
from an ideal source with a 0.14 ns rise and a 0.114 ns fall. It holds
eight frames of 10 us at -1, +1, -1, +1, 0, -0.5, +0.5 and -1 of full
scale, with a 20 ns step ceiling, and writes every node that
`benches/stress.py` asks for. Its netlist is the extraction of
`signoff sim signoff/frontend.toml sample`, run before and after the change.

| Condition | SMPLF lowest, before | SMPLF lowest, after | MI3N drain-source, before | MI3N drain-source, after | Largest on any device, after |
|---|---|---|---|---|---|
| typical | -0.112 V | -0.030 V | 1.322 V | 1.185 V | 1.247 V |
| slow | -0.162 V | -0.056 V | 1.249 V | 1.059 V | 1.135 V |
| fast | -0.068 V | -0.017 V | 1.364 V | 1.305 V | 1.375 V |
| ss, 1.32 V, 0 C | -0.156 V | -0.042 V | 1.486 V | 1.296 V | 1.370 V |

The largest device voltage before was 1.322, 1.249, 1.365 and 1.486 V. After
the change it lies on MI4N (gate to source, with SMPL above VDD) and, at the
slow corner, on MI3H. SMPLF now dips by at most 56 mV, which is edge coupling
onto a driven node. The other bootstrap nodes move as far beyond the rails at
the logic edges. YB reaches -0.076 V (ss, 1.32 V, 0 C), SMPB -0.055 V (slow),
BB -0.039 V and SMPL 1.375 V (fast, VDD + 55 mV). Every one of them is driven
at every moment, and no device exceeds 1.375 V.

The sign-off's own sample bench (2 ns SMP edges through 500 ohm) gives the
figures below. Those before at the three corners are the clean-clone run at
9eaabe9 in the README.

| Figure | Before | After |
|---|---|---|
| Largest drain-source voltage, typical, slow, fast | 1.292, 1.245, 1.366 V | 1.239, 1.136, 1.362 V |
| Largest gate-source voltage, typical, slow, fast | 1.240, 1.115, 1.366 V | 1.247, 1.121, 1.375 V |
| Largest drain-source voltage, ss, 1.32 V, 0 C | 1.484 V | 1.361 V |
| Sample line deviation, typical, slow, fast | 0.013, 0.021, 0.040 LSB | 0.013, 0.021, 0.043 LSB |
| Sample line deviation, ss, 1.32 V, 0 C | 0.014 LSB | 0.016 LSB |
| Hold droop, fast | 0.35 LSB | 0.346 LSB |

The after figures at the three corners come from `signoff run
signoff/frontend.toml`. The figures at ss, 1.32 V, 0 C, before and after,
come from `signoff sim signoff/frontend.toml sample --corner slow --at
vdd=1.32 --at temp=0`. The
hold droop comes from `signoff sim signoff/botaq.toml hold --corner fast`.
The bootstrap gate fault still fails the sample row (19.7 LSB at typical).

The bootstraps' VDD current in hold was read from a scratch deck that holds
the front end alone, with each plate held through 500 ohm at its reset level
and SMP pulsed once. The current is averaged from 15 us to 35 us after SMP
falls, at the fast corner.

| Input | Before | After |
|---|---|---|
| 0 | 23.00 nA | 23.35 nA |
| +1 of full scale | 23.58 nA | 23.93 nA |

Both switches together draw 0.35 nA more, about 0.5 nW at 1.32 V.

## Over-range inputs

While the switch holds, MID sits at VDD and GATE at VSS, so the plate-side
device of the T switch, MSWB, carries VDD plus however far its plate goes
below VSS. Over-range frames (1.05 of full scale) take the low top plate
below VSS during the conversion. To see it, a scratch copy of the hold bench
converted +1.05 and -1.05 of full scale (extracted front end, the comparator
and the drivers from their schematics, the sequencer's 2 ns edges) and
wrote every bootstrap node.

| Condition | Lowest top plate | MSWB drain-source |
|---|---|---|
| typical | -0.145 V | 1.344 V |
| slow | -0.107 V | 1.186 V |
| fast | -0.144 V | 1.464 V |
| ss, 1.32 V, 0 C | -0.174 V | 1.492 V |

The figure is inside 1.5 V at every condition, but by 8 mV at ss, 1.32 V,
0 C. It is the same in both polarities. The next largest is MS1 at 1.386 V,
from VIN at 1.05 of full scale to the discharged BB. An NMOS pull-up on MID
with its gate on SMPL, which leaves MID a threshold below VDD in hold, was
tried in place of MPM.
It raised the hold droop at the fast corner from 0.346 to 0.502 LSB (signed
+0.502 against -0.346), above the 0.5 LSB budget, so MPM stays.
