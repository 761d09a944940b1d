# lfsr4: the lfsr16 macro cut to 4 bits (x^4 + x^3 + 1, period 15, seed 0x9) so the CI can run the
# whole sleep/retain/wake bench and its planted fault on an extracted macro in minutes; the
# structure, cells and power domain are lfsr16's (tests/cases/lfsr16.yaml has the description).
name: lfsr4
description: 4-bit version of lfsr16 (same cells and power domain) for the CI bench and its planted fault
polynomial: "x^4 + x^3 + 1"
seed: 0x9
ports:
  inputs: [clk, rst, rsel, sclk, save, restore, sleep, iso, iref]
  outputs: [out0, out1, out2, out3]
vars:
  # seed 0x9, bit i: the mux's B (true) and B_N inputs from the tie cell
  seedp: [hi, lo, lo, hi]
  seedn: [lo, hi, hi, lo]
  # the next value of bit i: the feedback for bit 0, else bit i-1
  nxt: [fb, q0, q1, q2]
instances:
  - {cell: scl_bias, name: u_bias, pins: {IREF: iref}}
  - {cell: header_2, name: u_hdr, pins: {SLEEP: sleep_ao}}
  - {cell: cbuf_ao, name: u_ao_sleep, pins: {A: sleep, X: sleep_ao}}
  - {cell: cbuf_ao, name: u_ao_iso, pins: {A: iso, X: iso_ao}}
  - {cell: c2s, name: u_c2s_clk, pins: {A: clk, Y: ck, Y_N: ck_n}}
  - {cell: scl_xor2_cm_t1, name: u_x1, pins: {A: q3, A_N: q3_n, B: q2, B_N: q2_n, Y: fb, Y_N: fb_n}}
repeat:
  - range: [0, 0]      # per group of four bits: clock buffer, control converters, tie, sclk buffer
    instances:
      - {cell: scl_buf_cm_t4, name: "u_ck${i}", pins: {A: ck, A_N: ck_n, Y: "ck${i}", Y_N: "ck${i}_n"}}
      - {cell: c2s, name: "u_c2s_rst${i}", pins: {A: rst, Y: "rs${i}", Y_N: "rs${i}_n"}}
      - {cell: c2s, name: "u_c2s_rsel${i}", pins: {A: rsel, Y: "rl${i}", Y_N: "rl${i}_n"}}
      - {cell: tie, name: "u_tie${i}", pins: {HI: "hi${i}", LO: "lo${i}"}}
      - {cell: cbuf, name: "u_sclk${i}", pins: {A: sclk, X: "sclk${i}"}}
  - range: [0, 3]
    instances:
      - {cell: scl_mux2_cm_t1, name: "u_mr${i}", pins: {A: "${nxt[i]}", A_N: "${nxt[i]}_n", B: "rb${i}", B_N: "rb${i}_n",
                                                        S: "rl${i // 4}", S_N: "rl${i // 4}_n", Y: "m${i}", Y_N: "m${i}_n"}}
      - {cell: scl_mux2_cm_t1, name: "u_ms${i}", pins: {A: "m${i}", A_N: "m${i}_n", B: "${seedp[i]}${i // 4}", B_N: "${seedn[i]}${i // 4}",
                                                        S: "rs${i // 4}", S_N: "rs${i // 4}_n", Y: "d${i}", Y_N: "d${i}_n"}}
      # the flop: master latch transparent while clk is low (its clock pins crossed), slave while high
      - {cell: scl_latch_cm_t1, name: "u_fm${i}", pins: {D: "d${i}", D_N: "d${i}_n", CLK: "ck${i // 4}_n", CLK_N: "ck${i // 4}",
                                                        Q: "mq${i}", Q_N: "mq${i}_n"}}
      - {cell: scl_latch_cm_t1, name: "u_fs${i}", pins: {D: "mq${i}", D_N: "mq${i}_n", CLK: "ck${i // 4}", CLK_N: "ck${i // 4}_n",
                                                        Q: "q${i}", Q_N: "q${i}_n"}}
      - {cell: s2c, name: "u_s2c${i}", pins: {A: "q${i}", X: "qc${i}"}}
      - {cell: rdff, name: "u_rf${i}", pins: {D: "qc${i}", CLK: "sclk${i // 4}", SAVE: save, RESTORE: restore, Q: "rq${i}"}}
      - {cell: c2s, name: "u_c2r${i}", pins: {A: "rq${i}", Y: "rb${i}", Y_N: "rb${i}_n"}}
      - {cell: isosrc, name: "u_iso${i}", pins: {A: "qc${i}", ISO: iso_ao, X: "out${i}"}}
floorplan: {row_sites: 100, density: 0.7}   # at 0.6 the detailed route took 48 iterations (35 min on 2 cores,
                                             # stubborn met1 shorts); at 0.7 it reaches 0 in 14 (66 s); 120/0.6: stalled at 2-6

