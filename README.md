# TARGE

TARGE retargets dual-rail and pass-transistor standard cells on SKY130. A cell is drawn once, as
Python on TARGE's geometry core, in the source template t8 (2.72 um rows that abut
sky130_fd_sc_hd); TARGE re-emits it, refolded and compacted, in the dense template t7 (2.38 um,
its own site targe_t7site), with its schematic, LEF, Magic, Liberty and Verilog views (datasheets
are a later step of the plan), and has both libraries signed off.

Built so far: inv_1, tap_1 and the dual-rail pass-transistor XOR cpl_xor2_1 in both libraries.
The dual-rail domino full adder drd_fa_1 is drawn and retargeted (cells/drd_fa_1.py, 29.44 um
wide, clean in sign-off's drc and lvs in both templates), but stays out of both libraries: it is
wider than the 27.14 um a routed row leaves between taps, and its characterisation does not yet
fit CI's stage.
signoff/pending lists every figure not met yet and every cell, view, row and fault of the plan not
built yet.

## Two commands

    make          # draw every cell and write its views under build/
    make check    # unit tests, the build, and the sign-off of each library (the test command)

On a machine with the EDA tools these two are the whole set-up. Unless TARGE_PYTHON names a Python
to use, the first target makes a virtual environment in .venv from pyproject.toml (numpy, scipy,
networkx, gdstk, matplotlib, pytest, klayout) with `python3`, or with the Python that PY3 names.
`bash .ci/run` adds Debian's make, git and GNU time where missing, then runs `make check`.

## Tools the project needs

- `signoff`, the machine's sign-off command, which judges what TARGE builds: DRC (the kit's KLayout
  deck and Magic's full rules), abutment with the kit's cells, LVS (Magic and Netgen), extraction,
  LEF, originality, and later the models checks. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every item that failed stands in
  signoff/pending, which lists all that is not met or not built yet; it is not a sign-off.
- The kit sky130A under `$PDK_ROOT`, Magic, Netgen, ngspice, KLayout and OpenROAD, as installed on
  the machine.

## Layout of the tree

    src/targe/        the tool: geometry core, rules, templates, stick model, compaction, writers,
                      retarget/ (plan, remap), char/ (characteriser, Liberty), views/ (Verilog),
                      path/ (a path of the library's cells timed by OpenSTA and by ngspice)
    views/t8, views/t7  committed LEF, Liberty, Verilog and CDL, equal to the rebuilt ones
    cells/NAME.py     a source cell's drawing; NAME.spice its schematic; NAME.toml its ports
    templates/        t8.toml (source rows), t7.toml (dense rows)
    rules/sky130.toml the design-rule table, each value with the kit rule it comes from
    spec/spec.toml    budgets and retargeting limits that no sign-off row holds
    signoff/          the sign-off configurations and signoff/pending
    benches/          ngspice decks for sign-off's [[bench]] rows
    studies/          sizing and comparison studies with their reports
    reports/          short reports, each naming the run that made it
    doc/              design_review.rst: every review finding, its severity and what covers it;
                      domino.rst: a domino cell's Liberty and its file of fastest clock states
    block/            the slice generator, the OpenROAD flow, stream-out, timing and its report
    tests/            pytest; tests/cases (inputs written here), tests/fixtures (taken from
                      elsewhere), tests/faults (deliberate-bug patches)

Per-cell targets remake one view alone, e.g. `make build/t8/gds/targe_t8__inv_1.gds`;
`make build/t7/gds/targe_t7__inv_1.gds` retargets it from the t8 record.

## The tool

    targe draw inv_1 tap_1 --template templates/t8.toml --out build     # t8 views of source cells
    targe retarget build/t8/record/targe_t8__inv_1.json --to templates/t7.toml --out build
    targe site --template templates/t7.toml --out build                # targe_t7site's LEF
    targe models tt ss   # build/models/tt.spice, ss.spice: the kit's continuous FETs at each corner
    make char            # signoff extract, then characterise both libraries (build/lib/tN)
    make update-views    # copy the built LEF, Liberty, Verilog and CDL into views/tN (commit them)
    make compare         # reports/compare_{tt,ss}.{md,csv}: extracted cells against the kit's
    make reports         # reports/area.md from the last sign-off
    make blocks          # build/block/tN: the dual-rail slice placed and routed (block/flow.tcl)
    make block-reports   # reports/block_tN.md and .png: timing at tt and ss, area, wire length
    signoff sim signoff/t7.toml cpl_xor2_1_path --corner ss   # OpenSTA against ngspice on a path

Each view lands in build/TEMPLATE/{gds,lef,cdl,mag,record}/. The retargeter reads only the t8
record and the source schematic, never the cell's drawing code.

Every deck that TARGE writes (the characteriser's, `targe compare`'s and the studies') includes the
corner's model deck, which `targe models` writes from the kit's own files: the corner's section of
libs.tech/combined/sky130.lib.spice less its discrete legacy models, with special_nfet_01v8's model
for the corner. It loads in about 0.2 s where the whole library takes 9.5 s. An extracted cell gives
the same delays on both within 0.1 % at tt and ss (tests/test_models.py, run after extraction), and
a device that the deck does not model stops the run with ngspice's model error.
