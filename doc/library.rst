Cell library
============

The library's cells abut the kit's sg13g2_stdcell cells in the same rows. Their row conventions follow the architecture, section Row and supply conventions, and are given below as the layout generator builds them.

How the cells are drawn
-----------------------

The drawn cells, uc_pgen2_x1, uc_lcfff_x1 and uc_lcsa_x1, are built by ``uccelldecks build --cells core``. Each cell family has a Python description under uccelldecks/cells/, which places transistor strips taken from the cell's CDL schematic. Each description draws every wire itself. In uc_lcfff_x1 no net that switches against X or S runs beside them, and in uc_pgen2_x1 the nets of the delay chain run only between neighbours. Magic (``magic -dnull -noconsole``) paints the generated Tcl and writes the GDS. Magic does not keep a drawn pSD layer, so KLayout patches the pSD bands into the GDS afterwards, and that GDS is the layout signoff judges. The LEF is written from the generator's own shapes. The build also writes build/gds/uccelldecks.gds, a library GDS that holds every built cell as a top cell. The generator takes its rule values and the row template from uccelldecks/tech.py, where each rule stands under its name in the SG13G2 Layout Rules and tests/test_tech.py holds it to the kit's rule table.

Row conventions
---------------

Coordinates are in the cell's own frame, with the origin at its lower left corner and W the cell width.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - as built
   * - row height
     - 3.78 um
   * - cell width
     - a whole number of CoreSite sites of 0.48 um
   * - VSS rail
     - Metal1 from y -0.22 to 0.22 um over the full width
   * - VSS tap
     - ptap strip with Activ from y -0.15 to 0.15 um, contacts at x = 0.16 um plus a whole number of sites
   * - VDD rail (VDDH)
     - Metal1 from y 3.56 to 4.00 um over the full width
   * - VDD tap
     - ntap strip under the VDD rail, with contacts at the same x positions as the VSS tap
   * - VDDH NWell
     - from y 1.75 to 4.17 um, reaching 0.24 um past each cell edge
   * - pSD band
     - a kit-like band from (-0.07, 1.76) to (W + 0.07, 3.60) um, notched over a VDDL island as the section on the island describes
   * - tap pSD band
     - from y -0.18 to 0.18 um
   * - VDDL rail
     - Metal3 from y 1.785 to 1.995 um over the full width with pin VDDL, drawn only in cells that have a VDDL port
   * - VDDL island window
     - y 0.39 to 1.59 um, at least 2.10 um from each cell edge
   * - signal pins
     - Metal1 with the kit's pin purpose
   * - inner wiring
     - Metal1 and Metal2, with Metal2 kept 0.43 um from the top and bottom edges

The generator enforces two of these conventions itself. It refuses Metal2 inside the keep-out at the top and bottom edges, and it refuses a VDDL island outside the window. uc_lcfff_x1 and uc_lcsa_x1 have a VDDL port and carry the VDDL rail. uc_pgen2_x1 has none and carries no VDDL rail.

Cell sizes
----------

The figures below come from one run of signoff 1.6c, ``signoff run signoff/uccelldecks.toml`` at commit 8afe347, on GDS freshly built from the project's sources by ``make cells``. The area is the CELL.area_um2 figure of its lvs check, and the area ratio the lcfff_area_vs_dfrbp figure of its goals check.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 34

   * - cell
     - sites
     - width (um)
     - area (um2)
     - against sg13g2_dfrbp_1
   * - uc_pgen2_x1
     - 17
     - 8.16
     - 30.845
     - no kit reference
   * - uc_lcfff_x1
     - 28
     - 13.44
     - 50.803
     - area ratio 0.966 (goal lcfff_area_vs_dfrbp, met)
   * - uc_lcsa_x1
     - 33
     - 15.84
     - 59.875
     - 4 sites wider, see The sense-amplifier flop
   * - sg13g2_dfrbp_1
     - 29
     - 13.92
     - 52.62
     - reference, from the kit's LEF and the specification's area goal

The specification's area goal for uc_lcfff_x1 is no more than the area of sg13g2_dfrbp_1, and the cell meets it one site narrower than the kit reference. The devices of X sit together, with X's discharge stack above the island beside the precharge and keeper PMOS, and S's wires run clear of X's line.

The three cells pass the drc, abutment, lvs, pex, lef, original and rebuilt checks in that run, and its faults check catches the three faults of the domains deck. Its spec check met every row that it measured except lcfff_dq, the pulse, capture, keeper, write, pulse_hold, lcfff and lcsa rows among them. Signoff's pending list gives each item that the run still failed, with its reason.

The pulse generator
-------------------

uc_pgen2_x1 is the static XOR-type generator that the architecture names as the fallback for the paper's structure, for the reason the review table gives under R8. CLK passes four inverters to its delayed copy clkd, a complex XNOR gate compares CLK with clkd, and an inverter with a 2.24 um PMOS in two fingers drives P. P rises after each CLK edge and falls three inverter delays later, at clkdb after a rising edge and at clkd after a falling one. The device names of the architecture's description of the paper's circuit do not apply to this cell.

