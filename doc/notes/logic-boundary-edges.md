# Logic boundary edges

Every select, SMP, EN, DOUT and DONE left the sequencer through a dac_bridge
with 2 ns edges, and the block benches drove their selects and SMP the same
way. In the routed sequencer every one of these 99 outputs is driven by
`sg13g2_buf_1` into the SDC's 30 fF, which switches ten times faster. The slow
edges hid the coupling of a logic edge into a floating stack node (design
review, R20 and R21).

The transition of `sg13g2_buf_1` at 30 fF, read from the kit's Liberty tables
of pin X at an input transition of 0.02 to 0.1 ns, is:

| Liberty | Rising, 20 to 80 % | Falling, 20 to 80 % | Whole ramp, rising and falling |
|---|---|---|---|
| fast, 1.32 V, -40 C | 0.084 ns | 0.068 ns | 0.14 ns and 0.114 ns |
| typical, 1.2 V, 25 C | 0.130 ns | 0.099 ns | 0.22 ns and 0.17 ns |
| slow, 1.08 V, 125 C | 0.201 ns | 0.164 ns | 0.34 ns and 0.27 ns |

A bridge ramps linearly over the whole swing, so its time is the Liberty
figure over 0.6. The bridges take the fast figures at every corner, because
the fastest edge couples most into stack nodes and plates, and a few tenths of
a nanosecond more or less move no settling figure, which is counted in
microseconds. The steps bench, the sampler deck, the sample bench and the
drivers bench drive their selects and SMP with the same ramps.

With these edges the frames bench at the slow corner with 1.32 V and 0 C, on
the design before the stress repairs (`signoff sim signoff/botaq.toml frames
--corner slow --at vdd=1.32 --at temp=0`, extracted front end, 2026-12-25),
found 308 device terminal pairs above 1.5 V: 1.781 V on the CM-gate inverter
of a driver, 1.997 V on the comparator's latch tail and 1.496 V on a
bootstrap's plate-side T-switch device. The repairs are in the notes on the
drivers' stack stress, the comparator's stress and the bootstrap stack node.
