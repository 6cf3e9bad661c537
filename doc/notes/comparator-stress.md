# Comparator device stress

Every MOS of the double-tail comparator must stay within the kit's 1.5 V
between any two of drain, gate and source. The comparator now meets that at
the typical, slow and fast corners and at the slow corner with 1.32 V and
0 C, except for the input pair when an input lies 0.2 V above a 1.32 V
supply (see Remaining stress). The figures below are from the schematic.

## Cause

The whole-circuit run of design review R20 found the latch tail at 1.94 V
drain to source at the typical corner and 2.31 V at the fast corner. The
same faults appear in the testbench described below. Each comes from a node
that floats while a neighbouring device switches. The kit's MOS model hands
part of a device's channel charge to each terminal at once, so a floating
node takes that charge and is pushed beyond a rail.

| Node | Floats when | Edge | Before, fast corner | Device over 1.5 V |
|---|---|---|---|---|
| TL | CK is low, resting 1.29 V from the latch pair's leakage | CK rises, forming the channel of the 4 um tail XMT2 | 2.36 V | XMT2, 2.31 V drain to source |
| TF | CK falls, both tail devices turning off | CK falls | -0.46 V | none |
| DIP, DIN | the reset switches let go while TAIL is still low | CKB falls, the input pair's channel forms as TAIL rises, drawing charge from DIP and DIN (largest with an input at -0.2 V) | -0.26 V | XMS1 and XMS2, 1.58 V gate to source |
| RDY | CLK is high | CLK rises, turning the 1 um precharge device XMRP off | 1.47 V | XMDR1 and XMDS1, 1.55 V (1.61 V at ss, 1.32 V, 0 C) together with DR1, DS1 below |
| DR1, DS1 | RSTD or SETD is low | OUTN or OUTP falls | -0.19 V at ss, 1.32 V, 0 C | see RDY |
| XP, XN | RST or SET is high | OUTP or OUTN rises | 1.48 V at ss, 1.32 V, 0 C | none (XMPN2 at 1.48 V) |

## Fix

Each floating node is now held by capacitance, or the edge that disturbed
it comes while the node is still held.

| Change | Devices | Effect |
|---|---|---|
| MIM capacitor on TL | XCTL, 2.6 um by 2.6 um | TL at most 1.45 V (fast) |
| MIM capacitor on TF | XCTF, 4 um by 4 um | TF at least -0.15 V |
| Reset delay | XMKN (0.15u/4u, gate at VDD) and XMKP (0.15u/4u, gate at VSS) from CKB to CKR, XCKR 1.8 um by 1.8 um on CKR, and XMR1, XMR2 now on CKR | The reset switches let go 1.2 to 1.9 ns after CKB falls, once the tail has formed the input pair's channel. DIP and DIN stay above -0.11 V. |
| Shorter RDY precharge | XMRP from 0.15u/1u to 0.15u/0.5u | RDY at most 0.06 V above VDD |
| MIM capacitors on DR1, DS1, XP, XN | XCDR, XCDS, XCXP, XCXN, 1.8 um by 1.8 um | DR1 and DS1 at least -0.04 V, XP and XN at most 0.04 V above VDD |

The delay must not be replaced by a wider reset switch. XMR1 at 0.6 um did
not move the dip, because the charge is drawn after the switch is off.
An NMOS pass device alone (no XMKP) let CKR float 0.2 V above VDD, and a
shorter XMKP lost the delay (0.2 ns with 0.13 um, 0.7 ns with 1 um, where
XMS1 still reached 1.48 V). The new MOS devices come after every other MOS
in the file, so the other devices keep their mismatch draws.

## Testbench

The figures come from a scratch deck, which is not part of the repository.
It holds the comparator with its array on each input: four cap_cmim of
23.5 um by 23.5 um (3.3 pF) whose bottom plate a source drives through
500 ohm, 27 fF of wiring, and 1 Mohm from the top plate to a source at the
same level, which sets the DC level without weakening the kickback. CLK is
320 kHz with 2 ns edges through 50 ohm. EN comes from a ramp of 0.14 ns
rising and 0.114 ns falling through 50 ohm, half a cycle before the first
comparison, and falls after the last one. The outputs carry the sequencer's
input load. The plates move 2 ns after each falling clock edge, so the
sixteen comparisons see these top-plate levels (P, N):

