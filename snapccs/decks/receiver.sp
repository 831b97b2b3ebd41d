* snapccs receiver deck: written C1/C2 models of {cell}, each driven through its pin's resistor
* Each model is a charge q(v) that holds C1 from the edge's start to the delay threshold and C2 after it,
* so that no charge is lost where the capacitance steps.
.options method=trap
{circuits}
.control
set num_threads=1
tran {tmax}n {tstop}n 0 {tmax}n uic
wrdata {{wrdata}} {saves}
quit
.endc
.end
