* snapccs paths deck: {name} at {corner}
* Template fields in braces are filled by render_path_deck (snapccs/decks.py) from the committed
* netlist, SPEF and constraints; the .control lines of each point follow it.
* The input ramps 0-100 % in slew/0.6 (the kit's driver waveform "ramp"), up at td, down after tw.
* Side inputs of a multi-input cell are DC sources at 0 or vdd, one deck per side state.
* $MODELS is the folder of the device models' section files, filled in as the deck is written.
.include "$MODELS/{process}.spice"
.temp {temp}
.options method=trap
{netlists}
.param vdd={vdd} slew={slew0} tw={tw0} td={td}n
.param tr={{slew/0.6}}
vvdd vdd 0 {vdd}
vvss vss 0 0
vin {input} 0 {ramp}
{sides}
{instances}
{parasitics}
{loads}
.control
set num_threads=1
save {saves}
