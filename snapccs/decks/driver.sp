* snapccs driver deck: a fanout-of-four chain of {cell} at {corner}
* Template fields in braces are filled by render_driver_deck (snapccs/decks.py).
* Each stage drives the next and three more copies whose outputs are open. The edges at the input of
* stage {measured} are measured as the normalized input edge of every other deck.
.include "{models}/{process}.spice"
.temp {temp}
.options method=trap
{netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
vin n0 0 pwl(0 0 {td}n 0 {up}n {vdd} {hold}n {vdd} {down}n 0)
{stages}
.control
set num_threads=1
save v(n{node})
tran {tmax}n {tstop}n 0 {tmax}n
wrdata {{wrdata}} v(n{node})
quit
.endc
.end
