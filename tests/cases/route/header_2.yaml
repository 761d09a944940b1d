name: pa_header_2
ports: {inputs: [sleep_i], outputs: []}
instances:
  - {cell: header_2, name: u0, pins: {SLEEP: sleep_i}}
floorplan: {row_sites: 70}
