# A small design for the tiler tests: an inverter chain from an always-on buffered input,
# a header and an isolation clamp on the output (cells that are laid out today).
name: chain8
description: eight inverters between an always-on buffer and an isolation clamp
ports:
  inputs: [a, sleep, sleep_b]
  outputs: [y]
vars:
  n: 8
instances:
  - {cell: cbuf_ao, name: u_in, pins: {A: a, X: n0}}
  - {cell: cbuf_ao, name: u_sl, pins: {A: sleep, X: sleep_ao}}
  - {cell: cbuf_ao, name: u_slb, pins: {A: sleep_b, X: sleepb_ao}}
  - {cell: header_2, name: u_hdr, pins: {SLEEP: sleep_ao}}
repeat:
  - range: [0, 7]
    instances:
      - {cell: inv, name: "u_inv${i}", pins: {A: "n${i}", Y: "n${i+1}"}}
  - range: [0, 0]
    instances:
      - {cell: isolo, name: u_iso, pins: {A: "n${n}", SLEEP_B: sleepb_ao, X: y}}
floorplan: {row_sites: 40, tap_every_um: 14.0}
