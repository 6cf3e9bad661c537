# Bootstrap stack node at the slow, cold, high-supply crossing

The fast-corner leakage redesign stacked a minimum-length NMOS (MI3F) under
the 1 um long pull-down of the bootstrap's slow inverter (MI3N), which drives
SMPL. The node between them, SMPLF, floats whenever EN is low.

**Finding.** At the crossing ss, 1.32 V, 0 C (`make crossings`, extracted
front end) the sample bench's largest drain-source voltage was 1.484 V, on
MI3N of each switch, against the kit's 1.5 V and against 1.245 V (slow),
1.292 V (typical) and 1.366 V (fast) at the sign-off's corners. The saved
waveforms show SMPLF at -0.154 V while SMPL sits at 1.33 V, just as EN starts
to rise and SLOWB falls. The extraction gives SMPLF 4.19 fF to VSS, 1.20 fF
to EN, 1.61 fF to SLOWB and 0.49 fF to SMPL, so SLOWB's fall is coupled onto
the floating node. The SLOWB share comes from the wiring: MI2N, whose gate is
SLOWB, stands next to MI3N in the row, and SMPLF has a track of its own with
its drop beside SLOWB's.

**Standing.** The own row bootstrap_vds (at most 1.5 V) is met at the three
corners and at all eight crossings, so nothing was changed. The margin of
16 mV is the smallest of any row at the crossings, and it is stated in the
datasheet. When the front end is drawn again, joining MI3N and MI3F in the
row without a track of their own for SMPLF, or a VSS shield between the two
drops, removes the SLOWB coupling; the sample bench at that crossing then
shows the gain.
