name: pa_rdff
ports: {inputs: [d_i, clk_i, save_i, restore_i], outputs: [q_o]}
instances:
  - {cell: rdff, name: u0, pins: {D: d_i, CLK: clk_i, SAVE: save_i, RESTORE: restore_i, Q: q_o}}
floorplan: {row_sites: 70}
