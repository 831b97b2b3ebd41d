# Rules every helper keeps (from the project brief)

Registry rules:
- Ask a registry only for packages that the project imports, never for another project's source or test data.
  What was refused is not asked for again by another name, route or site.
- Python packages are already installed in /work/main/.venv (numpy, scipy, pandas, scikit-learn,
  liberty-parser, matplotlib, pytest). Use `. .venv/bin/activate` from /work/main. Do not install anything else.

Style: Write as a library and timing engineer writes. SPICE decks are templates with named fields;
measurement and fitting code is small, numpy-first and tested; STA is driven by Tcl; Liberty groups and
attributes keep Liberty's names (cell_rise, output_current_rise, receiver_capacitance1_rise, related_pin,
timing_sense); units and thresholds come from the library header. Documents are short and exact: each
figure names the run that made it, each limit is the specification's, each source is cited by title and
section.

Project rules that touch your work:
- Tests: pytest, short and exact. A check or measurement is product code with short tests: a case just past
  each limit; unequal values in both orders wherever it picks a worst, least or greatest; a missing or
  garbled input, which must fail. No pytest.skip / xfail / `|| true`: a check that can't run fails.
- A test of a wrong kit name uses the made-up name `nokit`. Name no process or kit that is not on this
  machine (only sky130A, sky130_fd_sc_hd and ihp-sg13g2 exist here).
- Never write a path of this machine (/opt/pdk, /work/...) into committed files: the kit is reached through
  $PDK_ROOT, the project by paths relative to its root. Never name ../shared in anything CI runs.
- No number of any table of a shipped Liberty is ever read or copied (indices, names, senses and areas may be).
- Words: never write 'verified', 'reviewed', 'held out', 'never tuned on', 'covered by another test' unless
  done in full. Files never say a person did what code did. Everything in English.
- Do not run `git commit`; the lead commits. Do not edit files outside the ones your brief gives you.
- Keep the machine's cores for the characterisation: run at most 2 processes at once (pytest -x -q, no -n).
- Do not edit or wrap the `signoff` command or anything under /opt/signoff.
