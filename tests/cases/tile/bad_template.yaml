name: badtemplate
ports: {inputs: [a], outputs: [y]}
instances:
  - {cell: inv, name: u0, pins: {A: a, Y: y}}
repeat:
  - range: [0, 1]
    instances:
      - {cell: inv, name: "u${__import__('os')}", pins: {A: a, Y: "n${i}"}}
floorplan: {row_sites: 40}
