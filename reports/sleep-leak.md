# lfsr16: sleep leakage beside sky130_fd_sc_hd

Written by `alkeep sleep-leak lfsr16` in 2988 s. Ours: tests/cases/lfsr16.yaml tiled by `alkeep tile` (routed by OpenROAD, signed off), flattened and Magic-extracted with C. Asleep currents (alkeep.macro.asleep): the macro held asleep (sleep and iso high, every other input low, IREF off, so VBN is not driven and draws nothing) for 2 ms from an initial state with each retention latch set, averaged over the second ms. Kit: the same LFSR from sky130_fd_sc_hd (alkeep.kitlfsr), mean DC leakage of its states, same models and corner.

Macro: 38 rows x 140 sites, 9985 um2; sign-off: PASS lfsr16: 38 rows x 140 sites, 9984.6 um2, utilization 0.41, wells KKVVVVVVVVVVVVVVVVVVVVVVVVVVVVVVVVVVVV; route_drc=0 power_grid=connected klayout_drc=0 magic_drc=0 lvs=match [openroad=2402.2s signoff=61.4s total=2480.1s]

| corner | T (C) | KAPWR asleep (total) | into VPWR (headers) | always-on rest | VPWR asleep (drift over 1 ms) | kit LFSR | ratio | target |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 12.7 pA | 1.36 fA | 12.7 pA | 0.000 V (-0 mV) | 195 pA | 0.065 | <= 0.2 met |
| tt | 125 | 451 pA | 8.51 pA | 443 pA | 0.000 V (+0 mV) | 4.94 nA | 0.091 | <= 0.1 met |
| ss | 25 | 18.1 pA | 0.171 fA | 18.1 pA | 0.000 V (-0 mV) | 190 pA | 0.095 | - |
| ss | 125 | 326 pA | 1.73 pA | 324 pA | 0.000 V (+0 mV) | 1.93 nA | 0.169 | - |

Sleep/retain/wake transient (alkeep.macro.run) on the same extracted lfsr16: reset, 12 clocks with an early save, save, iso, sleep 2 ms, wake, restore, clock on; every state compared with the reference model. Run by a script calling `macro.run` on build/macro/lfsr16/extract/lfsr16_bench.spice (the report above was written with --no-transient), 2209 s of ngspice.

| corner | T (C) | function | states checked | active (KAPWR) | wake time | wake energy | KAPWR asleep in the transient | VPWR at the end of sleep |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | pass | 25 (0 wrong) | 1.70 uA at 50 kHz | 25.6 ns | 243 pJ | 11.0 pA | 0.96 nV |
