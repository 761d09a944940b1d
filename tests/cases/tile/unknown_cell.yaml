name: unknowncell
ports: {inputs: [a], outputs: [y]}
instances:
  - {cell: nand7, name: u0, pins: {A: a, Y: y}}
floorplan: {row_sites: 40}
