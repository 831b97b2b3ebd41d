# The project's review table

Each finding of the design review of the architecture (document "snapccs: design review of the
architecture"), with the test or run that shows its fix holds in this project, or "not built yet" and
the step of the architecture's order of work (section 11) that builds it. Test names are pytest node
ids; "make check" is the README's test command.

| finding | what holds it | status |
| --- | --- | --- |
| O1 charge origin of the CCS vectors | `tests/test_ccs.py` (charge counted from the stimulus start, each fraction at its last crossing, bump points kept: `test_bumped_edge`, `test_bumped_vector_reaches_the_rail`, `test_vector_counting_charge_only_after_the_bump_misses_the_rail`); `tests/test_library.py::test_vectors_at_the_corner_integrate_to_c_vdd` (every written vector at the largest load and slowest slew within 0.5 fC of C * Vdd, positive rise, negative fall); `tests/test_library.py::test_vector_charge_check_just_past_the_limit` (0.51 fC fails) | built for clkbuf_1 and clkinv_4; the review's own case, clkbuf_8 at 0.26 pF, waits for the cell (step 2) |
| O2 two extractions | none yet | not built yet (step 3: Magic extraction, `hd_extracted` names `build/extracted/{cell}.spice`) |
| O3 a missed predicted corner fails CI | none yet | not built yet (step 5: `hd_corners`, `no_corners` heldout bench) |
| O4 automatic leave-out hides planted faults | `snapccs/cli.py` leaves a part out only when `[exclude] parts` of the configuration names it; the writer raises rather than drops (`tests/test_liberty.py::test_missing_table_raises_naming_cell_and_table` and the other cases that raise); `make check` fails on an unreadable pending list (`tests/test_pending.py`) | built; no fault is planted yet (step 4) |
| O5 F4 and F5 planted where both sides read them | none yet | not built yet (steps 5 and 6) |
| L1 the Miller bump at the fast-slew, small-load corner | `tests/test_library.py::test_clkinv_4_fast_slew_small_loads_reach_the_rail` (clkinv_4, 0.01 ns, every grid load from 0.5 to 5.8 fF, both edges, and the wrong-sign current of the bump at 0.5 fF) | built |
| L2 the 2 fC bound at both ends of the load axis | charge-exact vectors with tail fractions 0.98 to 0.999 and interval refinement (`tests/test_ccs.py::test_refine_adds_points_where_a_trapezoid_misses_its_charge`, `test_check_vector_charge_at_a_large_load`); the written vectors at the largest load (`tests/test_library.py`, as for O1) | vectors built; the 2 fC and 1 % rows are the playback bench's, not built yet (step 4) |
| L3 F4 invisible | none yet | not built yet (step 5: a unit test of the reflection) |
| L4 targets on the hull edge, held-out points inside | none yet | not built yet (step 5) |
| L5 planted faults become crashes | none yet | not built yet (step 4: benches print a model-side miss as a figure and exit 0) |
| B1 a cold CI overruns | `tests/test_characterise.py::test_plan_stays_within_the_budget` and `test_check_caps_just_past_each_cap` (counts are the limits: 1000 transients, 30 sessions); the cold run in `reports/performance.md` (`make bench`) | built for this configuration |
| B2 benches re-characterise at every corner | none yet | not built yet (step 4) |
| B3 model loading per (cell, corner) | chunks of at most 40 points balanced by estimated steps (`tests/test_characterise.py::test_chunk_*`, `tests/test_spice.py::test_41_points_raise_before_ngspice`); the (V, T) loop of a release 2 session and its test against `.temp` are not built | chunks built; the (V, T) loop not built yet (step 5) |
| B4 fault runs re-check the library and miss the cache | cache keys hold no project path (the deck inlines the kit's subcircuit text; the model file is written as `$PDK_ROOT/...`): `tests/test_library.py::test_copy_at_another_root_rebuilds_from_the_cache` (zero transients, equal Liberty); narrowing each fault's `fails` to its cell waits for the faults | cache built; faults not built yet (step 4) |
| B5 kept plots and waveform files | the session saves only v(a_in), v(y_out), i(vload), i(vin), ends each point with `destroy all`, writes `wrdata` into the worker's `tmp/` and deletes each file once its point is cached, or on any failure (`snapccs/spice.py`); `tests/test_library.py::test_build_holds_no_large_file_but_liberty`; peak ngspice memory per process in `reports/performance.md` | built |

The review also listed points "seen, not worked to a failing case". The one this issue touches: cache
keys carry a version of the measurement and compression code (a hash of `measure.py`, `ccs.py`,
`reduce.py` and the deck template), and, since the second review of the plan (case 2), a hash of the
device model file and of every file its section includes (`tests/test_characterise.py::test_kit_revised_in_place_misses_the_cache`).