The two middle inverters, MP2 with MN2 and MP3 with MN3, have 0.30 um channels, and every other device has the kit's least length of 0.13 um. Their channels set the pulse width, so that the devices and not the wiring decide it. The first inverter's NMOS MN1 is narrower than its PMOS, so that on a slow CLK edge the chain switches after the XNOR and the pulse keeps its height. The channel length was chosen on the extracted cell between two bounds. The narrower pulse must exceed 1.25 times the flop's least write width at slow and -40 C with VDDL 50 mV low, at every CLK edge up to the cell's max_transition, and the pulse must end early enough for the hold bound below at every VDDL that the sweep may choose. At 0.36 um the first bound held at the provisional VDDL with a margin of 1.357, but the VDDL sweep found the hold bound failing at slow and 125 C from a typical VDDL of 0.85 V, where the flop writes faster. At 0.30 um the pulse is about 11% narrower, and the document on VDDL gives both bounds at each candidate.

The XNOR's two halves stand apart in the layout. The half on clkb and clkd (MP6, MP7, MN6 and MN7) stands at the left edge beside the first two inverters, which share their supply diffusion. The half on CLK and clkdb (MP4, MP5, MN4 and MN5) shares its PMOS diffusion with the last inverter and the driver and its NMOS diffusion with the last inverter. clkb, slow and clkdb then run only between neighbours, on Metal1 and on a poly bar that takes clkdb under clkd's column to MP9 and MP5. clkd returns to the left half on a Metal2 track under the NMOS, CLK reaches MP4 on a second one, and y and n3 join the halves on two tracks over the PMOS. Each output of the chain has one contact at the edge of its diffusion that faces the other row, so that the tracks pass clear of its Metal1. The cell takes 17 sites, so one generator shared by four flops costs each of them 4.25 sites.

The table gives the wiring capacitance of the nets that set the pulse, summed over the capacitors on each net in the netlist that ``signoff extract signoff/uccelldecks.toml`` writes. The cell's wiring capacitance in all was 8.59 fF with the 0.36 um channels, its pex figure in the signoff run at commit 8afe347, from which the table comes, and is 8.49 fF with the 0.30 um channels in the extraction of ``signoff sim`` at commit 1405755.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - net
     - wiring (fF)
     - largest parts, by the other net (fF)
   * - CLK
     - 2.213
     - VSS 0.775, clkd 0.660, clkb 0.245
   * - clkb
     - 1.379
     - VDD 0.351, VSS 0.309, CLK 0.245
   * - slow
     - 0.751
     - VDD 0.245, VSS 0.220, clkdb 0.111
   * - clkdb
     - 0.865
     - VDD 0.228, VSS 0.216, clkd 0.181
   * - clkd
     - 1.733
     - CLK 0.660, VSS 0.296, y 0.246
   * - y
     - 2.595
     - n3 0.812, VSS 0.482, VDD 0.396
   * - P
     - 0.584
     - VDD 0.237, y 0.223, VSS 0.112

The pulse widths at slow come from ``signoff sim signoff/uccelldecks.toml pgen2 -j 2`` with signoff 1.6c at commit 1405755, which simulates the extracted netlists of the cells built by ``make cells``, and from ``signoff sim signoff/uccelldecks.toml pgen2 --corner slow --schematic`` at the same commit. The table gives the generator driven by sg13g2_inv_4, and the second generator on 100 ps CLK ramps gave ratios within 0.002 of these. The architecture bounds the extracted widths to at most 1.15 times the schematic's at slow.

.. list-table:: Pulses of the pgen2 bench at slow
   :header-rows: 1
   :widths: 12 16 16 12 16 16 12

   * - temp (C)
     - narrower, schematic (ps)
     - narrower, extracted (ps)
     - ratio
     - wider, schematic (ps)
     - wider, extracted (ps)
     - ratio
   * - -40
     - 362.94
     - 324.20
     - 0.893
     - 374.97
     - 342.42
     - 0.913
   * - 25
     - 388.31
     - 349.23
     - 0.899
     - 397.56
     - 363.08
     - 0.913
   * - 125
     - 415.15
     - 375.78
     - 0.905
     - 422.68
     - 386.20
     - 0.914

The extracted pulses are narrower than the schematic's, so they meet the bound. The schematic's devices take the kit model's default pre_layout=1, which adds an allowance for layout overlap capacitance, and the extracted devices take pre_layout=0 and the drawn wiring in its place. Two scratch ngspice runs, not in the repository, of the bench deck that signoff sim wrote at slow and -40 C on the 0.36 um channels of commit ae37fad show how much of the width the devices set. With the cell's wiring capacitors removed from the extracted netlist the pulses were 315.45 and 344.31 ps, so the wiring lengthens the narrower pulse by 16.0%. With pre_layout=0 on the generator's schematic devices, which then have no overlap allowance but keep the source and drain areas that the kit's model takes from the width, they were 322.01 and 349.69 ps, and the extracted pulses of that commit, 366.08 and 391.66 ps, were 1.137 and 1.120 times those. No row holds that ratio, and the pending list keeps it open.

The pgen2 bench also prints end_ps, the later of the two delays from a CLK edge at the cell's pin to P falling below 50% of VDDH, and energy_fj, the energy that the generator and its sg13g2_inv_4 CLK driver draw from VDDH in one clock period, which holds two pulses. The two have a supply source of their own in the bench, and the flops on P stay on VDDH. The table gives the figures of ``signoff sim signoff/uccelldecks.toml pgen2 -j 2`` with signoff 1.6c at commit a2ef8f8, on the extracted netlists of ``make cells``, with ramp_end_ps for the second generator that the next paragraphs describe. The later end is the pulse after the falling edge, which starts one inverter delay later.

