Cases from the second review of the plan that held
==================================================

The second review of the plan (issue 4) read the architecture and the locked specification and
raised four cases. Each is entered here with what was run to show it and where it stands. All four
held for the plan.

1. No bound on the CCS driver and receiver figures
--------------------------------------------------

The locked ``hd_plain`` limits hold the reference and arc limits and one corner, and no ``[[spec]]``
row (read from ``signoff/hd_plain.limits.toml``). signoff does not simulate ``output_current`` or
``receiver_capacitance`` (its arcs check says so in a note on every run), so a driver model that plays
back 30 % late could end in SIGNOFF PASS.

Status: not built yet. The playback and receiver benches are step 4 of the architecture's order of
work. When they are built, ``signoff/hd_plain.toml`` carries ``[[spec]]`` rows with the architecture's
bounds (section 6: ``delay_bound_used`` and ``slew_bound_used`` at most 1, ``charge_err_fc`` at most 2,
``charge_err_pct`` at most 1, the receiver figures) and faults F1 and F2 name them; the specification's
owner is asked to lock them. Listed as ``brief:spec:hd_plain-bench-rows`` in ``signoff/pending``.

2. The cache key did not follow the device models' contents
------------------------------------------------------------

The key held the model file only by its ``$PDK_ROOT`` path, so a model revised in place returned old
results. Fixed: the key carries a hash of the model file's section and of every file it includes,
followed recursively (``snapccs/spice.py``, ``models_hash``), computed once a run. Counting the files it
hashed showed a second fault: the include pattern ran across the line end and read every other ``.include``
of a file as the previous one's section: ``spice.model_files`` on the kit's ``sky130.lib.spice``,
section ``tt``, listed 25 files at commit 5f74ac9 and lists 119 since the fix (commit e11263d). Both are
held by ``tests/test_characterise.py``: ``test_models_hash_follows_consecutive_includes`` and
``test_kit_revised_in_place_misses_the_cache`` (a copy of the kit whose ``models_fet.spice`` gains one
line: the same point's key misses the cache, so the run simulates it again).

3. A receiver capacitance wrong by a factor of two passes the receiver bench
----------------------------------------------------------------------------

By hand: a pin of about 2 fF (clkbuf_1) driven through 500 ohm; writing 4 fF moves the pin's delay by
about 0.69 * 500 ohm * 2 fF = 0.7 ps, inside the 2 ps floor, so the bound used is well below 1. No
simulation was run: the receiver bench does not exist yet.

Status: not built yet (step 4). The rule for the bench: ``rcap_err_pct`` gets a maximum, and the
resistor is sized per pin so that a 10 % capacitance error exceeds the delay bound. Listed as
``brief:bench:receiver-rcap-err-max``.

4. A slowest-state model compared with every side state
-------------------------------------------------------

Run: ``python reports/probes/a21oi_2_b1_states.py`` at commit 875e080: sky130_fd_sc_hd__a21oi_2, B1
falling (Y rising), slew 0.1 ns, load 0.128 pF (the kit's largest for that arc), tt, 1.80 V, 25 C,
plain netlist, one ngspice session per side state with the project's deck ``snapccs/decks/arc.sp``. Delay from B1 to Y at 50 %: 773 ps with A1,A2 = 00, 1038 ps with 01,
1057 ps with 10. The slowest state is 37 % slower than state 00, so a correct slowest-state vector
compared with state 00 would use about 7 times its bound.

Status: not built yet (a21oi_2 is step 2, playback step 4). The rule for the bench: a timing group
with no ``when`` is compared, at each slew and load, with the slowest side state there, as signoff
does for NLDM; every state is still simulated. Listed as ``brief:bench:playback-slowest-state``.
