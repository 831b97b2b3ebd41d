* snapccs paths deck: {name} at {corner}
* Template fields in braces are filled by render_path_deck (snapccs/decks.py) from the committed
* netlist, SPEF and constraints; the .control lines of each point follow it.
* The input is the driver waveform of snapccs/decks/driver_waveform.toml at the point's slew, up at td,
* down tw after its rise ends.
* Side inputs of a multi-input cell are DC sources at 0 or vdd, one deck per side state.
* $MODELS is the folder of the device models' section files, filled in as the deck is written.
.include "$MODELS/{process}.spice"
.temp {temp}
.options method=trap
{netlists}
.param vdd={vdd} slew={slew0} tw={tw0} td={td}n
vvdd vdd 0 {vdd}
vvss vss 0 0
vin {input} 0 {source}
{sides}
{instances}
{parasitics}
{loads}
.control
set num_threads=1
save {saves}
