# Short RC paths that OpenSTA and ngspice both time (snapccs/paths.py). Each path is an input port
# ramped at `slew` into `driver`, an RC tree of pi segments and receiver cells whose outputs drive
# lumped loads. `snapccs paths --write-cases` writes paths.v, paths.spef and paths.sdc from this file.
#   segments   [from node, R in ohm, C in fF]: segment k runs from an earlier node to node k
#              (node 0 is the driver's output pin), with C/2 at each end
#   receivers  [node, cell, load on the receiver's output in fF]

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
