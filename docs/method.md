# Method notes: where the build departs from, or adds to, the architecture's wording

Each entry says what the code does, what the architecture ("snapccs: architecture", section named)
says, and the run that decided it. Probe scripts are committed under `reports/probes/`.

## Transient step (section 3, "Transient control")

The architecture asks for a maximum step "about slew / 50 and expected output transition / 50". The
build uses the expected output transition / 50 alone (`snapccs/characterise.py`, `ArcJob.point`): the
input is an ideal ramp whose corners are ngspice breakpoints, and the measured figures are crossings
of the output. Run `python reports/probes/tmax_rule.py` (at commit 875e080, tt, plain) at the four corners
of the kit's grid: the largest difference between the two steps was 0.53 ps on a 973 ps delay (clkinv_4,
0.01 ns, 0.78 pF, rising output), for 0.09 s against 10.1 s of transient time; the other differences
were at most 0.30 ps, and where both rules give the same step the figures are the same. The windows come from four calibration transients per
arc (the grid's corners, 10 ps step, 20 ns hold) and hold twice the estimated settling time
(delay + 5 output slews after the ramp); every point then checks that its output settled within 0.1 %
of the swing at the window's end.

## Integration method

`.options method=trap` (the deck template). Trapezoidal integration of the load current over the
saved samples then equals C * (V(t) - V(0)) exactly, because ngspice's own trapezoidal companion model
of the load capacitor is the same sum; the CCS charge fractions rest on that identity (section 3, "CCS
driver"). With `method=gear` they differ: in a development run (uncommitted code, not repeated since) the
0.999 fraction was not reached at clkinv_4, 0.01 ns, 19.8 fF (largest fraction 0.99893); the point
failed, as the rules want, and nothing was cached.

## Widening target (section 3, "Grid")

A geometric midpoint is added where bilinear interpolation misses ngspice by more than 1 % or 0.4 ps,
whichever is larger: signoff's own bound (5 % or 2 ps) at a fifth. The floor is there because a delay
crossing zero (clkinv_4's falling output at 1.5 ns and 0.5 fF is -18.7 ps) has no meaningful relative
error; in a development run with a pure 1 % (uncommitted code) the clkinv_4 grid filled to 13 x 13 and
still reported a 27 % miss next to such a point. The worst remaining miss of each arc is in `reports/performance.md`.

## Output current vectors (section 3, "CCS driver")

The vector's points are the compressed waveform's (stimulus start, the bump's start, half-way down,
extremum, half-way up and end, the 25 fractions, the settled stop time) plus, where a trapezoid over two
neighbouring points misses that interval's charge by more than 0.2 % of the edge's net charge, the
interval's midpoint (`snapccs/ccs.py`, `refine`). Without it, in a development run (uncommitted
code), clkinv_4 at 1.5 ns and 0.5 fF needed a scale factor of 0.62 to become charge-exact: the output's
onset after a slow input and a small kink at the end of the input ramp fall between compressed points.
The 598 vectors that `make lib` wrote at commit 875e080 hold 30 to 54 points.

## Receiver capacitance in the written Liberty (section 5)

The receiver tables are written in the pin's `receiver_capacitance` group, as the brief asks, and again
in each timing group whose `related_pin` is that pin: OpenSTA 3.1 (the `sta` on this machine) reads
`receiver_capacitance1_rise` and its kin only inside timing groups and ignores the pin-level group
without a message (its `liberty/LibertyReader.cc`). The values come from the arc's transients at the
kit's middle load (4th of 7), one per slew of the widened axis; pin `capacitance` is the mean of
`rise_capacitance` and `fall_capacitance`, each the whole edge's pin charge over Vdd at the kit's middle
slew and middle load.

## Model loading

Each session loads the kit's device models once (`.lib .../combined/sky130.lib.spice tt`) with the
kit's `combined/spinit` settings (`set ngbehavior=hsa`, `set ng_nomodcheck`) in the run folder's
`.spiceinit`. In `make bench` at commit 875e080 each session spent 9.3 s in ngspice outside its
transients, on average; loading alone takes about 6 to 7 s, and it sets the overhead ratio of
`reports/performance.md` (4.06 against the architecture's 1.2; a `budget:` row of `signoff/pending`). A probe on this machine (timings kept in a scratch folder, not committed;
ngspice's `rusage all`, strace, and ngspice's source `src/frontend/inpcom.c`, functions `read_a_lib` and
`inp_read`) found why: ngspice reads every `.include` of all 19 sections of `sky130.lib.spice` before it
keeps section `tt` (`models_fet.spice` is opened 19 times, about 38 MB of the 55 MB read), and no
ngspice variable, option or flag changes that; the `tt` section's own files load in about 0.2 s. The
only speed-up seen with identical waveforms was glibc's allocator tuning in the environment (about
20 %, on a shared machine); it is not used.
