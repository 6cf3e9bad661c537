# Fast-corner leakage

At the fast corner (ff, 1.32 V, 70 C) most of the converter's power is
off-state leakage, and most of that flows in reset, when every M plate is at
VSS and every L plate at VREF. Leakage sets the fast-corner power, and there
the kit's lv NMOS does not follow the usual rule. A long device leaks more
than a short one.

## Cause

A DC operating point of single 0.15 um wide devices at the fast corner, with
Vgs = 0 and 1.32 V from drain to source (a scratch deck on the kit's mos_ff
models), gives these off-currents:

| Gate length | lv NMOS | lv PMOS |
|---|---|---|
| 0.13 um | 0.29 nA | 0.40 nA |
| 0.18 um | 0.66 nA | 0.29 nA |
| 0.25 um | 1.45 nA | 0.18 nA |
| 0.5 um | 3.29 nA | 0.069 nA |
| 1 um | 3.69 nA | 0.031 nA |
| 2 um | 2.97 nA | 0.016 nA |
| 4 um | 2.04 nA | |
| 1 um over 0.13 um, one gate | 0.12 nA | |

The long PMOS leaks less, as expected, and needs no change. The drivers make
every slow switch-gate edge with a 0.15u/1u device, and in reset the CM
select is low in all 28 drivers. The 0.15u/1u NMOS of each CM gate inverter
was then off with the whole supply across it, and so was the REF gate's long
NMOS on each of the 14 M plates. At 3.69 nA each, those 42 devices account for
about 155 nA, 58 % of the idle VDD current. The bootstrap's SMPL inverter (0.15u/1u) and the
comparator's latch tail (0.15u/4u) were off in the same way.

The VREF share came from the switches. In reset the REF PMOS of every M plate
is off with 1.32 V across it, and the VCM transmission gate of every L plate
sees 0.66 V between VREF and VCM with its PMOS at Vgs = 0.

## Fix

Every long NMOS that is off in reset now has a 0.15u/0.13u NMOS under it on the
same input. The long device still sets the slow edge, and the short one adds
little to it. The other changes trade drive for leakage only where the drive
is not needed.

| Block | Device | Before | After |
|---|---|---|---|
| Drivers | CM gate inverter and REF gate NAND, long NMOS | 0.15u/1u alone | 0.15u/1u over 0.15u/0.13u |
| Drivers | REF switch PMOS | 2, 1, 0.5, 0.3 um by 0.13 um | 2.6, 1.3, 0.65, 0.4 um by 0.18 um |
| Drivers | VCM transmission-gate PMOS | 0.13 um | 0.18 um |
| Drivers | REF gate NAND pull-ups, 8 units and fewer | 0.6u and 0.3u | 0.3u and 0.15u |
| Drivers | GND and Vaq gate NOR, series PMOS | 0.3u | 0.15u |
| Bootstrap | SMPL inverter, long NMOS | 0.15u/1u alone | 0.15u/1u over 0.15u/0.13u |
| Bootstrap | EN pull-up | 2u/0.13u | 2.6u/0.18u |
| Comparator | Latch tail | 0.15u/4u alone | 0.15u/4u over 0.15u/0.13u |

At 0.18 um the PMOS switches leak about a third of what they did. The REF PMOS
is 1.3 times as wide, which keeps its drive at the slow corner (35.9 uA
against 36.7 uA at 50 mV). The VCM PMOS at 0.18 um drives more than at
0.13 um at the slow corner, so its width is unchanged.

