name: undriven
ports: {inputs: [a], outputs: [y]}
instances:
  - {cell: inv, name: u0, pins: {A: a, Y: n1}}
  - {cell: inv, name: u1, pins: {A: n2, Y: y}}
floorplan: {row_sites: 40}