.. list-table:: Pulse end and energy of the pgen2 bench
   :header-rows: 1
   :widths: 12 12 14 16 16 16 14

   * - corner
     - temp (C)
     - end_ps
     - ramp_end_ps
     - energy_fj
     - generator (fJ)
     - CLK driver (fJ)
   * - typ
     - -40
     - 364.90
     - 402.50
     - 182.83
     - 163.78
     - 19.05
   * - typ
     - 25
     - 387.24
     - 422.67
     - 183.55
     - 164.51
     - 19.05
   * - typ
     - 125
     - 419.00
     - 450.12
     - 186.06
     - 166.67
     - 19.39
   * - slow
     - -40
     - 562.54
     - 602.61
     - 145.25
     - 129.26
     - 15.99
   * - slow
     - 25
     - 589.13
     - 627.42
     - 145.92
     - 130.08
     - 15.84
   * - slow
     - 125
     - 614.92
     - 649.05
     - 147.18
     - 131.47
     - 15.71

D must not change before the flop has stopped writing, and at 400 MHz with D a quarter period before each edge D changes 625 ps after each edge. The architecture therefore bounds the delay from a CLK edge to P falling below 50%, plus the flop's hold after P falls, to at most 560 ps at slow, 125 C and the slow corner's VDDL. The flop's hold after P falls is negative, because D may change while P is still high as long as the rest of the pulse is too short to write the new bit.

A slower CLK edge ends the pulse later. In a scratch run of the review named in the review table under G2, on the 0.36 um channels, the later end at slow and 125 C grew from 677 ps with the edges of sg13g2_inv_4 to 712 ps with CLK edges of 100 ps from 20 to 80%, 793 ps with 300 ps and 969 ps with 1 ns, and the hold bound failed from 120 ps. The cell's CLK therefore has a max_transition of 100 ps, which the Liberty and a block's constraints must carry. The pgen2 bench drives a second generator, with the same four flops and 10 fF on P, through linear CLK ramps of that slew, and prints its widths and height under the same names, so that the pulse rows judge both generators. It prints that generator's later end as ramp_end_ps.

The lcfff_hold bench tests the bound directly. CLK at the generator's pin has linear edges of 100 ps from 20 to 80%, and each D at its flop's pin is a 50 ps ramp whose 50% point lies 560 ps after each CLK edge's. For flops 0 and 1 D toggles at every edge, so that every pulse writes the opposite of the stored bit. For flops 2 and 3 D changes after every second edge, so that at every other edge the flop already holds D and D changes while P falls. A capture is wrong when Q, read 100 ps before the next edge, does not lie within 10% of VDDH of the rail that D stood at. The project's row pulse_hold allows no wrong capture at slow and -40, 25 and 125 C.

The hold depends on VDDL as well, because a higher VDDL writes the flop faster and so lets the tail of the pulse write a D that changes late. The signoff runs below move the change of D with ``--at data_change``, which overrides the deck's 560 ps, at slow and 125 C, and give the earliest change of D after each edge at which lcfff_hold counts no wrong capture. The runs at 0.30 um are at commit 1405755, and those at 0.32 and 0.36 um on copies of its schematic with those channels.

.. list-table:: Earliest change of D without a wrong capture at slow and 125 C
   :header-rows: 1
   :widths: 24 38 38

   * - middle channels (um)
     - VDDL 0.765 V (ps)
     - VDDL 0.81 V (ps)
   * - 0.36
     - 560 to 580
     - 560 to 580
   * - 0.32
     - 520 to 530
     - 530 to 540
   * - 0.30
     - 505 to 510
     - 515 to 520

With 0.30 um channels the row pulse_hold therefore holds with 40 to 55 ps to spare at those VDDL. On the 0.36 um channels at VDDL 0.72 V the same kind of copies at commit 8a47d65 put the earliest passing change between 550 and 560 ps. With the edges of sg13g2_inv_4 and D toggling at every edge, at commit ae37fad, 480 ps gave 8 wrong captures and 500 ps none at slow, 125 C and VDDL 0.72 V, so the flop's hold after P falls was about -180 to -200 ps there. The row judges the extracted cells.

A generator serves four flops, so a quarter of its energy counts against each flop's lcfff_energy row of at most 120 fJ a cycle at 100 MHz. At typ and 25 C that quarter is 45.89 fJ. A hand calculation from the extracted netlist of the 0.36 um channels, summing C V^2 over the nets that switch with the wiring, junction and gate capacitance of each, gave 201.6 fJ for the generator and its driver, 6.4% above the bench on that cell. P alone, with its 10 fF of wiring and the gates of MN2 and MN5 in four flops, takes 92.9 fJ of it, and the chain's long-channel gates make clkb and slow the next largest nets.

The VDDL island of uc_lcfff_x1
------------------------------

uc_lcfff_x1 has one VDDL island. It holds the PMOS of the input inverter (MP10) and the island's own ntap, which ties the island NWell to VDDL. MP10 is drawn as two fingers of 0.35 um that share db's drain, with a VDDL source at each end of the strip, and a Metal1 strap under the strip joins the far source to the near one. The island NWell fills the height of the window and runs from x 2.18 to 4.56 um, as the domains deck measured it in the run named below, which leaves 8.88 um to the right edge. It starts 0.08 um right of the window's left limit, so that the strip of VDDH NWell left of the island's cut keeps the NWell width of NW.a.

