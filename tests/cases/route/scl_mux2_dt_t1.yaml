name: pa_scl_mux2_dt_t1
ports: {inputs: [a_i, a_n_i, b_i, b_n_i, s_i, s_n_i], outputs: [y_o, y_n_o]}
instances:
  - {cell: scl_mux2_dt_t1, name: u0, pins: {A: a_i, A_N: a_n_i, B: b_i, B_N: b_n_i, S: s_i, S_N: s_n_i, Y: y_o, Y_N: y_n_o}}
floorplan: {row_sites: 70}
