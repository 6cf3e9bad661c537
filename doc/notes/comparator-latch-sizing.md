# Comparator latch fired before the first stage

## Symptom

The first sizing of the double-tail comparator gave the wrong decision for a
1 mV input at the typical corner, and a 40-sample offset run of the comparator
bench gave an offset sigma of 17.8 mV. With mismatch on the latch pair alone the
sigma was 18.8 mV, while the input pair alone gave 1.46 mV.

## Cause

The latch tail (1 um by 0.13 um) was stronger than the reset devices that hold
LP and LN at VDD, so the latch regenerated as soon as CLK rose, while DIP and DIN
were still near 0 V. The decision then came from the latch mismatch, and the
first stage added almost no gain. A weaker tail alone was not enough, because
reset devices in triode have little transconductance, so the latch pair still
dominated the current balance.

## Fix

The latch tail is now 0.15 um by 4 um (about 1 uA), the reset devices are wide
and short (2 um by 0.25 um), and the first-stage tail is 0.15 um by 1.5 um, which
keeps the input pair near weak inversion. The latch now regenerates once DIP and
DIN have risen to about VDD minus a threshold. A 10 mV shift on one reset device
moves the trip point by 0.073 mV at the typical corner and 0.078 mV at the slow
corner, so the first stage has a gain of about 13 before the latch fires. The
latch contributes about 0.56 mV of the offset sigma, and the 40-sample runs give
2.0 mV at all three common modes.