NW.b1 requires a spacing between NWells of different nets, so the cell's VDDH NWell is cut back to y 3.39 um between x 0.38 and 6.36 um. That range is the island widened by the NW.b1 spacing on each side. Above the island only the strip of VDDH NWell under the VDD rail remains, which holds the VDD ntap. The main pSD band is notched over the same x range, so the band does not cover the NMOS above the island. The island PMOS has its own pSD, joined to the tap pSD band.

The generator uses the section above and beside the island for NMOS. X's discharge stack MN3, MN1 and MN2 stands above the island with X's drain at the right end of the cut, next to the precharge PMOS, so that X runs on one short Metal1 line under the PMOS to the gate of MP3. MN1's second finger stands beside the island under the first. The generator joins the gate lines of two devices with the same gate net over the span they share, or, where the lines stand apart in x as those of MN1's fingers do, on a poly bar between the strips, and refuses devices on different gate nets. MN10 shares its source with MN4 at the left end of MN4's strip, and D reaches its gate on a poly bar under the strips from MN1's second finger. With this placement uc_lcfff_x1 passes drc, lvs and abutment in the signoff run above.

The kit's DRC deck treats each transistor's Activ as one conductor, so it does not see NW.b1 between the wells of working logic, and signoff's drc and abutment checks cannot hold the island spacing. The domains deck's rule D4 holds it in CI. On the GDS of the signoff run above, ``make domains``, which runs ``uccelldecks check domains build/gds/uccelldecks.gds --supplies VDDH,VDDL`` with kit neighbours beside each row cell in both flips, found the island inside its window and 1.800 um from the nearest VDDH NWell, which is the NW.b1 minimum, and reported no finding.

Write widths of uc_lcfff_x1
---------------------------

The lcfff_write bench shapes a trapezoid after the narrower pulse of uc_pgen2_x1 driving four flops and finds by bisection the least width at which uc_lcfff_x1 writes a 1 and a 0, each from the opposite stored state. A trial narrower than the pulse's edges allow at its peak is a triangle with the pulse's slopes, whose peak falls until its width at 50% of VDDH is the trial's width. With both edges shortened at full height instead, the extracted write of a 1 exceeds 1.3 times the schematic's. A copy of the bench at commit 6e75954 that shapes its trials so, run outside the repository, gave a write1_ratio_low_vddl of 1.3731 at slow, -40 C and VDDL 0.715 V. An sg13g2_inv_1 on the trial's VDDL drives D, and its input changes to the opposite bit when the trial's pulse is back at 0 V, so that a write left unfinished when P falls does not count. Through the inverter, D at the cell's pin changes later than its source. A write counts when Q lies within 10% of the new rail 2 ns after the last pulse of the deck ends.

The architecture bounds the extracted width at ss, -40 C and VDDL 0.67 V, the slow corner's 0.72 V less 50 mV, to at most 330 ps, and to at most 1.3 times the schematic's as a check on the layout alone. The bench therefore also runs the trials at the lower VDDL on the schematic cells/uc_lcfff_x1.cdl, with the same kit models, in the same decks and on the trapezoid of the extracted generator. It prints the schematic's widths as write1_schematic_low_vddl_ps and write0_schematic_low_vddl_ps, and the extracted width over the schematic's as write1_ratio_low_vddl and write0_ratio_low_vddl. The rows write1_low_vddl, write0_low_vddl, write1_ratio_low_vddl and write0_ratio_low_vddl hold these bounds at slow and -40 C, with VDDL 50 mV below the slow corner's. The architecture named 0.67 V from the provisional slow VDDL of 0.72 V, and since the VDDL sweep the rows run at 0.715 V. The table gives the figures at slow, -40 C and 0.67 V of the signoff run named under Cell sizes, with the 0.36 um generator.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - write
     - schematic (ps)
     - extracted (ps)
     - extracted over schematic
   * - 1
     - 183.59
     - 228.52
     - 1.2447
   * - 0
     - 212.89
     - 269.53
     - 1.2661

The same run met all four rows with these figures. The bisection's 11 halvings of a 4 ns bracket leave steps of about 2 ps in each width.

S's wiring sets the write of a 0, and its coupling to qb counts twice, because qb rises as S falls. The Qb inverter's NMOS MN6 therefore stands at the top of the NMOS row under MP5, so that their gate line between the rows is short, and S runs on one Metal1 line from its drain column straight to that gate line. qb reaches the NMOS side on a Metal2 drop right of MN6's drain, so that no qb wire runs beside the gate line, and MN7 takes qb from MP6's gate on a poly line that crosses S's line once. The line that joins S's two NMOS drains passes above the ends of MN5's gates. The 1 um gates of the keepers MP4 and MP6 stand in the PMOS chain between X's drains and MP3's gate and between S's drain and MP5's gate, and so set the length of X's line and of S's line.

In the netlist that ``signoff extract signoff/uccelldecks.toml`` writes for this revision, the wiring capacitors on X sum to 0.98 fF, those on S to 1.36 fF with 0.16 fF of it to qb, and those on qb to 3.32 fF. The same sums for the layout at commit 666337b were 0.91, 1.34, 0.16 and 3.37 fF. X gained 0.07 fF of coupling to P, whose contact now stands under X's line.

D-to-Q and the input inverter of uc_lcfff_x1
--------------------------------------------

