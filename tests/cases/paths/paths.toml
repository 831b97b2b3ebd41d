# Short RC paths that OpenSTA and ngspice both time (snapccs/paths/). Each path is an input port
# driven at slew `slew` (the decks' input edge) into `driver`, an RC tree of pi segments and receiver
# cells whose outputs drive lumped loads. `snapccs paths --write-cases` writes paths.v, paths.spef and
# paths.sdc from this file.
#   segments   [from node, R in ohm, C in fF]: segment k runs from an earlier node to node k
#              (node 0 is the driver's output pin), with C/2 at each end
#   receivers  [node, cell, load on the receiver's output in fF], and the related pin as a fourth item
#              where the cell has several inputs
#   driver_pin the related pin of a driver with several inputs
# Only the path inputs in<k> have an input delay. The other inputs of a multi-input cell become input
# ports in<k>_<pin> with none, and their arcs to the output are disabled. Where the arc taken has one
# sensitizing state they are held there by set_case_analysis. Where it has several they are left free,
# OpenSTA takes the worst of the arc's groups (one a state, with its when), and ngspice runs every state.
# A path holds one multi-input cell at most.
# Each chain is an input port driven at slew `slew` into `driver` (one input), on a wire to the first of
# `stages` copies of `cell` in series. Chains are numbered on from the paths (in<k>, d<k>, stage s<k>_<j>).
#   first      [R in ohm, C in fF, segments] from the driver to the first stage: segments pi segments of
#              R/segments each, with C/(2 segments) at each end
#   wire       the same, for every stage's output net; its far node carries the next stage and `copies`
#              more copies of `cell` (c<k>_<j>_<m>), whose outputs are ports with `load` fF on each; the
#              last stage's wire ends at its copies and the port out<k>, also with `load` fF
#   pin        the related pin where `cell` has several inputs; its arc must have one sensitizing state, and
#              each side input is one port in<k>_<pin> shared by the chain and held by set_case_analysis

[[path]]
driver = "sky130_fd_sc_hd__clkbuf_1"
slew = 0.02
segments = [[0, 40.0, 5.0]]
receivers = [[1, "sky130_fd_sc_hd__clkinv_4", 4.0]]

[[path]]
driver = "sky130_fd_sc_hd__clkbuf_1"
slew = 0.1
segments = [[0, 100.0, 10.0], [1, 100.0, 10.0], [2, 100.0, 10.6], [3, 100.0, 10.0]]
receivers = [[2, "sky130_fd_sc_hd__clkinv_4", 5.0], [4, "sky130_fd_sc_hd__clkbuf_1", 5.0]]

[[path]]
driver = "sky130_fd_sc_hd__clkbuf_1"
slew = 0.334
segments = [[0, 120.0, 8.0], [1, 150.0, 12.0], [1, 200.0, 10.0]]
receivers = [[2, "sky130_fd_sc_hd__clkinv_4", 3.0], [3, "sky130_fd_sc_hd__clkbuf_1", 8.0]]

[[path]]
driver = "sky130_fd_sc_hd__clkbuf_1"
slew = 0.454
segments = [[0, 60.0, 12.0], [1, 60.0, 12.0]]
receivers = [[2, "sky130_fd_sc_hd__clkbuf_1", 2.0]]

[[path]]
driver = "sky130_fd_sc_hd__clkbuf_1"
slew = 0.6
segments = [[0, 150.0, 11.0], [1, 150.0, 11.0], [2, 150.0, 11.0], [3, 150.0, 12.0]]
receivers = [[4, "sky130_fd_sc_hd__clkinv_4", 10.0]]

[[path]]
driver = "sky130_fd_sc_hd__clkinv_4"
slew = 0.02
segments = [[0, 50.0, 15.0]]
receivers = [[1, "sky130_fd_sc_hd__clkbuf_1", 3.0]]

[[path]]
driver = "sky130_fd_sc_hd__clkinv_4"
slew = 0.2
segments = [[0, 80.0, 10.0], [1, 80.0, 10.0], [2, 80.0, 10.0]]
receivers = [[1, "sky130_fd_sc_hd__clkbuf_1", 4.0], [3, "sky130_fd_sc_hd__clkinv_4", 6.0]]

[[path]]
driver = "sky130_fd_sc_hd__clkinv_4"
slew = 0.6
segments = [[0, 200.0, 10.0], [1, 200.0, 12.0], [1, 200.0, 12.0], [3, 200.0, 11.0]]
receivers = [[2, "sky130_fd_sc_hd__clkinv_4", 8.0], [4, "sky130_fd_sc_hd__clkbuf_1", 2.5]]

# a21oi_2 entered at B1, about 10 fF on Y: three side states (A1, A2 in 00, 01, 10)
[[path]]
driver = "sky130_fd_sc_hd__clkbuf_1"
slew = 0.1
segments = [[0, 100.0, 6.0], [1, 100.0, 6.0]]
receivers = [[1, "sky130_fd_sc_hd__clkbuf_1", 3.0], [2, "sky130_fd_sc_hd__a21oi_2", 10.0, "B1"]]

[[path]]
driver = "sky130_fd_sc_hd__clkinv_4"
slew = 0.2
segments = [[0, 80.0, 10.0], [1, 80.0, 10.0]]
receivers = [[1, "sky130_fd_sc_hd__clkbuf_8", 12.0], [2, "sky130_fd_sc_hd__mux2_1", 5.0, "A0"]]

