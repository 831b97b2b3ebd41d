* snapccs pin deck: {cell} at {corner}, input {pin} driven through {resistance} ohm
* Template fields in braces are filled by render_pin_deck (snapccs/decks.py); the .control lines of each point follow it.
* The source is that of arc.sp, and it reaches the pin through rdrive, so the pin sees the cell's own load on it.
* $MODELS is the folder of the device models' section files, filled in as the deck is written.
.include "$MODELS/{process}.spice"
.temp {temp}
.options method=trap
{netlist}
.param vdd={vdd} slew={slew0} tw={tw0} cl={cl0} td={td}n
vvdd vdd 0 {vdd}
vvss vss 0 0
vin a_src 0 {source}
rdrive a_src a_in {resistance}
{side_sources}
xdut {ports} {cell}
vload {out} nload 0
cload nload 0 {{cl}}
.control
set num_threads=1
save {saves}