The input inverter drives db, the gate net of MN4, so db's rise after a falling D sets how early D must fall before a pulse. db runs on one Metal2 track from the island's drain to a pad over the drain of MN10, where MN4's two fingers join on a poly bar over their strip. P, whose contact stood in that row, drops from a pad under X's line to a Metal2 track just above db's. In the netlist of the section above the wiring capacitors on db sum to 1.07 fF with 0.47 fF of it to VSS, against 2.05 and 1.37 fF at commit 666337b, where db ran on Metal1 and Metal2 beside the VSS rail from MN10 at the left edge. MP10 is 0.7 um wide and MN10 0.3 um. A wider MP10 holds db harder against the charge that n3 and P couple into it as a pulse begins, which slows the extracted write of a 0 more than the schematic's. On two drafts of this layout with MP10 drawn as two fingers of 0.5 um and of 0.4 um, the two lcfff_write commands of the section above put the extracted write of a 0 at 1.319 and 1.304 times the schematic's.

The specification's lcfff_dq row holds the lcfff bench's dq_ps to at most 800 ps, and the section Benches of uc_lcfff_x1 and sg13g2_dfrbp_1 gives its figures. The figures below are a scratch measurement of one flop on a trapezoid pulse, made before the bench. A deck outside the repository (ngspice-45) simulates one uc_lcfff_x1 on the netlist that ``signoff extract signoff/uccelldecks.toml uc_lcfff_x1`` writes, or on the schematic, with the kit's ss models at 125 C, VDDH 1.08 V and VDDL 0.72 V. An sg13g2_inv_1 on VDDL drives D from a 50 ps ramp, and Q drives 50 fF. P is a trapezoid 406.76 ps wide at 50% of VDDH, with a rise of 151.07 ps and a fall of 199.48 ps from 10 to 90% and a peak of 100.3% of VDDH, which is the narrower pulse that lcfff_write measured at slow and 125 C on the extracted cell of commit 666337b. The flop starts holding the opposite bit, with .ic setting S and Qb and holding X at VDDH. The deck moves the start of the inverter's input ramp in 25 ps steps from 894 ps before P crosses 50% to 506 ps after it, and takes the least time from D at 50% of VDDL to Q at 50% of VDDH among the steps after which Q ends within 10% of the written rail 3 ns after the pulse.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - D
     - schematic (ps)
     - extracted (ps)
     - schematic at commit 666337b (ps)
     - extracted at commit 666337b (ps)
   * - rising
     - 719.1
     - 771.7
     - 715.3
     - 779.1
   * - falling
     - 696.6
     - 782.0
     - 734.5
     - 889.7

In the same deck a copy of the extracted netlist with MN10 at 0.5 um in place of 0.3 um gave 771.9 ps for a rising D and 792.1 ps for a falling D, so MN10 stays at 0.3 um.

In the extracted netlist of this revision the wiring capacitors on D sum to 1.84 fF, against 2.29 fF at commit 666337b, which outweighs the 0.2 um of gate that MP10 adds. A scratch run at ss and 125 C that ramps D from 0 to 0.72 V in 100 ps with P low finds a charge over swing at D for a rising D of 5.74 fF for the extracted cell holding a 0 and 4.77 fF holding a 1, against 5.96 and 4.97 fF at commit 666337b.

Benches of uc_lcfff_x1 and sg13g2_dfrbp_1
-----------------------------------------

The lcfff and dfrbp benches measure the figures of the specification's lcfff and dfrbp rows on the paper's workload. Each is a command bench in signoff/benches.toml, ``python -m uccelldecks.bench.lcfff`` and ``python -m uccelldecks.bench.dfrbp``, which writes its own ngspice decks on the models and netlists that signoff gives it and runs them one at a time on one core. Both benches take their workload and methods from uccelldecks.bench.flop. A flop description there names the cell, its pin order, its supplies, its storage nodes, its active edges, its clocking and its search window, so that uc_lcsa_x1 needs one more description.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - item
     - lcfff
     - dfrbp
   * - flops
     - four uc_lcfff_x1
     - four sg13g2_dfrbp_1 with RESET_B at VDDH
   * - clock net
     - sg13g2_inv_4 drives one uc_pgen2_x1, whose P with 10 fF of wiring reaches the four flops
     - sg13g2_inv_4 drives CLK of the four flops with 10 fF of wiring
   * - D
     - an sg13g2_inv_1 on VDDL for each flop
     - an sg13g2_inv_1 on VDDH for each flop
   * - load
     - 50 fF on each Q
     - 50 fF on each Q
   * - clock
     - 100 MHz, both edges capture
     - 200 MHz, the rising edge captures
   * - start state
     - S and Qb set with .ic
     - net5 and net2 of the kit's netlist set with .ic
   * - sources
     - ideal ramps of 50 ps at the inputs of the clock driver and of each data driver
     - ideal ramps of 50 ps at the inputs of the clock driver and of each data driver

