* snapccs playback deck: written CCS drivers of {cell} into lumped loads
* Each table is one timing group's output_current family at one slew and edge, as I(t, V_out); its x
* input is time in ns from the node vtime, and its rows carry the source outside the characterised range.
.options method=trap
vtime vtime 0 pwl(0 0 {tstop}n {tstop})
{sources}
.control
set num_threads=1
tran {tmax}n {tstop}n 0 {tmax}n uic
wrdata {{wrdata}} {saves}
quit
.endc
.end
