# DAMAGED cells/cbuf/cell.yaml: cbuf_ao (pull-ups on KAPWR) lost its `well: kapwr`, so it is
# declared for a VPWR well: the tiler must refuse to place it in a switched row (its p+ sources
# on KAPWR would forward-bias a VPWR well asleep), naming the design file, line and instance.
description: "CMOS buffer (damaged copy for the tiler's well check)"
kind: logic
inputs: [A]
outputs: [X]
function: {X: "A"}
variants:
  cbuf: {supply: vpwr}
  cbuf_ao: {supply: kapwr}
spec: {ikapwr_asleep_max_amp: 1.0e-12, asleep_temp_c: 25}