The pattern runs 16 clock cycles. Each D changes a quarter period before an edge at every other capture, so it toggles at half of the captures. Two flops change before rising edges and, in the double-edge flop, the other two before falling edges. Flops 1 and 3 take the complement of flops 0 and 2. Each flop starts holding the pattern's last bit, so that the 16 cycles repeat. A capture is correct when Q lies within 10% of VDDH of the rail that D stood at, as the next edge leaves the clock source. The clock driver, the generator and the data drivers have supplies of their own, and a quarter of each is charged to each flop.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - figure
     - method
   * - errors
     - wrong captures of the pattern at the bench's clock rate
   * - power_uw
     - average power from every supply over 16 whole clock periods, per flop
   * - energy_fj
     - energy from every supply over the same periods, per clock cycle and flop, also printed by part as energy_cell_fj, energy_clock_fj, energy_generator_fj and energy_data_fj
   * - leak_nw
     - the largest of the four D/Q states with the clock source idle and the clock pin low, from the flop's own supplies, plus a quarter of the generator's leakage; each state is printed as leak_dDqQ_nw
   * - dq_ps
     - the least delay from D at 50% of its supply to Q at 50% of VDDH over the D arrival time, taken for a rising and a falling D at each active edge and reported as the worst of those minima
   * - fmax_mhz
     - the highest clock rate at which every capture of the pattern is correct, by bisection in 10 steps between 50 MHz and 3 GHz

The 16 periods of power_uw and energy_fj start midway between the edge before the first one and the first change of D, so that each change of D and each edge falls in them once. energy_fj times the clock rate is power_uw. The leakage is averaged from 50 to 100 ns of an idle transient that starts from the stated states. An operating point of the same circuit with .nodeset in their place settled every flop at Q = 0 V in gmin stepping.

A golden-section search of eight evaluations finds the least D-to-Q of each case, and counts a failed capture as an infinite delay. Its window is set about the edge at the clock pin, which is P rising for uc_lcfff_x1 and CLK rising for sg13g2_dfrbp_1. It runs from 200 ps before to 300 ps after that edge for uc_lcfff_x1, and from 450 ps before to 50 ps after it for sg13g2_dfrbp_1. The bench shifts the window by the delays from the clock source to the pin and from the data source to D that the pattern run measured, so that it stays about the edge at every corner and VDDL. Those delays are printed as clock_rise_delay_ps, clock_fall_delay_ps, data_rise_delay_ps and data_fall_delay_ps. Each step of the search is one transient of about 6 ns for uc_lcfff_x1 and 4 ns for sg13g2_dfrbp_1 with time steps of at most 2 ps, on a group of four flops with its own clock driver and generator and one flop for each case. Q is read half a capture spacing after its edge. The 500 ps window leaves a last bracket of 17 ps. The bench then runs each case 20 ps before and after the point found, prints those delays as dq_CASE_early_ps and dq_CASE_late_ps, and fails unless the point found is no greater than either, as review finding R17 asks. A neighbour that does not capture counts as greater and is not printed. arrival_CASE_ps gives the arrival of D at the point found, from the edge at the clock pin. In uc_lcfff_x1 the delay is nearly flat while P is high. In a scratch sweep on the schematic at typ, not in the repository, a falling D before the rising edge had two shallow minima of 416.75 and 416.46 ps with D arriving 124 ps apart, and the search may stop at either.

The runs of the fmax bisection judge captures alone and take steps of up to a 200th of the period, but no less than 10 ps, where the pattern run takes 10 ps. At 50 MHz and slow on the extracted cells, the longer steps ran the pattern five to six times faster and read every capture within 1 uV of 10 ps steps, in copies of the bench's decks run outside it.

fmax holds for these sources. With an sg13g2_inv_1 ahead of the clock driver and of each data driver, the pattern fails at 400 MHz at slow. In copies of the fmax bisection's pattern decks at commit 6e75954, run outside the repository on the extracted cells at slow and 125 C with VDDL 0.765 V, each added inverter on the supply of the driver it feeds and the sources inverted so that the pattern is unchanged, 16 captures were wrong at 380, 390 and 400 MHz and none at 100 and 300 MHz. The same decks with the bench's sources counted none at all five rates.

tests/test_flopbench.py checks each figure that signoff does not simulate again against a second simulation on the schematics. Adding 50 fF to each Q raised energy_cell_fj by 35.90 fJ at typ over the eight cycles that the test runs, and by 35.98 fJ over the bench's 16 cycles in the same test at commit a521eb0, against C V^2 / 2 = 36.00 fJ for a Q that rises every other cycle. It left the other parts of the energy within 0.01%. A DC operating point of one flop in each D/Q state with P at 0 V matched the bench's leakage at slow within 0.001%. A plain transient with D falling at the offset that the search found for a falling D before the rising edge gave the same 416.73 ps at typ. The tests also run the search and the bisection on made-up functions.

The table gives the figures of ``signoff sim signoff/uccelldecks.toml lcfff dfrbp -j 2`` with signoff 1.6c at commit 27e9652, where the corners set VDDL to 0.80 V typical and 0.72 V slow, on the extracted netlists of the cells that ``make cells`` built, with the run time of each bench at each corner. signoff ran the two corners of a bench side by side on two cores, and the whole command took 9 min 27 s.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - figure
     - lcfff typ
     - lcfff slow
     - dfrbp typ
     - dfrbp slow
     - row
   * - errors
     - 0
     - 0
     - 0
     - 0
     - dfrbp_errors at most 0, not judged by signoff (below)
   * - power_uw
     - 11.016
     - 8.8078
     - 13.587
     - 10.984
     - lcfff_power at most 12, met
   * - energy_fj
     - 110.03
     - 87.959
     - 67.868
     - 54.843
     - lcfff_energy at most 120, met
   * - leak_nw
     - 0.56434
     - 2.2798
     - 0.59237
     - 3.1372
     - lcfff_leak at most 5, met
   * - dq_ps
     - 486.44
     - 805.86
     - 478.98
     - 779.26
     - lcfff_dq at most 800, missed at slow at this VDDL, and met at 747.82 ps at the present slow corner in the sweep at commit a2ef8f8 that the document VDDL gives
   * - fmax_mhz
     - 631.93
     - 401.46
     - 1792.9
     - 1130.3
     - lcfff_fmax at least 400, met
   * - run time (s)
     - 299
     - 339
     - 199
     - 224
     - review finding R18 allows 10 minutes on two cores

