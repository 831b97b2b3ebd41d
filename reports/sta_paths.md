# Short RC paths: OpenSTA against ngspice

Each path is an input ramp into a driver cell, an RC tree of 1 to 4 pi segments from the committed SPEF, and receiver cells whose outputs drive lumped loads. OpenSTA 3.1 times the committed netlist (`tests/cases/paths/`) with every delay calculator it offers, using the written library. One ngspice transient per path runs the same cells from the kit's plain netlists with the same wires and loads. Arrival is the time from the input's 50 % crossing to the pin's 50 % crossing, slew the 20-80 % time, both edges. `dmp_ceff_elmore` and `ccs_ceff` must hold every arrival within 10 % of ngspice, and no calculator may print an error or a warning. Driver input pins are the reference (arrival 0 on both sides) and are not judged.

Made by `snapccs paths --lib build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib --out reports/sta_paths.md, at commit c3d8dd5005cf; ngspice-45; 7 path transients run, 1 from the cache`.

## Paths

| input | driver | input slew (ns) | segments | wire R (ohm) | wire C (fF) | receivers (output load fF) |
| --- | --- | --- | --- | --- | --- | --- |
| in1 | clkbuf_1 | 0.02 | 1 | 40 | 5 | clkinv_4 (4) |
| in2 | clkbuf_1 | 0.1 | 4 | 400 | 40.6 | clkinv_4 (5), clkbuf_1 (5) |
| in3 | clkbuf_1 | 0.334 | 3 | 470 | 30 | clkinv_4 (3), clkbuf_1 (8) |
| in4 | clkbuf_1 | 0.454 | 2 | 120 | 24 | clkbuf_1 (2) |
| in5 | clkbuf_1 | 0.6 | 4 | 600 | 45 | clkinv_4 (10) |
| in6 | clkinv_4 | 0.02 | 1 | 50 | 15 | clkbuf_1 (3) |
| in7 | clkinv_4 | 0.2 | 3 | 240 | 30 | clkbuf_1 (4), clkinv_4 (6) |
| in8 | clkinv_4 | 0.6 | 4 | 800 | 45 | clkinv_4 (8), clkbuf_1 (2.5) |

## Calculators

| calculator | gated | run | median arrival error (%) | worst arrival error (%) | at | median slew error (%) | worst slew error (%) | at |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dmp_ceff_elmore | yes | clean | 1.1 | +4.0 | d1/X fall | 2.7 | -14.6 | r1_1/Y rise |
| dmp_ceff_two_pole | no | clean | 1.0 | +4.0 | d1/X fall | 2.7 | -14.6 | r1_1/Y rise |
| arnoldi | no | clean | 1.8 | +4.2 | d1/X fall | 2.3 | -14.4 | r1_1/Y rise |
| ccs_ceff | yes | clean | 1.0 | +4.4 | d1/X fall | 1.9 | -14.2 | r1_1/Y rise |
| prima | no | clean | 2.0 | -8.4 | d8/Y fall | 2.2 | -14.8 | r1_1/Y rise |
| lumped_cap | no | clean | 1.5 | +4.3 | d1/X fall | 2.7 | -14.7 | r1_1/Y rise |

## Arrival at every judged pin

ngspice in ps; each calculator as its error against ngspice in %.

