name: badpin
ports: {inputs: [a], outputs: [y]}
instances:
  - {cell: inv, name: u0, pins: {A: a, Y: n1}}
  - {cell: inv, name: u1, pins: {A: n1, Z: y}}
floorplan: {row_sites: 40}