The worst D-to-Q of uc_lcfff_x1 at slow is a falling D before the falling clock edge. The other cases there gave 778.34 ps for a rising D and 784.45 ps for a falling D before the rising edge, and 791.15 ps for a rising D before the falling edge. At typ, the generator's and the clock driver's shares of energy_fj are 42.378 and 4.6831 fJ, whose sum lies within 0.3% of the quarter of the pgen2 bench's energy given under The pulse generator. signoff reports dfrbp_errors as not measured, because a binding row may not rest on a bench that holds only kit cells, although the bench prints the count.

The sense-amplifier flop
------------------------

uc_lcsa_x1 is the rival flop that the specification compares uc_lcfff_x1 with. It captures D on the rising edge of CLK, and both D and CLK swing to VDDL. An inverter in the VDDL island makes db from D, and a second one makes clkb from CLK. A level shifter of two cross-coupled long-channel PMOS and two NMOS driven by CLK and clkb makes lsb, which is low while CLK is high, and the inverter MP5 with MN5 makes clkh, CLK at VDDH. While clkh is low, MP6 and MP7 precharge the sense amplifier's outputs sb and rb to VDDH. When clkh rises, MN10 pulls the tail n3 low, the input pair MN8 (gate D) and MN9 (gate db) discharges one side faster, and the cross-coupled pairs MN6 with MP8 and MN7 with MP9 settle sb or rb low. The weak leaker MN11, whose gate is on VDD, joins n1 and n2, so that the low side stays held through either input when D changes while CLK is high. A NAND latch on VDDH, Q = NAND(sb, qb) and qb = NAND(rb, Q), keeps Q while both outputs stand precharged. No VDDH PMOS gate sees a VDDL swing, so cells/domains.toml declares no converter gate for the cell.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - device
     - w (um)
     - l (um)
     - role
   * - MP1, MN1
     - 0.50, 0.30
     - 0.13
     - db from D, in the VDDL island
   * - MP2, MN2
     - 1.00, 0.30
     - 0.13
     - clkb from CLK, in the VDDL island, MP2 drawn as two fingers of 0.50 um
   * - MN3
     - 1.90
     - 0.13
     - pulls lsb low while CLK is high, two fingers of 0.95 um
   * - MN4
     - 2.85
     - 0.13
     - pulls ls low while clkb is high, three fingers of 0.95 um
   * - MP3, MP4
     - 0.15
     - 0.50, 0.80
     - the shifter's cross-coupled PMOS on ls and lsb
   * - MP5, MN5
     - 0.60, 0.40
     - 0.13
     - clkh from lsb
   * - MP6, MP7
     - 0.30
     - 0.13
     - precharge of sb and rb
   * - MP8, MP9
     - 0.30
     - 0.13
     - cross-coupled PMOS of the sense amplifier
   * - MN6, MN7
     - 0.50
     - 0.13
     - cross-coupled NMOS of the sense amplifier
   * - MN8, MN9
     - 0.90
     - 0.13
     - input pair on D and db
   * - MN10
     - 1.80
     - 0.13
     - tail on clkh, two fingers of 0.90 um
   * - MN11
     - 0.15
     - 0.35
     - leaker between n1 and n2
   * - MP10, MP11, MN12, MN13
     - 1.00, 0.30, 0.80, 0.80
     - 0.13
     - the NAND that drives Q
   * - MP12, MP13, MN14, MN15
     - 0.30, 0.30, 0.40, 0.40
     - 0.13
     - the NAND that drives qb

The shifter's NMOS have a VDDL gate drive only, so they must overcome the cross-coupled PMOS where they are weakest, at ss, -40 C and the lowest VDDL. MP3 and MP4 therefore have long channels, and MP2 is wide because the rise of clkb starts the precharge. The leaker is long and narrow, so that it holds the low side without slowing the evaluation. These sizes are those of the committed schematic, set before this layout was drawn, and this document does not repeat that study. On the schematic, ``signoff sim signoff/uccelldecks.toml lcsa_capture --schematic`` at commit 17a5c60 counted no wrong capture at typ and at slow at -40, 25 and 125 C, and the same command with ``-j 2 --corner slow --at temp=-40 --at vddl=0.62,0.67`` counted none at either VDDL.

