name: pa_scl_dff_dt_t4
ports: {inputs: [d_i, d_n_i, clk_i, clk_n_i], outputs: [q_o, q_n_o]}
instances:
  - {cell: scl_dff_dt_t4, name: u0, pins: {D: d_i, D_N: d_n_i, CLK: clk_i, CLK_N: clk_n_i, Q: q_o, Q_N: q_n_o}}
floorplan: {row_sites: 80}