Narrower inverters in the small drivers were tried as well and not kept. A
scratch deck timed the switch gates of one driver (schematic, with its group's
MIM capacitor on the plate) through all six moves, as the time from one switch
gate crossing VDD/2 towards off to the other crossing it towards on. With every
short device of the decode at 0.15u in the 4 and 8 unit drivers, GND turned on
15 and 7 ps before CM had turned off at the slow corner, against 124 and 128 ps
after it with 0.3u. With the inverters back at 0.3u, the narrower NOR
pull-downs alone still cut that margin to 49 ps in the 8 unit driver, because
they let the GND gate rise before SELCM is low. Only the NAND pull-ups are
narrower now. Every margin of that deck is then 106 ps or more at the slow
corner and 170 ps or more at the fast corner, against -20 ps and 185 ps for
the drivers before this change. The steps bench put the largest shoot-through
of those drivers at the slow corner at 0.002 fC.

## Results

The bootstrap has two devices more, and the drawn front end grows from
201.1 um by 86.2 um to 201.5 um by 87.1 um (17,560 um2). It passes the kit's
DRC and LVS. Every figure below is from `signoff sim`, on the extracted front
end wherever a bench holds it, with the comparator and drivers from their
schematics. The eight fast
inputs were run one at a time (`--at input=...`), and the converting power
before is that of the clean-clone run at fc6b032. The other figures before are
from the same benches on the design at c527773.

| Figure | Before | After |
|---|---|---|
| Power converting, fast, eight inputs | 0.53 uW (mean) | 0.315 to 0.328 uW, mean 0.323 uW |
| Power converting, fast, +0.3 FS | 0.519 uW | 0.321 uW |
| Idle power in reset, fast, +0.3 FS | 0.417 uW | 0.142 uW |
| Idle VDD, VREF, VCM, fast, +0.3 FS | 351.2, 65.2, 0 nW | 106.9, 32.0, 3.1 nW |
| Power converting, typical, +0.3 FS | 0.140 uW | 0.138 uW |
| Step error, slow, typical, fast | 0.0402, 0.0468, 0.0799 LSB | 0.0403, 0.0468, 0.0800 LSB |
| Shoot-through charge, slow, typical, fast | 0.0021, 0.0466, 0.0437 fC | 0.0006, 0.0336, 0.0468 fC |
| Driver reference current, every select high, slow, fast | 0.039, 2.60 nA | 0.087, 1.21 nA |
| Driver reference current, every select low, slow, fast | 0.003, 4.44 nA | 0.003, 3.72 nA |
| DAC settling, slow | 0.0436 LSB | 0.0437 LSB |
| Hold droop, fast | 0.345 LSB | 0.346 LSB |
| Sample line deviation, slow, fast | 0.0204, 0.0426 LSB | 0.0206, 0.0404 LSB |
| Largest bootstrap Vgs, slow, fast | 1.112, 1.362 V | 1.115, 1.366 V |
| Largest bootstrap Vds, slow, fast | 1.114, 1.362 V | 1.245, 1.366 V |
| Comparator offset sigma, typical, VCM, 40 samples | 1.26 mV | 1.37 mV |

The converting power now lies below 0.35 uW at every input, with VDD giving
224 to 230 nW and VREF 91 to 98 nW, and the idle power is 0.142 uW at every
input. Most of what remains at the fast corner is switching energy (the
comparator, the bootstrap's recharge in hold and the array's charge from VREF)
and the leakage of the short devices that the break-before-make decode needs.

The new SMPLF node between the two NMOS of the SMPL inverter floats once EN
falls, and the long device's gate pulls it to -0.157 V for under a nanosecond.
The long device then sees 1.245 V from drain to source at the slow corner,
above the 1.114 V there before but inside the 1.366 V of the fast corner. At
the typical corner it sees 1.292 V, where the sample bench gives a line
deviation of 0.0130 LSB.

The comparator's offset sigma moved because the new tail device takes its
mismatch draw ahead of the devices listed after it, so each of those draws
another sample. With the new device listed last in a scratch copy, the same
40 samples gave 1.258 mV against 1.258 mV before, so the stacked tail itself
does not move the offset.

The extra devices cost CPU time. One whole-circuit conversion at the fast
corner (+0.3 FS) took 76.1 s against 66.8 s before, and the sample bench at
the fast corner 155 s against 139 s, each pair run at the same time.
