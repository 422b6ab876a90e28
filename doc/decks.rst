Decks
=====

The decks are Python modules on the klayout package. They run on any GDS, the project's library (build/gds/uccelldecks.gds), a routed block or the kit's sg13g2_stdcell.gds. Each deck exits 0 when clean, 1 on a finding and 2 when it cannot run, and writes a text report, a JSON report and a KLayout marker database that opens over the layout.

The decks share these modules under uccelldecks/decks/.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - module
     - contents
   * - extract.py
     - the SG13G2 extractor
   * - intent.py
     - the domain intent (cells/domains.toml and a block's intent file) and the ``--supplies`` list
   * - trace.py
     - the level trace, which gives every net the supply of its driver
   * - island.py
     - NWell geometry, the island window, the distance between wells and the array of kit neighbours
   * - report.py
     - the text, JSON and marker-database reports
   * - domains.py
     - the domains deck, rules D1 to D4

Rule values, GDS layers and the row template come from uccelldecks/tech.py, as they do for the layout generator. tests/test_tech.py holds each rule value there to the kit's own rule table, so a mistyped value fails a test instead of passing everywhere.

Extractor
---------

The extractor traces Activ, GatPoly, Cont, Metal1 to Metal5 and their vias, NWell through its ntap and the substrate through its ptap, with the labels of the top cell naming the nets. It extracts four-terminal MOS devices with their bulk as sg13_lv_nmos and sg13_lv_pmos, and as sg13_hv_nmos and sg13_hv_pmos under ThickGateOx. It works on the hierarchy, so flipped and rotated instances need no flattening. A source diffusion that abuts a tap is joined to it, as in the kit's own LVS deck. An extraction warning, such as a gate with only one diffusion, stops the check with exit 2, because KLayout would otherwise drop that device without a word.

Domains deck
------------

``uccelldecks check domains LIB.gds --supplies VDDH,VDDL`` gives every net the domain of its driver and reports the faults below. Each item of ``--supplies`` is DOMAIN or DOMAIN=NET, listed from the highest supply down. The first is the rail domain, whose net defaults to VDD, and every other domain's net defaults to its own name. Nets are resolved by the set of labels they carry.

A net takes the supply that it reaches through PMOS channels. A cell's input port takes the domain that the domain intent, cells/domains.toml, gives it, and a block's input port takes the domain of the block's own intent file, given with ``--intent``. A kit cell that the intent does not name takes the rail domain for its inputs. The deck also follows NMOS channels, and a net with no PMOS path to a supply keeps the lowest high level that any path of conducting channels can leave on it. An NMOS passes at most its gate's level.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - rule
     - finding
     - limit
   * - D1
     - A lower-swing net reaches the gate of a PMOS whose source side is a higher supply, unless the intent allows exactly that gate. A PMOS gate net with no known high level is a finding too, unless NMOS to ground whose gates are inner nets hold it low, as in the kit's tie cells.
     - The intent names the pin, the number of such gates and their W and L, which must agree within 5 nm. One gate more than the count is a finding.
   * - D2
     - One NWell holds PMOS on different supplies, or an NWell's tie and its PMOS are on different supplies, or an NWell that holds PMOS has no tie to a supply, whatever its PMOS sources are.
     - Any mix, and any untied well that holds PMOS.
   * - D3
     - A Metal1 shape of the VDDL net overlaps or touches a shared rail band, one net carries two supply labels, or a signal port label sits on a net that carries a supply or ground label.
     - Rail bands y -0.22 to 0.22 um and 3.56 to 4.00 um in the frame of the cell that draws the shape. A short is a finding with exit 1. A signal port is any label of the top cell that is not a supply or ground name, so the VDDL pin label on the VDDL net is no finding.
   * - D4
     - An NWell that is not on the VDDH net, a VDDL island or a well whose tie is broken, lies closer than 1.80 um to a VDDH NWell. In a row cell, a VDDL island lies outside the island window.
     - NW.b1 of the SG13G2 Layout Rules, and the window of y 0.39 to 1.59 um at least 2.10 um from each cell edge. Kit neighbours are placed beside each row cell in both flips and in the flipped row above.

A row cell is one whose prBoundary is 3.78 um high. The window part of D4 and the kit neighbours apply to row cells only. On any other cell, such as an IO cell, a macro or a flattened block, D1 to D3 and the spacing part of D4 run, and the report names each cell whose island was not held to the window.

The check exits 2 on a missing or unreadable GDS, an unknown domain in ``--supplies``, a missing or garbled intent file, a declared port with no label, a declared domain that ``--supplies`` does not list, and an undeclared input port that reaches a gate. When every checked cell is a kit cell, findings are reported and the exit code stays 0. Any other cell in the set makes every finding gate, kit cells included, as a routed block requires.

Cases
-----

tests/test_domains.py and tests/test_island.py draw each case with klayout.db at test time. The small cells come from tests/cases/domains_layouts.py and tests/cases/island_layouts.py. The cases on the library's own cells come from tests/cases/library_mutations.py, which changes a copy of a freshly built uc_lcfff_x1 or uc_pgen2_x1, so they follow the cells as they are redrawn. Each limit is written in the cases as a literal, not taken from uccelldecks/tech.py.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - rule
     - inside the limit (clean)
     - outside the limit (finding)
   * - D1
     - one PMOS on a pin that allows one, at W and L within 5 nm; a VDDL net into NMOS only; an NMOS pass restored by a PMOS to VDDH; a gate net held low by a diode-connected NMOS; uc_lcfff_x1 as built
     - a second PMOS on that pin; W or L 5 nm past the allowance; a VDDL net into a VDDH inverter; a VDDL net through an NMOS pass into a VDDH inverter; a pass gated by a VDDL net; a gate net that is only ever pulled low by an input; VDDL strapped to db, D and Qb of uc_lcfff_x1
   * - D2
     - PMOS on VDDH and VDDL in two wells; uc_lcfff_x1 with its island tie whole
     - PMOS on VDDH and VDDL in one well; an island tied to VDD; an untied island; uc_lcfff_x1 with the Via2 of its island tie deleted, and the same with the island moved toward the VDDH well
   * - D3
     - a VDDL strap ending 5 nm short of each rail band; a signal port off every supply; the VDDL pin label on the VDDL net
     - a VDDL strap touching each rail band; a VDDL label on the VDD rail, in both label orders, with exit 1; a signal port strapped to VDDL, VSS or VDD; P of uc_lcfff_x1 strapped to VDDL, its Q to VSS and P of uc_pgen2_x1 to VSS; D of uc_lcfff_x1 strapped to VDDL
   * - D4
     - an island 1.800 um from a VDDH well, alone, beside kit neighbours and under the flipped row; an island at the window's corner in every flip; uc_lcfff_x1 with its untied island in place, 1.800 um away
     - an island 1.795 um from a VDDH well; an island 1.796 um from a kit neighbour's well; an island outside the window by 5 nm on each side; an island at the cell edge that joins a kit neighbour's well in the row; the untied island of uc_lcfff_x1 moved 5 nm and 200 nm toward the VDDH well

Two cases of each kind stand without a prBoundary. A dual-supply cell with an island, clean and with a VDDL inverter driving a VDDH inverter, is checked as drawn and flattened twice into one top cell that keeps only its own labels. In each of the four the deck exits 0 or 1, measures the island's distance and names the cell whose island was not held to the window.

The tests also check the extractor against the kit's CDL for sg13g2_inv_1 and sg13g2_dfrbp_1, the same results for a cell in all eight orientations, every input that must exit 2, and the picks of least and greatest levels and distances in both orders.

The count of cases by rule is taken from ``pytest --collect-only`` on tests/test_domains.py and tests/test_island.py at the commit that added the case of an island joining a neighbour's well, and each case is counted once under the rule it is written for.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - rule or kind
     - cases
   * - D1
     - 27
   * - D2
     - 9
   * - D3
     - 17
   * - D4
     - 29
   * - inputs that must exit 2
     - 31
   * - extractor, reports, command line, level picks, kit and library runs
     - 13
   * - all
     - 126

Runs
----

``make test`` runs the deck on the library GDS, build/gds/uccelldecks.gds, where every finding gates, and on the kit's sg13g2_stdcell.gds, where it must not exit 2. In the CI run of commit b074af4 (``.ci/run`` on a clean clone) both uc_pgen2_x1 and uc_lcfff_x1 were clean. On uc_lcfff_x1 the deck counted D reaching one VDDH PMOS gate of W/L 0.300/0.130 um, the one converter gate that the intent allows, and measured 1.800 um from the island to the nearest VDDH NWell beside kit neighbours. On the kit's library the deck checked 84 cells and found nothing. It noted three PMOS gates held low inside sg13g2_tiehi and sg13g2_tielo, which D1 does not judge. The library step took 1 s and the kit library 3 s of wall time in that run, on an 8-core machine shared with other simulation work.

Faults
------

Three faults are planted in copies of the project by signoff's faults check. Each patch lies under tests/faults, the copy is rebuilt with ``make cells``, and ``make domains`` must fail and print the finding.

.. list-table::
   :header-rows: 1
   :widths: 30 42 28

   * - fault
     - patch
     - finding
   * - vddl_into_vddh_inverter
     - D drives the gate of the Qb inverter in place of S, in the schematic and in the layout description.
     - D1, a second VDDH PMOS gate on D
   * - vddl_pmos_in_vddh_well
     - The island loses its VDDL tie and is joined to the VDDH NWell, so the input inverter's PMOS sits in a well tied to VDDH.
     - D2
   * - vddl_on_rail
     - The VDDL Metal1 strap runs on up onto the VDD rail band.
     - D3, a supply short, exit 1
