# lfsr16: the sleepable 16-bit LFSR macro built from Alkeep cells.
#
# Function: the kit baseline's (flow/lfsr16/lfsr16.v): Fibonacci, x^16 + x^15 + x^13 + x^4 + 1,
# q <= {q[14:0], q15 ^ q14 ^ q12 ^ q3} on each rising clk, seed 0xACE1 (loaded synchronously
# while rst is high; the baseline's reset is asynchronous).
#
# Per bit i: the state is an SCL master-slave flop of two scl_latch_cm_t1 (current-mirror load,
# one tail unit each on VBN; scl_dff is the same circuit as one cell).
# Its D is picked by two SCL muxes: rst ? seed bit : (rsel ? restored bit : next bit).
# s2c turns Q into CMOS qc (full rail), which feeds the retention flop rdff (clocked by sclk,
# shadow latch on KAPWR: save / restore) and the output clamp isosrc (out_i = qc_i & !iso: on
# the switched VPWR, its ISO nfet holds out_i low asleep, so the clamps draw nothing from KAPWR).
# c2s turns the retention flop's Q back into SCL for the restore mux.
# Shared: c2s on clk; three scl_xor2 for the feedback; scl_bias makes VBN from iref; header_2
# switches VPWR from KAPWR; a cbuf_ao (on KAPWR) each for the two sleep controls, sleep (the
# header's gate) and iso (the clamps'), fan-out 16 at most. Each always-on buffer leaks ~47 pA at
# tt 125 C, so there are only these two; save and restore, which the always-on controller holds
# low while asleep, go straight to the 16 retention flops' gates. Per group of four bits (fan-out kept low): an scl_buf t4
# clock buffer, c2s on rst and rsel, a tie for the seed levels, cbuf on sclk.
#
# Sleep: sclk pulse (rdff captures qc), save, iso high (clamps), sleep high (header off),
# iref off (VBN to 0). Wake: sleep low, iref on, restore (rdff slave from the shadow), rsel high
# and one clk (SCL flops take the restored state), rsel low, iso low.
name: lfsr16
description: sleepable 16-bit LFSR, SCL state and feedback, CMOS retention shadow on KAPWR
polynomial: "x^16 + x^15 + x^13 + x^4 + 1"
seed: 0xACE1
ports:
  inputs: [clk, rst, rsel, sclk, save, restore, sleep, iso, iref]
  outputs: [out0, out1, out2, out3, out4, out5, out6, out7, out8, out9, out10, out11, out12, out13, out14, out15]
vars:
  # seed 0xACE1, bit i: the mux's B (true) and B_N inputs from the tie cell
  seedp: [hi, lo, lo, lo, lo, hi, hi, hi, lo, lo, hi, hi, lo, hi, lo, hi]
  seedn: [lo, hi, hi, hi, hi, lo, lo, lo, hi, hi, lo, lo, hi, lo, hi, lo]
  # the next value of bit i: the feedback for bit 0, else bit i-1
  nxt: [fb, q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14]
instances:
  - {cell: scl_bias, name: u_bias, pins: {IREF: iref}}
  - {cell: header_2, name: u_hdr, pins: {SLEEP: sleep_ao}}
  - {cell: cbuf_ao, name: u_ao_sleep, pins: {A: sleep, X: sleep_ao}}
  - {cell: cbuf_ao, name: u_ao_iso, pins: {A: iso, X: iso_ao}}
  - {cell: c2s, name: u_c2s_clk, pins: {A: clk, Y: ck, Y_N: ck_n}}
  - {cell: scl_xor2_cm_t1, name: u_x1, pins: {A: q15, A_N: q15_n, B: q14, B_N: q14_n, Y: x1, Y_N: x1_n}}
  - {cell: scl_xor2_cm_t1, name: u_x2, pins: {A: q12, A_N: q12_n, B: q3, B_N: q3_n, Y: x2, Y_N: x2_n}}
  - {cell: scl_xor2_cm_t1, name: u_x3, pins: {A: x1, A_N: x1_n, B: x2, B_N: x2_n, Y: fb, Y_N: fb_n}}
repeat:
  - range: [0, 3]      # per group of four bits: clock buffer, control converters, tie, sclk buffer
    instances:
      - {cell: scl_buf_cm_t4, name: "u_ck${i}", pins: {A: ck, A_N: ck_n, Y: "ck${i}", Y_N: "ck${i}_n"}}
      - {cell: c2s, name: "u_c2s_rst${i}", pins: {A: rst, Y: "rs${i}", Y_N: "rs${i}_n"}}
      - {cell: c2s, name: "u_c2s_rsel${i}", pins: {A: rsel, Y: "rl${i}", Y_N: "rl${i}_n"}}
      - {cell: tie, name: "u_tie${i}", pins: {HI: "hi${i}", LO: "lo${i}"}}
      - {cell: cbuf, name: "u_sclk${i}", pins: {A: sclk, X: "sclk${i}"}}
  - range: [0, 15]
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
floorplan: {row_sites: 140, density: 0.55}   # at 120 sites and 0.6 the detailed route stalled at ~10 violations; here 0 in 7.5 min