1. VCM + 2 mV, VCM - 2 mV, then the reverse
2. VCM + VREF/32 and VCM - VREF/32, each with 2 mV either way
3. VDD + 0.05 V, -0.05 V (the first decision of an over-range input)
4. -0.2 V and VDD + 0.2 V on each side with the other at VCM
5. -0.05 V, VDD + 0.05 V, then -0.2 V, VDD + 0.2 V and the reverse
6. VCM + 2 mV, VCM - 2 mV, then the reverse

The corner models are the kit's without mismatch (tt, ss with wcs passives,
ff with bcs passives), with `method=gear reltol=1e-4 rshunt=1e12 trtol=1`
and a 1 ns step ceiling. Every comparator node is written to a binary raw
file, and `benches/stress.py` gives each device's largest drain-source,
gate-source and gate-drain voltage over the whole run. Every decision was
correct at every condition. The idle current was taken from a second
deck with EN low, inputs at VCM and CLK running, over periods 150 to 160 of
a 500 us transient, after the stack nodes have settled.

## Results

Largest voltage of any comparator MOS, before and after the fix:

| Condition | Drain-source | Gate-source | Gate-drain | Pairs over 1.5 V |
|---|---|---|---|---|
| Typical, before | 1.937 V (XMT2) | 1.411 V (XMS2) | 1.407 V (XM2) | 1 |
| Typical, after | 1.391 V (XMGN1) | 1.340 V (XM1) | 1.408 V (XM2) | 0 |
| Slow, before | 1.549 V (XMT2) | 1.231 V (XMS1) | 1.287 V (XM2) | 1 |
| Slow, after | 1.197 V (XMRP) | 1.197 V (XMGP3) | 1.287 V (XM2) | 0 |
| Fast, before | 2.313 V (XMT2) | 1.575 V (XMS2) | 1.570 V (XMS2) | 11 |
| Fast, after | 1.433 V (XMT1) | 1.524 V (XM2) | 1.528 V (XM2) | 4 (XM1, XM2) |
| ss, 1.32 V, 0 C, before | 1.999 V (XMT2) | 1.555 V (XMS1) | 1.551 V (XMS1) | 9 |
| ss, 1.32 V, 0 C, after | 1.447 V (XMRP) | 1.447 V (XMGP3) | 1.528 V (XM2) | 2 (XM1, XM2) |

Comparator bench, 40 samples each, schematic:

| Figure | Before | After |
|---|---|---|
| Offset sigma, typical, VCM - VREF/32, VCM, VCM + VREF/32 | 1.40, 1.37, 1.34 mV | 1.45, 1.41, 1.37 mV |
| Offset sigma, slow, VCM - VREF/32, VCM | 1.34, 1.31 mV | 1.36, 1.32 mV |
| Offset sigma, fast, VCM - VREF/32, VCM | 1.73, 1.54 mV | 1.81, 1.61 mV |
| Decision time at 0.6 mV, typical | 20.0 to 25.7 ns (21.67 to 23.33 ns at VCM) | 20.33 to 26.02 ns (21.97 to 23.64 ns at VCM) |
| Decision time at 0.6 mV, slow | 26.8 to 33.0 ns | 27.42 to 33.57 ns |
| Decision time at 0.6 mV, fast | 19.2 to 21.4 ns | 19.33 to 21.60 ns |
| Hand-over, typical, VCM | 14.17 to 20.23 ns | 14.06 to 20.27 ns |
| Offset sigma with the planted fault, typical, VCM | 4.94 mV | 4.94 mV |

Testbench figures:

| Figure | Before | After |
|---|---|---|
| Idle VDD current with EN low, fast | 8.11 nA | 8.27 nA |
| Energy a decision from VDD, typical, slow, fast | 229, 172, 386 fJ | 261, 193, 443 fJ |
| DIP, DIN lowest, fast | -0.255 V | -0.073 V |

The extra idle current (0.16 nA, 0.2 nW at the fast corner) is the gate
current of XMKP, whose channel sits at VDD under a gate at VSS. Without
XMKP the same deck gave 8.10 nA. The energy a decision rises by 13 to 15 %,
which by their capacitance comes mostly from XCTL and the delay line.

