# BOTAQ at the crossings

The sign-off judges BOTAQ at three corners. This page holds the same benches at the eight
crossings of the process, supply and temperature ranges that those corners leave out, each
run once without mismatch (`make crossings`, configuration `crossings/crossings.toml`). VREF
equals VDD at every crossing. The front end is its extracted layout, and the comparator and
the drivers are their schematics.

This page was written by `doc/crossings.py` from the run at commit c9512bc, which took
67.0 minutes of wall time and 217.7 CPU-minutes.

| Crossing | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_1v32_0c | ss | 1.32 | 0 | wcs |
| ss_1v08_70c | ss | 1.08 | 70 | wcs |
| ff_1v08_70c | ff | 1.08 | 70 | bcs |
| ff_1v32_0c | ff | 1.32 | 0 | bcs |
| ss_bcs | ss | 1.08 | 0 | bcs |
| ff_wcs | ff | 1.32 | 70 | wcs |
| sf | sf | 1.2 | 27 | typical |
| fs | fs | 1.2 | 27 | typical |

## Rows

Each row of the sign-off, with its limit, at every crossing. A missed row is marked.

| Row | Limit | ss_1v32_0c | ss_1v08_70c | ff_1v08_70c | ff_1v32_0c | ss_bcs | ff_wcs | sf | fs |
|---|---|---|---|---|---|---|---|---|---|
| function_typical_monotonic | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| function_typical_line | at most 3 LSB | 0 | 0 | 0.4286 | 0.4286 | 0.4286 | 0 | 0 | 0 |
| convert_monotonic | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| convert_line | at most 3 LSB | 0 | 0 | 0.4286 | 0.4286 | 0.4286 | 0 | 0 | 0 |
| sample_linear | at most 0.5 LSB | 0.014 | 0.01603 | 0.05225 | 0.01591 | 0.02596 | 0.03783 | 0.01556 | 0.01412 |
| hold_droop | at most 1 LSB | 0.1323 | 0.1391 | 0.3509 | 0.1895 | 0.164 | 0.2908 | 0.165 | 0.166 |
| dac_dnl | at most 0.25 LSB | 0.08496 | 0.08496 | 0.08545 | 0.08634 | 0.0854 | 0.08489 | 0.08588 | 0.08557 |
| sndr | at least 57 dB | 60.7 | 59.94 | 59.68 | 60.77 | 60.36 | 60.22 | 60.51 | 60.5 |
| sndr_stretch (stretch) | at least 59 dB | 60.7 | 59.94 | 59.68 | 60.77 | 60.36 | 60.22 | 60.51 | 60.5 |
| power | at most 0.5 uW | 0.1615 | 0.1091 | 0.2028 | 0.1887 | 0.09947 | 0.3334 | 0.139 | 0.1413 |
| model_agreement | at most 1 LSB | 0 | 0 | 1 | 1 | 1 | 0 | 1 | 1 |
| cm_step | at most 33.75 mV | 4.264 | 3.529 | 3.633 | 4.384 | 3.575 | 4.373 | 3.971 | 3.963 |
| power_fast | at most 0.35 uW | 0.1615 | 0.1091 | 0.2028 | 0.1887 | 0.09947 | 0.3334 | 0.139 | 0.1413 |
| hold_budget | at most 0.5 LSB | 0.1323 | 0.1391 | 0.3509 | 0.1895 | 0.164 | 0.2908 | 0.165 | 0.166 |
| frames_history | at most 1 LSB | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| frames_over_range | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dac_settle | at most 0.25 LSB | 0.0438 | 0.04569 | 0.05824 | 0.05938 | 0.05557 | 0.05266 | 0.04915 | 0.04824 |
| steps | at most 0.25 LSB | 0.0423 | 0.0417 | 0.0846 | 0.0521 | 0.0488 | 0.0695 | 0.0468 | 0.047 |
| shoot_through | at most 1 fC | 0.0005 | 0.0273 | 0.0706 | 0.0203 | 0.0006 | 0.0647 | 0.0412 | 0.0486 |
| drivers_all_high | at most 100 nA | 0.0559 | 0.0532 | 1.164 | 0.2129 | 0.0678 | 1.215 | 0.1086 | 0.0829 |
| drivers_all_low | at most 100 nA | 0.0034 | 0.0554 | 3.26 | 0.1747 | 0.0028 | 3.722 | 0.0923 | 0.2444 |
| bootstrap_vds | at most 1.5 V | 1.484 | 1.171 | 1.118 | 1.393 | 1.249 | 1.361 | 1.316 | 1.27 |
| bootstrap_vgs | at most 1.5 V | 1.361 | 1.114 | 1.118 | 1.367 | 1.119 | 1.361 | 1.24 | 1.241 |
| bootstrap_vgd | at most 1.5 V | 1.361 | 1.114 | 1.118 | 1.366 | 1.119 | 1.36 | 1.239 | 1.241 |

## Other figures

| Figure | Unit | ss_1v32_0c | ss_1v08_70c | ff_1v08_70c | ff_1v32_0c | ss_bcs | ff_wcs | sf | fs |
|---|---|---|---|---|---|---|---|---|---|
| Comparator offset, no mismatch (comparator.offset_mv) | mV | 0.0195 | 0.0195 | 0.0195 | -0.0195 | 0.0195 | 0.0195 | 0.0195 | 0.0195 |
| Comparator decision at 0.6 mV (comparator.decision_ns) | ns | 20.65 | 33.35 | 24.71 | 16.91 | 31.49 | 20.46 | 21.28 | 23.72 |
| Comparator hand-over (comparator.handover_ns) | ns | 17.71 | 28.07 | 20.68 | 14.46 | 26.44 | 16.67 | 18.26 | 20.1 |
| Idle power in reset (convert.idle_power_uw) | uW | 0.00175 | 0.00214 | 0.09442 | 0.01901 | 0.00078 | 0.1423 | 0.00722 | 0.0062 |
| Lowest top plate (convert.top_min_v) | V | -0.1044 | -0.0462 | -0.0473 | -0.0985 | -0.0432 | -0.0895 | -0.0493 | -0.116 |
| Highest top plate (convert.top_max_v) | V | 1.29 | 1.056 | 1.057 | 1.291 | 1.056 | 1.292 | 1.174 | 1.172 |
| Top-plate ratio alpha (model.alpha) |  | 0.9859 | 0.9856 | 0.9825 | 0.9828 | 0.9827 | 0.9856 | 0.9843 | 0.9844 |
| Comparator noise, .noise estimate (model.comp_noise_mv) | mV | 0.3206 | 0.3914 | 0.3781 | 0.3144 | 0.3361 | 0.3609 | 0.3388 | 0.3484 |
| Lowest top plate, consecutive frames (frames.top_min_v) | V | -0.1735 | -0.1002 | -0.0993 | -0.1644 | -0.0967 | -0.157 | -0.1083 | -0.1762 |
| Highest top plate, consecutive frames (frames.top_max_v) | V | 1.356 | 1.111 | 1.111 | 1.357 | 1.11 | 1.358 | 1.234 | 1.232 |
| Largest bootstrap drain-source voltage (sample.vds_max_v) | V | 1.484 | 1.171 | 1.118 | 1.393 | 1.249 | 1.361 | 1.316 | 1.27 |

## Misses and failures

Every row above is met at every crossing, and no bench failed.