[[path]]
driver = "sky130_fd_sc_hd__clkbuf_1"
slew = 0.05
segments = [[0, 60.0, 8.0]]
receivers = [[1, "sky130_fd_sc_hd__buf_2", 6.0], [1, "sky130_fd_sc_hd__mux2_1", 3.0, "A1"]]

[[path]]
driver = "sky130_fd_sc_hd__clkinv_4"
slew = 0.4
segments = [[0, 150.0, 10.0], [1, 150.0, 10.0], [1, 120.0, 8.0]]
receivers = [[2, "sky130_fd_sc_hd__a21oi_2", 4.0, "A2"], [3, "sky130_fd_sc_hd__clkbuf_8", 20.0]]

[[path]]
driver = "sky130_fd_sc_hd__clkbuf_1"
slew = 0.3
segments = [[0, 50.0, 12.0]]
receivers = [[1, "sky130_fd_sc_hd__buf_2", 15.0], [1, "sky130_fd_sc_hd__clkbuf_8", 30.0]]

[[path]]
driver = "sky130_fd_sc_hd__clkinv_4"
slew = 0.02
segments = [[0, 100.0, 10.0], [1, 100.0, 10.0], [2, 100.0, 10.0]]
receivers = [[3, "sky130_fd_sc_hd__a21oi_2", 8.0, "A1"]]

# clkbuf_8, buf_2, mux2_1 and a21oi_2 as drivers
[[path]]
driver = "sky130_fd_sc_hd__clkbuf_8"
slew = 0.15
segments = [[0, 150.0, 10.0], [1, 200.0, 12.0], [2, 120.0, 10.0], [3, 180.0, 12.0]]
receivers = [[2, "sky130_fd_sc_hd__clkinv_4", 60.0], [4, "sky130_fd_sc_hd__buf_2", 25.0]]

[[path]]
driver = "sky130_fd_sc_hd__clkbuf_8"
slew = 0.6
segments = [[0, 30.0, 20.0]]
receivers = [[1, "sky130_fd_sc_hd__clkbuf_1", 5.0]]

[[path]]
driver = "sky130_fd_sc_hd__buf_2"
slew = 0.03
segments = [[0, 90.0, 12.0], [1, 110.0, 14.0], [1, 70.0, 9.0]]
receivers = [[2, "sky130_fd_sc_hd__clkbuf_1", 5.0], [3, "sky130_fd_sc_hd__clkinv_4", 7.0]]

[[path]]
driver = "sky130_fd_sc_hd__buf_2"
slew = 0.5
segments = [[0, 200.0, 10.0], [1, 200.0, 10.0], [2, 200.0, 10.0], [3, 200.0, 10.0]]
receivers = [[4, "sky130_fd_sc_hd__clkinv_4", 3.0]]

[[path]]
driver = "sky130_fd_sc_hd__mux2_1"
driver_pin = "A0"
slew = 0.08
segments = [[0, 60.0, 10.0], [1, 60.0, 10.0]]
receivers = [[2, "sky130_fd_sc_hd__clkbuf_1", 4.0]]

[[path]]
driver = "sky130_fd_sc_hd__mux2_1"
driver_pin = "A1"
slew = 0.35
segments = [[0, 120.0, 15.0], [1, 150.0, 15.0], [2, 100.0, 10.0]]
receivers = [[1, "sky130_fd_sc_hd__clkinv_4", 3.0], [3, "sky130_fd_sc_hd__clkbuf_1", 6.0]]

[[path]]
driver = "sky130_fd_sc_hd__a21oi_2"
driver_pin = "B1"
slew = 0.25
segments = [[0, 80.0, 8.0], [1, 80.0, 8.0]]
receivers = [[2, "sky130_fd_sc_hd__clkbuf_1", 4.0]]

[[path]]
driver = "sky130_fd_sc_hd__a21oi_2"
driver_pin = "B1"
slew = 0.03
segments = [[0, 40.0, 6.0], [1, 180.0, 14.0], [2, 180.0, 14.0], [1, 60.0, 8.0]]
receivers = [[3, "sky130_fd_sc_hd__clkinv_4", 5.0], [4, "sky130_fd_sc_hd__buf_2", 10.0]]

# fanout-of-four chains: 10 um of met1 from the driver, 15 um of met1 on every stage's output
[[chain]]
driver = "sky130_fd_sc_hd__buf_2"
slew = 0.04
first = [9.0, 1.7, 4]
cell = "sky130_fd_sc_hd__clkinv_4"
stages = 6
wire = [13.5, 2.55, 4]
copies = 3
load = 10.0

[[chain]]
driver = "sky130_fd_sc_hd__buf_2"
slew = 0.04
first = [9.0, 1.7, 4]
cell = "sky130_fd_sc_hd__nand2_1"
pin = "A"
stages = 6
wire = [13.5, 2.55, 4]
copies = 3
load = 5.0

# the same chains with eight stages and 1 fF on the copies and the port
[[chain]]
driver = "sky130_fd_sc_hd__buf_2"
slew = 0.04
first = [9.0, 1.7, 4]
cell = "sky130_fd_sc_hd__clkinv_4"
stages = 8
wire = [13.5, 2.55, 4]
copies = 3
load = 1.0

[[chain]]
driver = "sky130_fd_sc_hd__buf_2"
slew = 0.04
first = [9.0, 1.7, 4]
cell = "sky130_fd_sc_hd__nand2_1"
pin = "A"
stages = 8
wire = [13.5, 2.55, 4]
copies = 3
load = 1.0