| pin | edge | ngspice (ps) | dmp_ceff_elmore | dmp_ceff_two_pole | arnoldi | ccs_ceff | prima | lumped_cap |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| d1/X | rise | 171.6 | -3.8 | -3.8 | -3.8 | -3.3 | -3.3 | -3.6 |
| d1/X | fall | 100.3 | +4.0 | +4.0 | +4.2 | +4.4 | +4.6 | +4.3 |
| r1_1/A | rise | 172.2 | -3.8 | -3.8 | -3.9 | -3.3 | -3.4 | -3.9 |
| r1_1/A | fall | 100.8 | +4.0 | +4.0 | +4.1 | +4.3 | +4.6 | +3.8 |
| r1_1/Y | rise | 144.1 | +0.4 | +0.4 | +0.6 | +0.8 | +0.8 | +0.3 |
| r1_1/Y | fall | 219.2 | -3.8 | -3.8 | -3.8 | -3.3 | -3.4 | -3.8 |
| d2/X | rise | 535.3 | -1.7 | -1.7 | -2.0 | -1.2 | -1.5 | -0.6 |
| d2/X | fall | 283.8 | +1.4 | +1.4 | +2.7 | +1.7 | +1.4 | +3.6 |
| r2_1/A | rise | 544.4 | -1.8 | -1.8 | -2.1 | -1.3 | -1.7 | -2.3 |
| r2_1/A | fall | 292.0 | +1.3 | +1.3 | +2.6 | +1.7 | +1.3 | +0.7 |
| r2_1/Y | rise | 380.6 | +0.5 | +0.5 | +1.7 | +0.8 | +0.3 | -0.2 |
| r2_1/Y | fall | 605.9 | -1.8 | -1.8 | -2.1 | -1.4 | -1.7 | -2.3 |
| r2_2/A | rise | 547.0 | -1.8 | -1.8 | -2.1 | -1.3 | -1.7 | -2.8 |
| r2_2/A | fall | 294.3 | +1.3 | +1.3 | +2.6 | +1.7 | +1.3 | -0.1 |
| r2_2/X | rise | 681.8 | -1.7 | -1.7 | -1.9 | -1.3 | -1.6 | -2.5 |
| r2_2/X | fall | 468.5 | -0.6 | -0.6 | +0.4 | -0.3 | -0.9 | -1.9 |
| d3/X | rise | 461.3 | -2.0 | -2.0 | -2.3 | -1.6 | -1.2 | -1.2 |
| d3/X | fall | 317.7 | +1.1 | +1.1 | +1.8 | +1.3 | +2.4 | +2.3 |
| r3_1/A | rise | 469.0 | -2.2 | -2.2 | -2.4 | -1.7 | -1.4 | -2.8 |
| r3_1/A | fall | 324.2 | +1.0 | +1.0 | +1.7 | +1.2 | +2.2 | +0.3 |
| r3_1/Y | rise | 393.3 | +0.2 | +0.2 | +1.0 | +0.5 | +1.2 | -0.5 |
| r3_1/Y | fall | 515.3 | -2.3 | -2.3 | -2.4 | -1.8 | -1.5 | -2.8 |
| r3_2/A | rise | 467.7 | -2.2 | -2.2 | -2.4 | -1.6 | -1.3 | -2.6 |
| r3_2/A | fall | 323.3 | +1.0 | +1.0 | +1.8 | +1.3 | +2.3 | +0.5 |
| r3_2/X | rise | 629.8 | -2.1 | -2.1 | -2.2 | -1.7 | -1.5 | -2.4 |
| r3_2/X | fall | 495.9 | -1.1 | -1.1 | -0.4 | -0.9 | -0.3 | -1.6 |
| d4/X | rise | 321.5 | +0.2 | +0.2 | +0.1 | +0.7 | +2.2 | +0.4 |
| d4/X | fall | 297.7 | +0.0 | +0.0 | +0.2 | +0.2 | +1.7 | +0.3 |
| r4_1/A | rise | 323.2 | +0.2 | +0.2 | +0.1 | +0.8 | +2.1 | -0.1 |
| r4_1/A | fall | 299.3 | +0.0 | +0.0 | +0.2 | +0.2 | +1.7 | -0.3 |
| r4_1/X | rise | 420.1 | -0.1 | -0.1 | -0.1 | +0.4 | +1.5 | -0.3 |
| r4_1/X | fall | 412.8 | -0.6 | -0.6 | -0.5 | -0.4 | +0.6 | -0.9 |
| d5/X | rise | 585.0 | -1.3 | -1.3 | -1.9 | -1.0 | -0.7 | +0.3 |
| d5/X | fall | 428.9 | +0.8 | +0.8 | +2.2 | +0.8 | +1.0 | +3.3 |
| r5_1/A | rise | 605.6 | -1.5 | -1.5 | -2.0 | -1.1 | -1.0 | -3.1 |
| r5_1/A | fall | 447.7 | +0.6 | +0.7 | +2.1 | +0.9 | +0.8 | -1.1 |
| r5_1/Y | rise | 561.9 | -0.0 | -0.0 | +1.5 | +0.2 | -0.0 | -1.6 |
| r5_1/Y | fall | 701.5 | -1.6 | -1.6 | -2.0 | -1.2 | -1.1 | -3.0 |
| d6/Y | rise | 36.8 | +1.0 | +1.0 | +0.9 | +1.4 | +2.3 | +1.5 |
| d6/Y | fall | 37.7 | +0.5 | +0.5 | +0.3 | +0.8 | +2.0 | +1.0 |
| r6_1/A | rise | 37.3 | +1.0 | +1.0 | +0.9 | +1.4 | +2.2 | +0.2 |
| r6_1/A | fall | 38.2 | +0.5 | +0.5 | +0.3 | +0.8 | +2.0 | -0.2 |
| r6_1/X | rise | 108.0 | -2.2 | -2.2 | -2.0 | -1.6 | -1.5 | -2.3 |
| r6_1/X | fall | 110.7 | -3.4 | -3.4 | -3.3 | -3.1 | -2.8 | -3.7 |
| d7/Y | rise | 146.2 | -0.2 | -0.2 | +0.4 | -0.2 | -2.9 | +1.4 |
| d7/Y | fall | 125.7 | +1.3 | +1.3 | +2.1 | +1.3 | -3.8 | +3.2 |
| r7_1/A | rise | 149.0 | -0.2 | -0.2 | +0.4 | -0.3 | -2.9 | -0.6 |
| r7_1/A | fall | 128.4 | +1.3 | +1.3 | +2.1 | +1.0 | -3.7 | +1.0 |
| r7_1/X | rise | 240.1 | +0.2 | +0.2 | +1.2 | +0.5 | -1.2 | +0.1 |
| r7_1/X | fall | 229.8 | +0.2 | +0.2 | +1.8 | +0.4 | -2.3 | +0.2 |
| r7_2/A | rise | 152.2 | -0.3 | -0.3 | +0.4 | -0.6 | -3.0 | -2.7 |
| r7_2/A | fall | 131.3 | +1.2 | +1.2 | +2.1 | +0.7 | -3.7 | -1.2 |
| r7_2/Y | rise | 180.8 | +1.3 | +1.3 | +2.9 | +1.5 | -2.0 | -0.3 |
| r7_2/Y | fall | 192.7 | +0.3 | +0.2 | +1.4 | +0.5 | -1.5 | -1.4 |
| d8/Y | rise | 305.6 | -1.3 | -1.3 | +0.0 | -1.0 | -3.6 | +1.4 |
| d8/Y | fall | 234.0 | -0.4 | -0.4 | +1.5 | -0.2 | -8.4 | +3.2 |
| r8_1/A | rise | 319.2 | -1.4 | -1.4 | +0.1 | -1.6 | -4.4 | -2.9 |
| r8_1/A | fall | 246.6 | -0.5 | -0.4 | +1.6 | -0.8 | -8.1 | -2.1 |
| r8_1/Y | rise | 327.0 | +0.6 | +0.5 | +2.6 | +0.1 | -5.5 | -1.1 |
| r8_1/Y | fall | 378.1 | -0.7 | -0.7 | +0.8 | -0.8 | -3.5 | -2.1 |
| r8_2/A | rise | 321.2 | -1.4 | -1.3 | +0.2 | -1.5 | -4.3 | -3.5 |
| r8_2/A | fall | 248.9 | -0.4 | -0.4 | +1.6 | -0.8 | -7.9 | -2.9 |
| r8_2/X | rise | 410.4 | -0.6 | -0.6 | +0.8 | -0.7 | -3.1 | -2.4 |
| r8_2/X | fall | 376.0 | +1.1 | +1.0 | +3.0 | +0.5 | -4.4 | -1.2 |

## prima

The review at commit 72f5d07 found prima off ngspice by a median of 74 %. The cause lay in the vectors as OpenSTA 3.1 reads them: prima's driver current depends on voltage only, so a vector that starts with the Miller bump stalls it at 0 V, and OpenSTA then reports stale threshold times instead of an error. The runs are in "snapccs: method notes", section "Timed paths in OpenSTA". The symptoms of a stall, counted on this run:

Driver output pins where prima gives the same arrival on both edges (within 1 fs): 0 of 8 (none). Negative arrivals: 0 (none).
