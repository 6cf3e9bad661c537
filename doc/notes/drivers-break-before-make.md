# Two switches on one bottom plate

In the first drivers every select passed through inverters of its own, one to
the REF PMOS and the CM PMOS half, and two to the CM NMOS half and to the AQ
and GND NMOS. Nothing kept one switch off while another was on. A move changes
two selects at the same edge, so the switch that turned on and the one that
turned off conducted together for a fraction of a nanosecond, and a select
state that is not one-hot, such as the one before reset at power-up, turned on
every selected switch.

The steps deck saves every switch's channel current, and the drivers deck
drives one driver of each kind with every select high and then low. On the
first drivers (extracted front end):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Largest charge from one reference to another through a plate at one edge | 63.1 fC | 11.0 fC | 128.5 fC |
| Steady reference current, every select high | 317 uA | 193 uA | 479 uA |

The worst edge was the plate reset, with BNM6 going from VCM to VSS (26.9 fC at
typical).

## Fix

Each driver decodes its selects with a fixed priority, CM over REF over AQ, and
the plate's lowest level (GND, or Vaq on L0) is on whenever no higher select is
high, so its own select input is unused. REF (and Vaq on M0) is enabled by the
CM PMOS gate, and every gate that drives a switch turns it off through 0.13 um
devices and on through a 1 um long one. Any select state, every select high
included, turns on one switch of a plate, and on every move the switch that
turns off is off before the other turns on.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Largest charge from one reference to another | 0.047 fC | 0.002 fC | 0.044 fC |
| Steady reference current, every select high | 0.07 nA | 0.03 nA | 2.6 nA |
| Switching-table step error | 0.0468 LSB | 0.0402 LSB | 0.0799 LSB |

The step errors, alpha and the settle residual are those of the first drivers
to 0.0001 LSB, and the +0.299074 FS conversion still gives code 667.

## A first decode that cost too much

A first version gave the GND switch its own select, enabled by the CM PMOS gate
through a NAND and a NOR, which added 180 transistors to the 28 drivers. It
reached the same charges, but one whole-circuit conversion took 56 % more CPU
time (103 s to 161 s at typical, +0.299074 FS), which the CPU budget of
`.ci/run` could not carry. Letting the lowest level rest on when no higher
select is high needs no gate for its select, and the decode now adds 68
transistors (two to each REF, CM and GND driver and to L0, eight to M0). The
same conversion took 122 s against 117 s before.

Whole-circuit runs at the 100 ns step ceiling stop on a time-step failure at
some inputs with either decode and with the first drivers alike (at 90.625 us,
the D4 comparison, for +0.1357 FS at typical), and are repeated at 20 ns as
before.

The power at the fast corner, which no row judges, rose from 0.42 uW in the
clean-clone run before this change to 0.53 uW in the one after it. The convert
bench's power window moved to the first conversion between the two runs as
well, and which change moved the figure was not isolated. The typical figure
went from 0.135 to 0.139 uW against the 0.5 uW limit.
