# Kit comparison cells (sky130_fd_sc_hd), by our own ngspice runs

Corner tt, 25 C, 1.8 V; kit SPICE (libs.ref/sky130_fd_sc_hd/spice), full combined model library (continuous models); not the kit Liberty. Made by `alkeep.kitcells.measure` / `write_report` (one ngspice session, 12.9 s wall).

- Area: LEF SIZE.
- Delay: 50 %-50 % DUT input to output, mean of output rise and fall, worst sensitizing vector of the main input (side inputs held); input driven through one copy of the same cell from a 50 ps ideal edge. FO1 = main input of one more copy; 2 fF = a capacitor. Sequential: clock-to-Q (clock and D through kit buf_2).
- Energy: per output transition at FO1 (VPWR+VPB charge x VDD over 2 ns windows, rise + fall halved), leakage of the state after each edge subtracted; 'with leak' unsubtracted. Sequential: per clock with D toggling (Q toggles every clock).
- Static: DC operating point over all input states (sequential: clock low, both D levels, both stored states), VPWR+VPB current, gmin 1e-15 (spice.GMIN; ngspice's default 1e-12 adds ~1.8 pA per junction and gave about 4x these currents).
- Leakage taken off the energy: at most 31.03 zJ per cell, invisible at this precision.

| cell | area um^2 | delay FO1 ps | delay 2 fF ps | energy fJ | energy w/ leak fJ | energy 2 fF fJ | static mean pA | static max pA |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_1 | 3.754 | 25.6 | 27.6 | 4.92 | 4.92 | 4.88 | 0.82 | 1.52 |
| buf_2 | 5.005 | 72.7 | 76.8 | 12.43 | 12.43 | 13.70 | 2.38 | 3.07 |
| nand2_1 | 3.754 | 34.4 | 37.2 | 5.42 | 5.42 | 5.40 | 0.83 | 3.03 |
| and2_1 | 6.256 | 73.2 | 82.2 | 7.55 | 7.55 | 9.18 | 2.33 | 4.65 |
| lpflow_inputiso0p_1 | 7.507 | 82.8 | 91.7 | 8.26 | 8.26 | 9.90 | 3.48 | 4.69 |
| xor2_1 | 8.758 | 126.8 | 109.1 | 15.10 | 15.10 | 11.99 | 1.39 | 1.77 |
| mux2_1 | 11.261 | 128.0 | 139.8 | 8.59 | 8.59 | 10.17 | 3.74 | 6.91 |
| dlxtp_1 | 15.014 | 176.7 | 183.0 | 31.02 | 31.02 | 32.23 | 5.11 | 6.95 |
| dfxtp_1 | 20.019 | 167.7 | 175.5 | 41.37 | 41.37 | 43.02 | 8.62 | 10.23 |

Sequential static current by stored state (mean over D), pA: dlxtp_1 Q=0 6.25, Q=1 3.98; dfxtp_1 Q=0 9.77, Q=1 7.47.
