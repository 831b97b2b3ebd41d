* snapccs arc deck: {cell} at {corner}
* Template fields in braces are filled by render_arc_deck (snapccs/decks.py); the .control lines of each point follow it.
* The input is the driver waveform of snapccs/decks/driver_waveform.toml at the point's slew, up at td,
* down tw after its rise ends.
* $MODELS is the folder of the device models' section files, filled in as the deck is written.
* Supply and temperature are parameters, so that one process can move to another (V, T) point by
* alterparam and reset. `option temp` inside .control does not take effect on a reset.
.include "$MODELS/{process}.spice"
.param tval={temp}
.options temp={{tval}}
.options method=trap
{netlist}
.param vdd={vdd} slew={slew0} tw={tw0} cl={cl0} td={td}n
vvdd vdd 0 {{vdd}}
vvss vss 0 0
{input_source}
{side_sources}
xdut {ports} {cell}
vload {out} nload 0
cload nload 0 {{cl}}
.control
set num_threads=1
save {saves}