The layout has three parts. The shifter's PMOS strip stands at the left edge over MN4's three fingers, MN3's two fingers and MN2 in one NMOS strip, and MN4, MN3 and MN2 take CLK and clkb on poly bars over it. The island follows, as near as NW.b1 lets it stand, with its tie at its left end and MP2's fingers, the VDDL source and MP1 in one strip. CLK reaches MP2 on a poly bar under the island strip and the shifter on the bar over it, and the pin joins the two bars between the shifter and the island. clkb leaves the island on a Metal2 track over the VDDL via pad. MN1 stands above the island's db column and MN5 above MN1, and their VSS drops to the rail just right of the island. D runs on one poly bar from MP1 through MN1 to MN8, under that drop, with its pin between the drop and the input pair. Right of the notch, the precharge strip holds MP5, MP6 and MP8 and the output strip MP9, MP7 and the latch's PMOS, with MP10 at the far end. Under them stand the input pair with MN10, the cross-coupled strip MN6, MN11 and MN7, and the latch's NMOS. MN6 and MP8 share one gate line and MN7 and MP9 a second, and MN11's gate rises between them to VDD, so that sb and rb each cross to the other side's line once on Metal1. The output strip is spread at MP7 so that the latch's NMOS stand under their PMOS clear of the cross-coupled strip. The latch's columns n4 and n5 carry contacts only to keep that pitch. db, lsb, n1, n2, n3, sb, rb and clkh take Metal2 where they cross other nets. Metal2 keeps out of the edge keep-out, and only the VDDL via stack on the island's tie reaches the Metal3 rail.

The cell takes 33 sites, 15.84 um, against the architecture's bound of 29 sites of sg13g2_dfrbp_1, so it is 4 sites and 7.255 um2 larger. The VDDH PMOS need 2.48 um of the PMOS row left of the island and 5.79 um right of it, and the island with its tie and the NW.b1 spacing on each side takes 6.49 um of the row between them. In 33 sites 0.24 um of the row is left over. By the same arithmetic the PMOS alone would fit in 31 sites. The split of the sense amplifier's PMOS into two strips and the spread at MP7, which align the cross-coupled pairs and the latch with their NMOS so that every crossing closes on one Metal1 line or one Metal2 track, take the rest. Narrower arrangements were laid out on paper for this drawing and not drawn.

In the run named under Cell sizes the cell passes drc, abutment, lvs, pex, lef, original and rebuilt. ``make domains`` at the same commit reports no finding and the island 1.800 um from the nearest VDDH NWell, and ``make access`` passes with both track sets. The wiring capacitors of the netlist that ``signoff extract signoff/uccelldecks.toml uc_lcsa_x1`` writes sum to 18.11 fF, of which 2.53 fF are on sb, 2.16 fF on rb, 1.76 fF on clkh and 2.90 fF on lsb.

``signoff sim signoff/uccelldecks.toml lcsa_capture -j 2 --at temp=-40,25,125`` at commit aa5e2a4 simulates the extracted cell and counts no wrong capture at typ and slow at all three temperatures, and ``signoff sim signoff/uccelldecks.toml lcsa_capture -j 2 --corner slow --at temp=-40 --at vddl=0.62,0.67`` counts none at either VDDL.

These runs drive the clock driver from an ideal 50 ps ramp. With an sg13g2_inv_1 on VDDL ahead of it and of each data driver, and the sources inverted so that the pattern is unchanged, a copy of the lcsa_capture deck at commit 6e75954 counted 34 wrong captures of 64 on the extracted cell at slow, -40 C and VDDL 0.62 V, and none at 0.67 and 0.715 V. A copy of the lcsa bench's pattern deck at 200 MHz at the same commit, with the same inverters, counted no wrong capture at slow, -40 C and VDDL 0.715 V.

The delay from CLK to Q is a scratch measurement, not a bench figure. Copies of the lcsa_capture decks that signoff sim wrote at slow and 125 C and at typ and 25 C, outside the repository and run with ngspice at commit aa5e2a4, write out CLK and the four Q, with the schematic's kit inverters as drivers in both and either the schematic flop or the extracted one. The delay runs from CLK rising through 50% of VDDL to Q crossing 50% of VDDH, and the table gives the mean over the 14 transitions of each sense, whose spread is within 50 ps of the mean.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 28

   * - point
     - Q
     - schematic (ps)
     - extracted (ps)
     - extracted over schematic
   * - slow, 125 C
     - rising
     - 761.1
     - 854.1
     - 1.122
   * - slow, 125 C
     - falling
     - 888.6
     - 1010.9
     - 1.138
   * - typ, 25 C
     - rising
     - 460.6
     - 507.2
     - 1.101
   * - typ, 25 C
     - falling
     - 533.4
     - 597.1
     - 1.119

The schematic's devices take the kit model's default pre_layout=1, with an allowance for overlap capacitance, and the extracted ones pre_layout=0 with the drawn wiring, so the ratio is not the wiring's share alone.

The lcsa bench runs uc_lcsa_x1 on the workload and with the methods of the lcfff and dfrbp benches, four flops at 200 MHz with CLK and D from kit inverters on VDDL. Its D-to-Q is the least over the D arrival time, which may lie after CLK's edge at the pin because the level shifter delays clkh. The table gives its figures in the signoff run named under Cell sizes, where the corners set VDDL to 0.80 V typical and 0.72 V slow.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - errors
     - dq_ps
     - power_uw
     - energy_fj
     - leak_nw
     - fmax_mhz
   * - typ
     - 0
     - 600.79
     - 16.563
     - 82.751
     - 0.29319
     - 522.46
   * - slow
     - 0
     - 1051.1
     - 13.143
     - 65.685
     - 1.5658
     - 297.75

Each row of the specification on uc_lcsa_x1 is met. The worse D-to-Q is a falling D at both corners, 600.79 ps at typ against 420.65 ps for a rising D. The goal that uc_lcfff_x1's power-delay product be at most 0.8 of uc_lcsa_x1's is met at 0.510 in the same run.
