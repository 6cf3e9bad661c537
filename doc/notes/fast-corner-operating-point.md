# Fast-corner operating point failed

The hold bench stopped at the fast corner with "Transient op failed, timestep
too small" before any time point, while the same deck ran at the typical corner.
Every d_cosim output is 0 at the operating point, so no select is asserted, every
bottom plate floats, and the top plates hang on off-state leakage alone. Gmin
stepping, source stepping and the transient fallback all failed.

The sign-off configuration now sets rshunt=1e12 with the solver options. By hand calculation, a
1 Tohm shunt on a 3.2 pF top plate discharges it by about 6 uV over one
conversion at 0.66 V, or 0.003 LSB, so it is negligible against the 1 LSB hold
limit. The whole hold deck then started in 3 s at the fast corner.