The offset sigma rises by 0.01 to 0.08 mV at every corner and common mode,
and the decision time by 0.1 to 0.6 ns, most at the slow corner, whose
longest decision is now 33.57 ns. The whole-circuit benches at the
fast corner (extracted front end, comparator and drivers from their
schematics) give:

| Figure | Before | After |
|---|---|---|
| Hold droop, fast | 0.346 LSB | 0.347 LSB |
| Power converting, fast | 0.320 uW | 0.331 uW (limit 0.35) |
| Idle power in reset, fast | 0.142 uW (VDD 106.9 nW) | 0.142 uW (VDD 107.2 nW) |
| Distance from the fitted line, fast | 0.43 LSB | 0.43 LSB |
| Model against transistors, fast | 1 LSB | 1 LSB |
| Common-mode move, fast | 4.45 mV | 4.45 mV |

The convert bench was not rerun at the typical and slow corners, and the
frames and sample benches were not rerun.

## Remaining stress

At VDD = 1.32 V an input at VDD + 0.2 V is 1.52 V above VSS. The input
device on that side then sees it from gate to drain, because its drain is
reset to VSS, and from gate to source when the other input is at -0.2 V and
pulls TAIL to VSS in reset. The figure is 1.519 to 1.528 V at the fast
corner and at ss, 1.32 V, 0 C, about 0.03 V over. No floating node sets it,
and no change inside the comparator removes it while the drains reset to
VSS. The frames bench puts the top plates at most 0.033 V above VDD at the
typical corner (1.233 V at 1.05 of full scale). With the upper level at
VDD + 0.15 V the same testbench gives at most 1.479 V on any device at the
fast corner and at ss, 1.32 V, 0 C.

Three nodes still leave the rails by a little, with no device above 1.45 V.
CKR swings from -0.13 V to 1.44 V at the fast corner from the pass devices'
own channel charge (XMKN then sees 1.447 V gate to source). TAIL reaches
-0.11 V at the fast corner (-0.14 V before), so XMT1 sees 1.433 V. RDY
reaches -0.13 V as CLK falls at ss, 1.32 V, 0 C (-0.15 V before), so XMRP
sees 1.447 V. If you resize a device on CK, CKB, CKR or RDY, check these
three again.

## The clock gate's stack

The frames bench, which saves every comparator node through six whole
conversions, found one more case that the comparator deck had missed. Once
RDY has fallen, the clock gate's NMOS stack (XMGN1 to XMGN3) floats between
CKB and VSS, and the falling clock pulls its top node GX below VSS through
XMGN1's gate. At typical transistors with 1.32 V and 0 C, GX reached
-0.2 V and XMGN1 saw 1.519 V from drain to source (`signoff sim
signoff/botaq.toml frames --corner typical,slow,fast`, extracted front end,
2026-12-26). A 5 fF MIM capacitor on GX (1.8u by 1.8u) now holds it. GY,
below XMGN2, is one node with GX while EN is high, and it takes no capacitor
of its own, because each capacitor here is charged to VDD less a threshold
once RDY falls, every cycle: the pair cost about 3 nW at the fast corner. In
the frames bench the comparator's largest device voltage is then 1.43 V at
the fast corner.

## Commands

You can repeat the comparator bench figures with these commands:

```
signoff sim signoff/botaq.toml comparator --corner typical --at dcm=-0.03125,0,0.03125 --samples 40 -j 2 --out build/scratch/cmp_typ
signoff sim signoff/botaq.toml comparator --corner slow --at dcm=-0.03125,0 --samples 40 -j 2 --out build/scratch/cmp_slow
signoff sim signoff/botaq.toml comparator --corner fast --at dcm=-0.03125,0 --samples 40 -j 2 --out build/scratch/cmp_fast
```

The figures before are the README's, except the decision time and
hand-over at VCM at the typical corner, which came from the same command at
`--at dcm=0` on the circuit before this change. The planted fault was
applied with `git apply tests/faults/comparator_min_length.patch` and run
with `--at dcm=0` at the typical corner. The whole-circuit figures came from
these commands, and the figures before from the README and the note on
fast-corner leakage:

```
signoff sim signoff/botaq.toml hold --corner fast -j 2 --out build/scratch/hold_fast
signoff sim signoff/botaq.toml convert --corner fast -j 2 --out build/scratch/convert_fast
```
