# uccelldecks

uccelldecks is a set of KLayout checks and a small standard-cell library for IHP SG13G2 designs that run part of their logic on a low supply VDDL beside the kit's 1.2 V supply VDDH. The cells are drawn from hand-written schematics by generated Magic Tcl and abut the kit's sg13g2_stdcell cells in the same rows. The cells and their row conventions are described in doc/library.rst, the decks in doc/decks.rst, and the review findings in doc/design_review.rst.

The domains deck checks any GDS for faults between the supply domains, a row cell, a macro or a routed block:

    uccelldecks check domains lib.gds --supplies VDDH,VDDL

The access check places each cell's LEF in both rows and both mirror images beside kit inverters, one net on each signal pin, and has OpenROAD find its pin access points and route the nets on the platform's tracks and on the block's Metal3 tracks. It fails on a pin without an access point and on any routing violation left:

    uccelldecks check access lef/*.lef

`uccelldecks build` writes the library as build/gds/uccelldecks.gds, with each cell as a top cell.

## Commands

| command | what it does |
|---|---|
| `make` | sets up the Python environment and runs the library job: draws the cells, writes their GDS, LEF and Magic Tcl, and runs the domains deck on the library GDS |
| `make test` | sets up, runs the unit tests, builds the library, runs the domains deck on it and on the kit's library, runs the pin access check, and runs `signoff run signoff/uccelldecks.toml` |

Each step prints its wall time. `.ci/run` calls `make test` with an empty home folder.

## Tools

The project needs Python 3.11, GNU make, Magic, KLayout, ngspice, Netgen and OpenROAD on the path, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts' ihp-sg13g2 platform under `$FLOW_HOME`, and the `signoff` command, which is the project's sign-off. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, which `make test` prints at the end.

## Layout

| folder | contents |
|---|---|
| cells/ | CDL schematics and the domain intent, cells/domains.toml |
| uccelldecks/ | the Python package: the kit's rules and row template (tech.py), cell layout descriptions, the Magic Tcl writer, the LEF writer and the decks |
| layout/, lef/ | generated Magic Tcl and LEF, committed |
| benches/ | ngspice benches for signoff |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | unit tests and the scripts that draw their layouts |
| doc/ | library and review documents |
