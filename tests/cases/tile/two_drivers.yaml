name: twodrivers
ports: {inputs: [a], outputs: [y]}
instances:
  - {cell: inv, name: u0, pins: {A: a, Y: y}}
  - {cell: inv, name: u1, pins: {A: a, Y: y}}
floorplan: {row_sites: 40}
