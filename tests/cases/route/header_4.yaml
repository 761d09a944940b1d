name: pa_header_4
ports: {inputs: [sleep_i], outputs: []}
instances:
  - {cell: header_4, name: u0, pins: {SLEEP: sleep_i}}
floorplan: {row_sites: 70}
