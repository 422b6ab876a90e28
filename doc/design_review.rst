Design review findings
======================

This table follows the findings R1 to R19 of the review of the plan. It gives each finding's severity, the failing case, the fix the plan adopts, the test or run that covers it and whether that has been done.

A closed finding names the run that closed it. That run is signoff 1.6c, started as ``signoff run signoff/uccelldecks.toml`` on GDS freshly built from the project's sources. An open finding names the part of the plan, in the order of the architecture, section Order of work, that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 22 14

   * - id
     - severity
     - failing case
     - fix in the plan
     - test or run
     - status
   * - R1
     - serious
     - With D placed a quarter period before the clock edge, dq_ps measures the bench and not the cell, so the ratio to sg13g2_dfrbp_1 comes out about the same for any design.
     - dq_ps is the least D-to-Q delay over the D arrival time, worst over data sense and clock edge. The quarter-period placement is kept for errors, power and fmax only.
     - The dfrbp bench at typ gives dq_ps below a quarter period and within 5% of a second simulation (setup at the knee plus CLK to Q into 50 fF).
     - Closed. dq_ps is the least D-to-Q over the D arrival time in the lcfff and dfrbp benches. In ``signoff run signoff/uccelldecks.toml`` (signoff 1.6c) at commit 6eb1380 the dfrbp bench gave 478.98 ps at typ, below the quarter period of 1250 ps. A scratch ngspice deck outside the repository then moved a rising D in 5 ps steps on four extracted sg13g2_dfrbp_1 with the bench's drivers, clock wiring and loads at typ and 25 C. Its least D-to-Q, setup at the knee plus CLK to Q, was 478.76 ps with D at the pin 138.7 ps before CLK at the flops, 0.05% from the bench. The goal lcfff_vs_dfrbp_dq itself is missed and listed.
   * - R2
     - serious
     - ORFS buffers ports by default on ihp-sg13g2, so every VDDL input port gets a VDDH kit buffer whose PMOS sees VDDL. Repair and clock tree synthesis can add more on the VDDL clock of uc_lcsa_x1. The block then converts nothing, and the domain fault sits in a kit cell.
     - DONT_BUFFER_PORTS is set to 1. Every VDDL-swing net is dont_touch before placement, repair and clock tree synthesis, and the VDDL clock gets no clock tree. Every finding in a routed block gates, kit cells included.
     - A query of the final database finds only ports and project pins on each VDDL net. The domains deck exits 0 on the block's final GDS and 1 on a copy built with port buffering on.
     - Open. The block.
   * - R3
     - serious
     - Liberty names pins and not transistors. A fault that puts D on the PMOS of the Qb inverter lands on the same pin as the intended MP1, so a deck reading Liberty either misses the fault or flags the clean cell. The mux fault has the same shape.
     - The domain intent in cells/domains.toml names, per converter pin, how many VDDH PMOS gates it may reach and their W and L. One gate more than allowed is a D1 finding. Liberty's related_power_pin and is_level_shifter are written from the same file.
     - The fault copy reports D1 at the Qb inverter while the clean cell exits 0. A case pair in tests/cases has one PMOS on a pin that allows one (clean) and two on it (finding).
     - Closed. tests/test_domains.py passes one PMOS on a pin that allows one and finds a second, and signoff's faults check catches vddl_into_vddh_inverter with D1 at the Qb inverter while the clean copy exits 0.
   * - R4
     - serious
     - The kit-like pSD band spans the full cell width, so it covers the section above a VDDL island where the plan puts NMOS. Those devices become P+, drc (pSD.d, pSD.j) and lvs fail, and the island's cost estimate wrongly counts that section as usable.
     - The pSD band is notched over the island from 1.80 um left of its left edge to the same distance right of its right edge, and the band's ends stay kit-like.
     - uc_lcfff_x1, drawn with NMOS above its island, passes drc, lvs and abutment.
     - Closed. In the signoff run named above, uc_lcfff_x1 with its pSD band notched over the island and NMOS above the island passes drc, lvs and abutment.
   * - R5
     - serious
     - The rule for picking VDDL ("lowest passing step with one step below passing") contradicts itself. Its working reading never simulates the slow points or the low-VDDL points that the specification's rows judge, so those points lie below the last proven one.
     - For each candidate v the sweep simulates typ at v and v - 0.05 V and slow at 0.9 v and 0.9 v - 0.05 V, for both flops at three temperatures. The typical VDDL is the lowest v at which all of them pass.
     - A picker test on made-up pass and fail tables. The project's VDDL document tabulates the four points. ``signoff run --only spec`` passes errors_low_vddl at slow.
     - Closed. ``uccelldecks sweep --workers 6`` at commit a2ef8f8 ran the four points of uc_lcfff_x1 and the two of uc_lcsa_x1 for every candidate at three temperatures and picked 0.85 V, and the project's VDDL document tabulates the points. tests/test_sweep.py holds the picker to made-up pass and fail tables in both orders and to a point each side of every limit. With the corners at 0.85 and 0.765 V, the signoff run of CI at commit ecbd65f met lcfff_errors_low_vddl at slow.
   * - R6
     - serious
     - The VDDL-on-rail fault merges VDDL with the VDD rail, and KLayout names the merged net "VDD,VDDL". A lookup of net VDDL fails and the deck exits 2, which signoff does not count as a catch. ``--supplies VDDH,VDDL`` also names a net VDDH that no GDS has.
     - Nets are resolved by their label sets, and a net with two supply labels is a D3 short that exits 1. Each ``--supplies`` item is DOMAIN or DOMAIN=NET, and the rail domain's net defaults to VDD.
     - Cases with a VDDL strap touching the rail (exit 1, D3) and one ending below the rail band (clean). The kit library checked with ``--supplies VDDH,VDDL`` never exits 2.
     - Closed. tests/test_domains.py finds a VDDL strap touching either rail band and a VDDL label on the VDD rail with exit 1, passes a strap ending 5 nm short, and checks the kit's library with ``--supplies VDDH,VDDL`` without exit 2. signoff's faults check catches vddl_on_rail.
   * - R7
     - serious
     - A keeper fight is hardest when cold, because the stack's NMOS with a VDDL gate weaken as they cool and the keeper does not. At ss the stack-to-keeper current ratio falls from 0.122 at 125 C to 0.059 at the cold end of the range (0.056 at sf), so a keeper that loses by 1.4x there wins at ss and 25 C, and no planned corner was cold.
     - Keepers are sized at ss, -40 C and the lowest VDDL. The lcfff and lcsa error rows and the pgen2 rows run at three temperatures at each corner.
     - ``signoff run --only spec`` at all three temperatures, and a keeper bench printing a stack-to-keeper ratio above 1.2 at the sizing point.
     - Partly closed. The keeper bench on the extracted cell at slow, -40 C and VDDL 50 mV below the slow corner's value gives stack-to-keeper ratios of 2.61 for X, 2.99 for S and 3.83 for MP3 against MN7 (``signoff sim signoff/uccelldecks.toml keeper --corner slow --at temp=-40``). The project's rows keeper_x, keeper_s and keeper_set hold each ratio to at least 1.2 there in every ``signoff run``. With the static pulse generator of R8, ``signoff run`` counts wrong captures at slow at -40 and 25 C, and with VDDL 50 mV low also at typ at -40 and 25 C and at slow at all three temperatures. At slow and -40 C the captures pass at a VDDL of 0.81 V (``signoff sim signoff/uccelldecks.toml lcfff_capture --corner slow --at temp=-40 --at vddl=0.81,0.9``, which also counted 2 misses at 0.9 V). Both capture rows stand on the pending list until the VDDL sweep and P1 below are settled.
   * - R8
     - serious
     - The pulse after the falling clock edge peaked at only 85% of VDDH in the schematic trial. Widening the window to reach the specification's height takes the pulse from about 200 to 315 ps at typ and about 520 ps at slow, past the specification's width row, and fmax falls toward its floor because hold follows the pulse.
     - MP8, MN8 and their drivers are sized for height, and the first inverter alone sets the width, with 10 fF of P wiring in the bench. If the paper's structure cannot meet both rows, a static XOR-type pulse generator replaces it and the choice is recorded in this table.
     - The pgen2 bench on extracted netlists at slow gives height_pct of at least 90 and width_max_ps of at most 500 together, and lcfff fmax is at least 400 MHz.
     - Partly closed with the plan's fallback. Schematic runs of the paper's structure with four flops and 10 fF on P could not meet both rows at slow. With the first inverter at 0.23/1.00 um, ``signoff sim`` of the pgen2 bench gave a lower peak of 92.3% at -40 C and a wider pulse of 1082 ps at 125 C. In scratch ngspice runs of the same bench circuit, widening that inverter to 1.00/1.00 um brought the pulse after the falling edge to 383 ps at 125 C with a peak of 59% at -40 C. uc_pgen2_x1 is therefore a static XOR-type generator, CLK against its copy delayed by four inverters. In ``signoff run`` on the extracted cells its narrower pulse is 242 to 416 ps, its wider pulse 270 to 461 ps and its lower peak at least 99.7% of VDDH at all six points. The row's fmax part waits for the lcfff bench, and the review of the change below found that the flop needs a wider pulse than this at low VDDL (P1) and a longer hold than the plan's estimate (P2).
   * - R9
     - serious (next release)
     - With an island costing about 12 sites, uc_lsup_x1 comes to 17 sites (30.8 um2) against its goal of 30 um2, and uc_lcebufn_x2 to 21 sites against twice sg13g2_ebufn_2 (20 sites).
     - uc_lsup_x1, uc_lcebufn and uc_lcmux2 make the input's complement without a VDDL PMOS where they can and then need no island. A cell that still needs one is measured against its goal and the miss is listed.
     - area_um2 of the first drawn uc_lsup_x1 and uc_lcebufn_x2 from signoff's lvs check, against the goals.
     - Open. The next release cells.
   * - R10
     - minor
     - The energy row allowed 200 fJ a cycle, which is 20 uW at 100 MHz, while the power row allows 12 uW, so the energy row could never bind.
     - lcfff_energy is 120 fJ a cycle.
     - A test holds energy_fj times the clock rate to power_uw within 1%.
     - Closed. lcfff_energy is 120 fJ. In the signoff run at commit 6eb1380 energy_fj at typ was 110.03 fJ, which at 100 MHz is 11.003 uW against a power_uw of 11.016 uW. tests/test_flopbench.py holds power_uw to energy_fj times the clock rate.
   * - R11
     - serious
     - In a prototype block on the platform's 0.48 um Metal3 grid, a 0.30 um VDDL rail at each row centre blocked two of 7.9 tracks a row (25% of Metal3), because the row height is no multiple of the grid.
     - The rail is 0.21 um wide, and the block lays Metal3 tracks at the LEF pitch of 0.42 um offset by half a pitch, so the rail takes one track of nine (11%). The prototype passed signoff's routed check both ways.
     - The project's block document states the Metal3 capacity with and without the rails, from the global router's report.
     - Open. The block.
   * - R12
     - serious
     - A prototype cell's VDDL Metal2 strap ran down to the VSS edge, where the block's VSS via stacks put Metal2 pads beside the rail under each TopMetal1 strap. The router and KLayout DRC passed, and signoff's lvs found VDDL shorted to VSS where a converter sat under a strap.
     - Metal2 inside a cell keeps 0.43 um from the top and bottom edges, and the abut deck checks it.
     - An abut deck case just inside and just outside the keep-out, and a block run with the straps placed over converters that passes routed.
     - Closed. The layout generator refuses Metal2 inside the keep-out, so both cells of the signoff run named above keep it. The abut deck's case comes with the abut deck, and the block run with the block.
   * - R13
     - serious
     - Without dont_touch, remove_buffers deleted every converter of a prototype block, whose Liberty function Y = A reads as a buffer, and buffer_ports put a VDDH buffer on each VDDL port. With dont_touch, global_connect skipped those instances (ODB-0383) and left their supplies open.
     - Converters carry is_level_shifter and dont_touch before floorplan. The PDN script clears dont_touch around global_connect and sets it again.
     - The database query of R2, and a count of converter instances before and after the flow.
     - Open. The block.
   * - R14
     - minor
     - pdngen dropped a VDDL TopMetal1 strap without a warning when it fell 1.74 um from a VDD strap, and VDDL stayed fed through the ring only.
     - A query of the final database counts the VDDL rails and straps against the rows and the plan.
     - The same query in CI.
     - Open. The block.
   * - R15
     - serious
     - Clock tree synthesis disconnects every sink of a clock net and stops on a dont_touch instance (ODB-0370). With uc_lcfff_x1 and uc_lcsa_x1 dont_touch and clocks declared on P, the block stops at 4_1_cts, and the VDDL clock net fails in the same way.
     - dont_touch is cleared on the project's flops around clock tree synthesis and set again after it. The VDDL clock net is kept out of clock tree synthesis.
     - The block reaches 6_final with a uc_pgen2_x1 driving four uc_lcfff_x1, and the query of R2 still finds ports and project pins only.
     - Open. The block.
   * - R16
     - serious
     - On a routed block the deck had no way to know a port's domain. With port buffering on, lv_in[0] has no driver and no declaration, the buffer's output is VDDH, and the deck exits 0 on the very fault that R2 plants.
     - block/domains.toml declares every port's domain and is read with ``--intent``. An undeclared input port that reaches a gate makes the deck exit 2.
     - The buffered copy exits 1 with D1 at the sg13g2_buf, and the same copy without the declaration exits 2.
     - Partly closed. tests/test_domains.py exits 2 on an undeclared block port that reaches a gate, and the deck reads a block's port domains with ``--intent``. The buffered block copy waits for the block.
   * - R17
     - serious
     - A bisection on capture converges on the setup failure edge, where D-to-Q is 35 to 90 ps above its minimum, beyond the tolerance of R1's check. For the latch both ends of the range pass, and single-edge flops capture nothing on the falling edge.
     - A golden-section search of eight evaluations finds the least D-to-Q over passing arrival times. The latch's D edge may cross into the pulse, and single-edge flops use the active edge only.
     - The bench prints D-to-Q at the point found and 20 ps either side, and the point found is the least of the three.
     - Partly closed. The lcfff and dfrbp benches take eight evaluations of a golden-section search and check that the point found is no greater than its neighbours 20 ps either side. The check proves only a local least, and the latch's D-to-Q has two shallow minima 0.3 ps apart at typ on the schematic. The lcsa bench is not built.
   * - R18
     - serious
     - Running rows that share one deck at each temperature reruns the fmax and dq searches too. That is about 5.3 min a run at 0.16 s a simulated ns and 63 min on one core for lcfff, lcsa and dfrbp, past the 25 minute budget of the signoff step.
     - Capture rows move to their own benches (lcfff_capture, lcsa_capture), which alone run at three temperatures. The pattern is 16 cycles, fmax takes 10 bisection steps, and dq takes the search of R17 on short windows.
     - Each CI step prints its wall time, and every bench at every corner and temperature finishes within 10 minutes on two cores.
     - Partly closed. ``signoff sim signoff/uccelldecks.toml lcfff dfrbp -j 2`` at commit 27e9652 ran both benches at both corners in 9 min 27 s on two cores, the slowest single run 339 s. The lcsa bench is not built.
   * - R19
     - minor
     - The plan moved the swept VDDL into the lock, which the project cannot edit. The picker also judged uc_lcsa_x1 at low-VDDL points that no row judges, so the rival cell could set VDDL.
     - The corners stay in the project's configuration, citing the project's VDDL document, until the specification is revised. The picker judges exactly the rows' points, with uc_lcsa_x1 at the typical and slow VDDL only.
     - ``signoff run --only lock`` passes after the sweep, and a picker test where only an lcsa low-VDDL point fails.
     - Closed. The picker judges uc_lcsa_x1 at the typical and slow VDDL only, and tests/test_sweep.py has a table where only lcsa low-VDDL points fail and the pick does not move. The corners stay in the project's configuration, citing the project's VDDL document, and the signoff run of CI at commit ecbd65f passed lock.

Cases from the second review
----------------------------

A second review of the plan, read without simulation, raised four cases. Each was judged against the plan by reading it. All four hold for the plan. S2 concerns the domains deck, which follows its rule and has cases for it. The other three concern parts that are not built yet, so no simulation could show them. Their rules are recorded here and each stands on the pending list until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 16 14

   * - case
     - failing case
     - rule for the part when it is built
     - part
     - status
   * - S1
     - The block declares clocks on the pulse nets and clears dont_touch on the flops for clock tree synthesis, so the tool may buffer and lengthen a P net well past the four flops and 10 fF of wiring that the pulse rows were proven with. The routed check judges layout, not the pulse.
     - P nets stay out of clock tree synthesis and repair, each generator is placed with its four flops, P carries a max_capacitance equal to the proven load, and the block fails when a P net's extracted load exceeds it.
     - the block
     - Open, not built.
   * - S2
     - A VDDL input passed through an NMOS to an inner node that drives a VDDH inverter leaves that node at most at VDDL, but the node has no PMOS path and is no port, so the domains deck gives it no domain and reports nothing.
     - The deck traces NMOS channels as well and gives each net the lowest high level that any path can leave on it, unless a keeper restores it. A PMOS gate net of unknown domain is a finding.
     - the domains deck
     - Closed. The deck follows NMOS channels, and tests/test_domains.py finds a VDDL net through an NMOS pass into a VDDH inverter and passes the same node restored by a PMOS.
   * - S3
     - With D toggling every other clock, uc_lcfff_x1 at 100 MHz double edge sees a D transition every 20 ns while the single-edge flops at 200 MHz see one every 10 ns, so the power goals can pass on data activity alone.
     - The power workload is defined in time. Every flop gets the same 200 Mb/s bit sequence with D toggling every second capture, and the transitions of uc_lcfff_x1 fall on both clock edges.
     - the lcfff, lcsa and dfrbp benches
     - Open, not built.
   * - S4
     - A setup or hold time bisected on capture alone lands on the failure edge, where D-to-Q is tens of picoseconds above the delay table, so a path at zero setup slack can still fail in the next stage.
     - A setup or hold trial passes only when Q is correct and its delay is within 10% of the delay with early, stable data.
     - characterisation
     - Open, not built.


Review of the pulse generator change
------------------------------------

Replacing the paper's pulse generator with the static XOR-type generator changes the design, so one reviewer who had no part in the change read it and simulated it with ngspice on the extracted netlists of the project's signoff run. The reviewer found no glitch on P between pulses at typ and slow, -40 and 125 C and CLK slews of 20 ps to 1.26 ns, a pulse after both edges at all six bench points, and no hazard in the XNOR. The findings follow, each with the run that showed it and the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 30 22

   * - id
     - severity
     - failing case
     - fix
     - status
   * - P1
     - serious
     - With ideal pulses at ss and VDDL 0.72 V the flop needs 600 to 700 ps of pulse to write a 1 at -40 C, 440 to 450 ps at 25 C and 300 to 350 ps at 125 C, so no generator within the 500 ps row serves it at -40 C, and at the other points the narrower pulse decides the VDDL.
     - Measure the flop's least pulse width as a figure and hold the narrower pulse above it with margin at every point that the VDDL sweep judges, or speed up the flop's write.
     - Closed at the provisional VDDL. The lcfff_write bench measures the least write widths on a copy of the generator's pulse, and the project's rows write_margin and write_margin_low_vddl hold at least 1.25 at both corners and three temperatures. In ``signoff run signoff/uccelldecks.toml`` (signoff 1.6c) at commit a3f9380 the least margins were 1.973 and 1.489, and after the second arrangement around S ``signoff sim signoff/uccelldecks.toml lcfff_write --corner slow --at temp=-40`` gave 2.010 and 1.532, all at slow and -40 C. The VDDL sweep judges the rows again at each candidate VDDL.
   * - P2
     - serious
     - P ends 557 to 692 ps after CLK at slow, and at slow, 125 C and 0.72 V D must hold about 850 to 900 ps after the edge. A scaled capture bench of the reviewer's passed 250 MHz and failed 280 MHz there (350 and 400 MHz at 0.81 V), against the lcfff_fmax row of at least 400 MHz and the plan's estimate of 474 MHz.
     - Replace the estimate by the measured CLK to P delay plus the flop's hold, and shorten the start of the pulse after a falling edge.
     - Partly closed. On the 17-site generator in ``signoff run signoff/uccelldecks.toml`` (signoff 1.6c) at commit 8a47d65 the later pulse ends 677.85 ps after CLK at slow and 125 C, and the row pulse_hold, whose lcfff_hold bench changes D 560 ps after each edge with CLK at its 100 ps max_transition, counted no wrong capture at slow and -40, 25 and 125 C. A scratch copy of lcfff_capture on the extracted cells of commit 78613de, with every time scaled to 400 MHz and D a quarter period before each edge, counted no error at slow and 25 and 125 C at both VDDL, and at slow and -40 C none at 0.72 V and 24 at 0.67 V. Those 24 are writes of a 0 that missed their setup. Through its sg13g2_inv_1 at 0.67 V, D at the pin fell 329 ps before the edge of the clock source, and db rose through half of VDDL 558 ps after D, so MN4's gate was still low as the pulse began. fmax stays open for the lcfff bench and the VDDL sweep. Listed.
   * - P3
     - minor
     - At slow and 25 C, CLK high for 100 ps gives a runt of 40%, high for 200 to 400 ps merges both pulses into one of up to 930 ps, and low for 100 ps gives no pulse.
     - A min_pulse_width on CLK, high and low, in the Liberty.
     - Open. Characterisation. The review of the dense generator put the threshold on the 17-site cell at 0.6 to 0.8 ns at slow (G6). Listed.
   * - P4
     - minor
     - At slow and 25 C the wider pulse grows from 461 ps at a CLK slew of 20 ps to 543 ps at 1.8 ns, past the 500 ps row.
     - A max_transition on CLK in the Liberty and the SDC, and a pulse bench case at that slew.
     - Restated by G2 and G5 of the review of the dense generator. The hold bound sets CLK's max_transition at 100 ps from 20 to 80%, and the pgen2 bench judges a second generator on ramps of that slew. The Liberty and the SDC must carry the limit. Listed.
   * - P5
     - minor
     - With 30 fF of P wiring in place of 10 fF the lower peak falls to 88.6% at slow and 25 C.
     - A max_capacitance on P, which case S1 asks for too.
     - Open. The block. On the 17-site generator 30 fF of P wiring gave a peak of 87.9% and 25 fF 92.7% at slow and -40 C (G7). Listed.
   * - P6
     - minor
     - The generator and its CLK driver take 163 fJ a cycle at typ and 25 C after extraction, 138 fJ in the schematic against 111 fJ for the paper's structure, and the cell grew from 18 to 28 sites.
     - Check the quarter share against the flop's energy row once the lcfff bench exists, and shrink the chain if needed.
     - Closed. In ``signoff sim signoff/uccelldecks.toml pgen2 -j 2`` (signoff 1.6c) at commit a2ef8f8, with the 0.30 um channels, the generator and its CLK driver take 183.55 fJ a cycle at typ and 25 C, so a quarter share is 45.89 fJ. The lcfff bench charges that share to each flop, and its energy_fj of 110.03 fJ at typ met the flop's row of 120 fJ in the signoff run at commit 8afe347, with the 0.36 um channels. The P net with four flops and 10 fF of wiring takes about half of the generator's energy, which the chain cannot change.
   * - P7
     - minor
     - Comments and documents still described the transmission gate and a two-inverter delay.
     - Correct them.
     - Closed. The bench comments, the schematic comment and the library document now describe the static generator.
   * - P8
     - minor
     - About a third of the pulse width comes from wiring, 301 and 341 ps in the schematic against 416 and 461 ps extracted at slow and -40 C, with 39 ps of margin to the 500 ps row.
     - Let the devices set the delay, for example with longer channels in the middle inverters.
     - Closed. The middle inverters of the 17-site generator have 0.30 um channels, 0.36 um until the VDDL sweep. At slow the extracted pulses are 0.893 to 0.914 times the schematic's at commit 1405755. With the 0.36 um channels they were 0.905 to 0.922 times, and a scratch run of the bench deck at slow and -40 C with the cell's wiring capacitors removed gave a narrower pulse of 315.45 ps against 366.08 ps extracted, so the wiring lengthens it by 16.0%. The library document gives the figures under The pulse generator.

Review of the revision after the first cells
--------------------------------------------

The plan's latest review read the revision that added the section on layout density and parasitics, the lcfff_write bench, start states in the capture benches, the decks on any GDS and uccelldecks/tech.py. Its findings H1 to H6 stand in the plan. This table follows those that the project has covered so far.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - id
     - severity
     - failing case
     - fix
     - status
   * - H1
     - serious
     - A write_margin taken from an ideal pulse (50 ps edges, full peak) passes where captures fail. With MN1 2.0 um and MN4 1.2 um at ss and -40 C the least write width was 309 ps and the generator's narrower pulse 416 ps, a margin of about 1.29 at 0.715 V, where lcfff_capture counted 14 misses.
     - The lcfff_write bench shapes its trapezoid after the generator's own pulse, with the edges and peak measured in the same run, and finds the least write widths by a bisection of 11 steps from 0 to 4000 ps.
     - Closed. On the landed uc_lcfff_x1 at slow, -40 C and VDDL 0.72 V, ``signoff sim signoff/uccelldecks.toml lcfff_capture --corner slow --at temp=-40 --at vddl=0.72`` (signoff 1.6c, extracted) counted 64 errors, and ``signoff sim ... lcfff_write`` at the same point gave write_margin 0.645, below 1.25. Between 0.78 and 0.80 V, where lcfff_capture went from 18 errors to none, lcfff_write gave 0.986 and 1.092. tests/test_write.py holds one bisection on the schematic to a sweep of the width in 5 ps steps.
   * - H2
     - serious
     - At slow, 125 C and VDDL 0.72 V the first generator passed 250 MHz and failed 280 MHz with D a quarter period early. At 400 MHz D changes 625 ps after each edge, before that generator's pulse ended 557 to 692 ps after the edge. The VDDL picker judged only captures at 100 MHz.
     - CLK to P falling plus the flop's hold is at most 560 ps at slow, 125 C and the slow corner's VDDL. The picker also judges write_margin and, once the lcfff bench exists, fmax and dq.
     - Met for the generator with CLK edges of up to 100 ps, the max_transition that G2 of the review of the dense generator sets. The row pulse_hold holds the 560 ps with CLK at that slew. Scratch copies of its deck put CLK to P falling plus the hold between 550 and 560 ps at slow, 125 C and VDDL 0.72 V with the 0.36 um channels, and 40 to 55 ps inside the bound at VDDL 0.765 and 0.81 V with the present 0.30 um channels. The library document gives the runs under The pulse generator. The VDDL sweep judges pulse_hold, write_margin, lcfff_fmax and lcfff_dq at every candidate.
   * - H3
     - serious
     - The parasitic bound was set as a ratio at a VDDL not yet chosen. At the aim of a typical VDDL of 0.80 V the margin point is ss, -40 C and 0.67 V, where the 500 ps pulse ceiling allows a least write width of about 330 ps, which a cell exactly on the 1.3 times bound misses.
     - The bound is absolute, at most 330 ps for a 1 and for a 0 at ss, -40 C and 0.67 V. The 1.3 times ratio to the schematic stays as a check on the layout alone.
     - Met. In ``signoff run signoff/uccelldecks.toml`` (signoff 1.6c) at commit a3f9380, the lcfff_write bench on the extracted 27-site cell at slow, -40 C and VDDL 0.67 V gave 238.28 ps for a 1 and 279.30 ps for a 0. ``signoff sim signoff/uccelldecks.toml lcfff_write --schematic --corner slow --at temp=-40`` gave 191.41 and 208.98 ps, ratios of 1.245 and 1.336. A second arrangement around S (commit f66eec8) brought the write of a 0 to 271.48 ps in ``signoff sim signoff/uccelldecks.toml lcfff_write --corner slow --at temp=-40``, a ratio of 1.299. That lies 0.19 ps inside the bound, less than the bisection's step of 1.95 ps, so the write of a 0 stood at the bound rather than clear of it. Since then lcfff_write runs the schematic on the extracted generator's pulse in the same decks, and in ``signoff run signoff/uccelldecks.toml`` at commit bf318a2, on the 28-site cell, the ratios were 1.229 and 1.261, held by the rows write1_ratio_low_vddl and write0_ratio_low_vddl.
   * - H4
     - serious
     - One tech.py imported by the generator, the decks and the cases turns a mistyped rule into a clean result everywhere. NW.b1 typed as 1.08 um would move the island 0.72 um toward the row above with every gate passing, since the kit's DRC does not fire NW.b1 on working logic.
     - tests/test_tech.py holds each rule value of uccelldecks/tech.py to the kit's own rule table, sg13g2_tech_default.json of its KLayout decks, and a value 5 nm off fails it in either direction. The cases in tests/cases state their limits as literals.
     - Closed. tests/test_tech.py passes in the CI run of the commit that added tech.py. The abut deck, which must measure the neighbours' envelope from the GDS given with ``--with``, is not built yet.
   * - H6
     - minor
     - A rule that made any port label on a supply net a D3 finding would flag every clean cell, since the VDDL pin label sits on the VDDL net.
     - Only a signal port label, one that is not a supply or ground name, on a net that carries a supply or ground label is a D3 finding.
     - Closed. tests/test_domains.py finds port Q strapped to VDDL, VSS or VDD, passes the same cell without the strap, and finds no port short on a cell whose VDDL pin label sits on the VDDL net. The library runs clean in CI.

Start states of the capture benches
-----------------------------------

lcfff_capture is the only capture bench under benches/. It sets S and Qb of each of its eight flops with .ic before the transient. Each flop starts holding the last bit of its repeating word, which is the bit before its first edge and the opposite of the bit that edge meets, so the first edge is a real write and is counted like the other 31. Without the start states the DC solution left S and Qb of each flop whose D starts high near the latch's metastable point (S 0.549 V and Qb 0.453 V at slow, -40 C and VDDL 0.90 V, in ngspice on the netlists named below), so that the first two edges could pass or miss by chance.

The table gives both counts before and after the change at ss, VDDH 1.08 V and -40 C, with signoff 1.6c on the extracted netlists of cells built by ``make cells`` from the sources of this change. Each column pair is one run of the following command, the first with the bench as it stood before the change and the second with the start states. errors_low_vddl runs each row's VDDL less 50 mV.

::

    signoff sim signoff/uccelldecks.toml lcfff_capture --corner slow --at temp=-40 --at vddl=0.76,0.80,0.84,0.88,0.92,0.96,1.00,1.04,1.08

.. list-table::
   :header-rows: 1
   :widths: 12 14 18 14 18

   * - VDDL (V)
     - errors before
     - errors_low_vddl before
     - errors after
     - errors_low_vddl after
   * - 0.76
     - 59
     - 64
     - 64
     - 68
   * - 0.80
     - 0
     - 59
     - 0
     - 64
   * - 0.84
     - 0
     - 12
     - 0
     - 14
   * - 0.88
     - 2
     - 0
     - 0
     - 0
   * - 0.92
     - 0
     - 2
     - 0
     - 0
   * - 0.96
     - 0
     - 0
     - 0
     - 0
   * - 1.00
     - 0
     - 0
     - 0
     - 0
   * - 1.04
     - 2
     - 0
     - 0
     - 0
   * - 1.08
     - 2
     - 2
     - 0
     - 0

The start states remove every miss from 0.88 V up, which came from the DC solution. The misses at 0.84 V and below, with VDDL 50 mV low, remain. They are write failures at low VDDL and stand as real misses. The start states raise their count by two to five. At 0.84 V the two more misses are the first edges of the two flops that write a 1 there, which the DC solution had passed.

The redraw of uc_lcfff_x1 uses MN1 2.0 um and MN4 1.5 um, from a study on the schematic. Each sizing below is a copy of the schematic of uc_lcfff_x1 with only the widths of MN1 and MN4 changed, each device a single finger at L = 0.13 um. A scratch ngspice deck (ngspice-45, not in the repository) drives one flop on that copy at ss, -40 C, VDDH 1.08 V and VDDL 0.67 V, with D from an ideal source, 50 fF on Q and an ideal pulse on P with 50 ps edges and a VDDH top. The flop starts holding the opposite bit, set with .ic on S and Qb. A width, taken at 50% of VDDH, writes when Q is within 10% of the written rail 4 ns after the pulse begins. A bisection of 12 steps between 60 ps, which must fail, and 1250 ps, which must pass, gives the least width to within 0.3 ps. A maximum time step of 0.5 ps in place of 2 ps, or judging Q at 8 ns in place of 4 ns, moved no width by more than 0.3 ps at MN1 and MN4 of 1.0 and 1.0 um and of 2.0 and 1.5 um.

The keeper ratios come from the keeper bench on the same schematic copy, run as ``signoff sim CONFIG keeper --schematic --corner slow --at temp=-40`` with signoff 1.6c, where CONFIG is a scratch copy of signoff/uccelldecks.toml whose schematic path points at that sizing's CDL. The bench judges each fight at VDDL 0.67 V, 50 mV below the slow corner's value, and the rows keeper_x, keeper_s and keeper_set need a ratio of 1.2 or more.

.. list-table:: Sizing that the redraw uses, schematic at ss, -40 C, VDDH 1.08 V and VDDL 0.67 V
   :header-rows: 1
   :widths: 10 10 14 14 16 16 16

   * - MN1 (um)
     - MN4 (um)
     - write1_ps
     - write0_ps
     - x_keeper_ratio
     - s_keeper_ratio
     - s_set_ratio
   * - 1.0
     - 1.0
     - 313.9
     - 279.9
     - 2.61
     - 2.99
     - 3.83
   * - 1.0
     - 1.2
     - 313.9
     - 195.1
     - 2.61
     - 3.72
     - 3.83
   * - 1.0
     - 1.5
     - 313.9
     - 134.7
     - 2.61
     - 4.87
     - 3.83
   * - 1.5
     - 1.0
     - 183.8
     - 280.2
     - 3.96
     - 2.99
     - 3.83
   * - 1.5
     - 1.2
     - 184.1
     - 195.1
     - 3.96
     - 3.72
     - 3.83
   * - 1.5
     - 1.5
     - 184.1
     - 134.7
     - 3.96
     - 4.87
     - 3.83
   * - 2.0
     - 1.0
     - 133.5
     - 280.5
     - 5.21
     - 2.99
     - 3.83
   * - 2.0
     - 1.2
     - 133.5
     - 195.1
     - 5.21
     - 3.72
     - 3.83
   * - 2.0
     - 1.5
     - 133.5
     - 134.7
     - 5.21
     - 4.87
     - 3.83

The issue's study gave 136 ps for each write at MN1 2.0 um and MN4 1.5 um and 317 and 283 ps at the present 1.0 and 1.0 um. This study reproduces them within 3.1 ps, and its own figures are those of the table. Every ratio meets the rows' 1.2. The widths hold for MN1 drawn as one 2.0 um finger. In the same deck MN1 as two 1.0 um fingers (ng=2) writes a 1 in 160 ps, and as two parallel 1.0 um devices in 154 ps.

A second method checked the write of a 1 at MN1 2.0 um and MN4 1.5 um once. The same deck swept the pulse width from 110 to 160 ps in 5 ps steps. Widths up to 130 ps left S at 0.47 V or lower and Q low, and every width from 135 ps wrote, which brackets the bisection's answer.

Review of the dense uc_lcfff_x1
-------------------------------

One reviewer who had no part in the change read the resized schematic, the 27-site layout, the start states of lcfff_capture and the lcfff_write bench at commit a3f9380 and simulated them with ngspice-45. Every signoff command named below is signoff 1.6c on cells built by ``make cells`` at that commit. The other runs are scratch decks outside the repository. Each includes the corner's kit models and the extracted netlist that ``signoff extract signoff/uccelldecks.toml`` wrote, or the schematic as signoff's ``--schematic`` runs give it, and loads Q with 50 fF. Where a deck drives D, sg13g2_inv_1 on VDDL drives it. P comes either from uc_pgen2_x1, driven through sg13g2_inv_4 with three more flops and 10 fF on P, or as a trapezoid with the edges and peak that lcfff_write measured at the same corner and temperature. VDDH is 1.08 V at slow and 1.20 V at typ. The lcfff bench is not built, so its rows were not run, and no ff or sf point and no mismatch were simulated. Main has moved on since commit a3f9380, and the table names a later commit where one touches a finding.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 30 22

   * - id
     - severity
     - failing case
     - fix
     - status
   * - L1
     - serious
     - At slow, 125 C and VDDL 0.72 V the least D-to-Q of the extracted cell for a falling D is 897 ps, against 733 ps on the schematic, and the lcfff_dq row allows 800 ps. For a rising D it is 787 ps. A scratch deck swept D's arrival in 50 ps steps on the trapezoid of that point (406.75 ps wide, 151 ps rise, 200 ps fall) and took the least time from D to Q (50% to 50%) among correct captures. The same sweep with uc_pgen2_x1 driving P gave 900 ps extracted and 744 ps on the schematic, each the worse of the two clock edges. MN4 grew to 1.5 um while the input inverter kept MP10 at 0.5 um and MN10 at 0.3 um, and db runs 5.0 um on Metal2 from MN10 to MN4 over its own 2.5 um of Metal1, both beside the VSS rail, with 2.05 fF of wiring, 1.37 fF of it to VSS. With db's wiring capacitors removed from the extracted netlist the figure is 775 ps, and with S's removed 855 ps. At slow, -40 C and 0.67 V db rises 716 ps after D in the extracted cell against 418 ps in the schematic before the resizing, and a 0 is written only when D crosses 50% at least 1110 ps before P does, against 660 ps on the schematic. On the cell of commit d845ed0 on main, after the second arrangement around S, the trapezoid sweep gives 890 ps.
     - Shorten db. Place MN4 and MN5 beside the island's drain, or take db once from the island to MN4 on the shortest track, and widen the input inverter (MP10 in two fingers in the island) if the wire stays long. The lcfff bench's dq_ps of at most 800 ps at slow on the extracted cell shows it gone, and until that bench exists the same scratch sweep.
     - Open, with the layout changed. At commit f8cdba2 MN10 shares its source with MN4, db runs on one Metal2 track and MP10 is two fingers of 0.35 um, and the cell is 28 sites. db's wiring fell from 2.05 to 1.07 fF. The same scratch sweep on the extracted cell gave 771.7 ps for a rising D and 782.0 ps for a falling D, against 719.1 and 696.6 ps on the schematic. It stays on the pending list until the lcfff bench judges lcfff_dq, because the real generator's pulse added about 10 ps over the trapezoid in the reviewer's runs. The lcfff bench now judges it. At VDDL 0.72 V its dq_ps at slow and 125 C was 805.86 ps with the 0.36 um generator (signoff run at commit 6eb1380) and 804.97 ps with the 0.30 um one (the VDDL sweep at commit 1405755), a falling D before the falling clock edge, and at VDDL 0.765 V it was 747.82 ps.
   * - L2
     - serious
     - ``signoff run signoff/uccelldecks.toml --only spec`` fails at commit a3f9380, because nothing fails under four rows of signoff/pending (lcfff_errors, lcfff_errors_low_vddl, write_margin and write_margin_low_vddl). The dense cell meets all four at both corners and three temperatures, with least write margins of 1.973 and 1.489 at slow and -40 C, so any whole run of the merge ends in SIGNOFF FAIL rather than OPEN.
     - Remove the four rows in the merge that meets them, which commit bf43691 on main does. The same command then lists no pending failure.
     - Closed. Commit bf43691 removed the four rows, and the CI run of commit fe2bed7 (``.ci/run`` on a clean clone) ended SIGNOFF OPEN with exit 0.
   * - L3
     - serious
     - ``.venv/bin/pytest -q`` fails tests/test_write.py::test_least_width_against_sweep_on_schematic at commit a3f9380 (242 passed, 1 failed), so ``make test`` stops at pytest. The test needs the schematic's least widths for a 1 and for a 0 at ss, -40 C and VDDL 0.62 V to lie more than 80 ps apart. With MN1 at 2.0 um and MN4 at 1.5 um the bisection gives 302.7 and 306.6 ps.
     - Give the sweep check two trials whose widths stand apart on purpose, for example different supplies, so that it holds for any sizing. Commit fe2bed7 on main instead runs it on a copy of the schematic with MN4 at 1.0 um. The test passing on the committed schematic shows it gone.
     - Closed. Commit fe2bed7 runs the check on a copy of the schematic with MN4 at its former 1.0 um, and tests/test_write.py passed in the CI run of that commit.
   * - L4
     - minor
     - No row or test holds the parasitic bound of the architecture's section Layout density and parasitics, neither the 330 ps nor the 1.3 times the schematic. On the same trapezoid at slow, -40 C and 0.67 V a scratch bisection of 14 steps gives 277.45 ps for a 0 extracted against 213.45 ps on the schematic, a ratio of 1.300, and 238.19 against 195.79 ps for a 1 (1.217). Removing each net's wiring capacitors from the extracted netlist in turn shows that S's 1.47 fF costs the write of a 0 56.5 ps and qb's 3.49 fF 28.7 ps, and that X's 0.91 fF costs the write of a 1 48.2 ps. Set against ``signoff sim signoff/uccelldecks.toml lcfff_write --schematic --corner slow --at temp=-40``, the extracted run gives 1.336 for a 0, but that ratio mixes the schematic generator's narrower pulse with the extracted one's and is not the layout's share alone.
     - Add rows on write1_low_vddl_ps and write0_low_vddl_ps of at most 330 ps at slow and -40 C, and let lcfff_write run the same trapezoid on cells/uc_lcfff_x1.cdl and print the ratio for a row of at most 1.3. Take S's wiring down further. Review case H3 on main makes the 330 ps absolute and gives a ratio of 1.299 after commit f66eec8. Those rows in ``signoff run`` show it gone.
     - Closed. signoff/uccelldecks.toml holds write1_low_vddl and write0_low_vddl to at most 330 ps and their ratios to the schematic on the same pulse, which lcfff_write now prints, to at most 1.3, at slow and -40 C. ``signoff sim signoff/uccelldecks.toml lcfff_write --corner slow --at temp=-40`` (signoff 1.6c) at commit faf5678 gave 228.52 and 263.67 ps and ratios of 1.219 and 1.262.
   * - L5
     - minor
     - lcfff_write holds D for 2 ns after each trial pulse, so a write of a 1 that ends with X only partly discharged still completes after P has fallen. At slow, -40 C and 0.67 V on the extracted cell a scratch bisection of 12 steps from 100 to 1000 ps, on the bench's trial deck with a D source that switches, gives 238.2 ps for a 1 with D held, 268.5 ps with D changing to 0 as P reaches 0 V and 247.0 ps with D changing 200 ps later. MP1 then recharges X and S falls back. The bench understates the width for a 1 by 11% there. The write of a 0 moves by 1.5 ps and sets the margin at this point, so write_margin is unchanged, but with D switching the write of a 1 is only 9 ps short of it.
     - Switch D to the opposite bit in each trial when its pulse returns to 0 V, the hold that the architecture allows, with a test that reads the D source of a trial deck. The bench then prints about 268 ps for a 1 at that point.
     - Partly closed. Each trial's D now comes from an sg13g2_inv_1 on the trial's VDDL whose input switches to the opposite bit when the pulse reaches 0 V, and a test reads that source. Through the inverter, D at the cell's pin crosses half of VDDL 353 ps after P reaches 0 V, so the bench still credits the write with that time. With D switched at the pin the write of a 1 at slow, -40 C and 0.67 V took 260 to 270 ps in a scratch sweep, against 228.52 ps from the bench. It stands on the pending list.

The reviewer found the following sound. The dense cell passes drc, abutment, lvs, pex, lef, original and rebuilt (``signoff run signoff/uccelldecks.toml --only drc,abutment,lvs,pex,lef,original,rebuilt``), the three faults are caught (``--only faults``) and ``make domains`` reports no finding. In the extracted netlist X and S share 0.135 fF, D and X 0.061 fF, and the cell has 13.1 fF of wiring. lcfff_capture counts no error at both corners and three temperatures (``--only spec``), its eight flops hold their stated S and Qb 0.9 ns into a copy of the slow, -40 C run, and no Q of that run leaves its rail by more than 10% of VDDH without a transition. In a scratch deck with P pulsing and no write, Q stays on its rail at ss with VDDL 0.67 V at -40 C and 0.72 V at 125 C, and at tt with 0.80 V at -40 C and 1.15 V at 125 C. S dips at most 137 mV and X 104 mV, both at ss and 125 C with D = 1, Q = 1 and n1, n2 and n3 near 0 V. MP4 holds X within 0.1 mV of VDDH for 2 us at 125 C with D = 1 and Q = 0, at tt and ss and VDDL of 0.72, 0.80, 1.00 and 1.15 V, and MP6 holds S within 0.4 mV of VDDH with D = 0 and Q = 1. The write trials start with n1, n2 and n3 at or near 0 V, the worst state for charge sharing. lcfff_write agrees with lcfff_capture at slow and -40 C. The capture counts no error at 0.64 V and 24 at 0.63 V (``signoff sim signoff/uccelldecks.toml lcfff_capture --corner slow --at temp=-40 --at vddl=0.63,0.64,0.65``), where a scratch run of the bench's own bisection on its two nominal trials gives margins of 1.13 and 1.00. At 0.62 V and below the bench exits 1 because a low-VDDL trial does not write within 4000 ps (``signoff sim signoff/uccelldecks.toml lcfff_write --corner slow --at temp=-40 --at vddl=0.50,0.54,0.58,0.62,0.66``). A scratch sweep of the width in 1 to 2 ps steps, judged 6 ns after the pulse, first wrote a 0 at 276 ps and a 1 at 238 ps, against 277.45 and 238.19 ps from the bisection judged at 2 ns. At 1.25 times the least width for a 0, Q reaches 50% 141 ps later than with the full pulse, so the criterion hides no slow write beyond the case L5 names.

Trial of a dense pulse generator
--------------------------------

A dense uc_pgen2_x1 was tried and not adopted, because its extracted pulse misses the height row and the write margin at slow. The library keeps the 28-site generator, which meets every pulse row. The trial's figures come from signoff 1.6c and ngspice-45 on the trial's own sources, which are not part of the library.

The trial first resized the schematic for a pulse set by devices. The middle inverters MP2, MN2, MP3 and MN3 took 0.18 um channels, the chain and XNOR devices single fingers of up to 1.12 um PMOS and 0.96 um NMOS, and MP8 2.24 um in two fingers. On the schematic, with the resized flop, four flops and 10 fF on P, ``signoff sim CONFIG pgen2 --schematic`` gave pulses of 178 to 199 ps at typ and 276 to 293 ps at slow over -40, 25 and 125 C, with peaks of at least 96.1%. The same sizing was then drawn in 16 sites, with the XNOR in two halves so that clkb, slow and clkdb run only between neighbours, and passed drc, abutment, lvs, pex, lef, original, rebuilt and faults. Its area was 29.03 um2 against 50.80 um2.

Extracted, its pulses were narrower than the schematic's, 224 to 243 ps at slow, and its peaks fell to 80.9 to 87.6% at the six points of ``signoff run signoff/uccelldecks.toml --only spec``. The write_margin row fell to 0.96 and write_margin_low_vddl to 0.67 and 1.06 at slow and -40 and 25 C.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - cause
     - evidence from scratch runs on the trial's netlists
   * - The schematic devices take the kit model's default pre_layout=1, which adds an allowance for overlap capacitance that the extracted devices, at pre_layout=0, replace by drawn wiring. The schematic study therefore overstated both the width and the height.
     - With pre_layout=0 on the generator's schematic devices alone, the pulses at slow and -40 C were 201.9 and 203.3 ps with a peak of 85.2%.
   * - The peak depends most on the wiring of y, which in the split XNOR runs on a long Metal2 track.
     - With the wiring of y and P removed, the peak reached only 91.6 and 90.9%.
   * - The write of uc_lcfff_x1 at slow, -40 C and VDDL 0.67 V needs about 270 ps, so write_margin_low_vddl of 1.25 needs a narrower pulse of about 340 ps there.
     - The lcfff_write bench on the library's cells at that point.

The next sizing takes longer channels in the middle inverters and is judged on the extracted cell and on the schematic with pre_layout=0. An edit of the trial's extracted netlist with those channels at 0.24 um gave 278 and 290 ps at 93.4% at slow and -40 C, which is still short of the write margin. The pulse must be about 340 ps wide at slow and -40 C and end early enough at slow and 125 C for the limit of finding H2, so the width should come from the delay chain while the XNOR and driver stay strong. Until then the generator keeps its 28 sites against the 18 of the architecture, and findings P2, P6 and P8 stay open.

The library adopted the next sizing with 0.36 um channels in the middle inverters, drawn in 17 sites on the trial's layout. The library document gives its figures under The pulse generator.

Review of the dense pulse generator
-----------------------------------

One reviewer who had no part in the change read the 17-site uc_pgen2_x1, the pgen2 and lcfff_hold benches and the library document at commit ae37fad, and ran them with ngspice-45 on the extracted netlists that signoff 1.6c wrote and with OpenROAD 26Q2 in scratch decks outside the repository. The reviewer found the drawn checks and the pulse rows met, no glitch on P for CLK slews of 20 ps to 2.5 ns, a narrower pulse of at least 353.2 ps at slow with a 1 ns CLK slew, 1.31 times the flop's least write width, and an energy that stays steady from cycle to cycle. Its findings and what covers each follow. The project's runs named in the table are ``make access`` and ``signoff run signoff/uccelldecks.toml`` with signoff 1.6c at the commits given.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 26 26

   * - id
     - severity
     - failing case
     - fix
     - status
   * - G1
     - serious
     - OpenROAD's detailed router found no access point for CLK of uc_pgen2_x1 (DRT-0073), and with a VDDL rail on Metal3 left spacing violations on Metal3. The CLK stub of Metal1 has clkd's Metal2 track across it and CLK's own Metal2 track under it, and the LEF gave both to the router as obstructions.
     - A signal pin's LEF port holds its own net's Metal2 as well as its Metal1. A check places every cell in both rows and both mirror images beside kit inverters and has OpenROAD find the access points and route every signal pin.
     - Closed. ``uccelldecks check access`` runs in ``make test`` on the platform's tracks and on the block's Metal3 tracks of finding R11. At commit 9c272f8 it reached every pin and routed with no violation left. The same check on the LEFs of commit ee98e61 reported DRT-0073 for CLK of uc_pgen2_x1 and P of uc_lcfff_x1 in the R0 and MY places. tests/test_access.py keeps the fenced CLK pin as a failing case.
   * - G2
     - serious
     - The lcfff_hold bench drove CLK with the 19 and 15 ps edges of sg13g2_inv_4. The bound of H2 failed from CLK edges of 120 ps from 20 to 80% at slow and 125 C, where the later end grew from 677 ps to 712 ps at 100 ps, 793 ps at 300 ps and 969 ps at 1 ns. After a falling edge clkb rises 58 ps after CLK, y falls 86 ps later, and P falls 172 ps after y through MN8 of 0.84 um.
     - Set CLK's max_transition from the hold budget and run pulse_hold at that slew, or speed up the falling-edge path.
     - Met at a max_transition of 100 ps. lcfff_hold and the second generator of the pgen2 bench take CLK on linear ramps of that slew. At commit 8a47d65 the row pulse_hold counted no wrong capture, and scratch copies put the bound between 550 and 560 ps at slow and 125 C, less than 10 ps inside it. The VDDL sweep then found it failing from a typical VDDL of 0.85 V, and the middle inverters took 0.30 um channels, which leave 40 to 55 ps at slow, 125 C and VDDL 0.765 and 0.81 V (the library document, The pulse generator). A faster falling-edge path was not tried. The Liberty and the block's SDC must carry the max_transition. Listed.
   * - G3
     - minor
     - lcfff_hold toggled D at every edge, so it never changed D while P fell on a flop that already held D. That case needs about 20 ps more hold, 515 to 520 ps against 495 to 500 ps at slow, 125 C and VDDL 0.72 V.
     - Flops 2 and 3 take D that changes after every second edge.
     - Closed. The bench's flops 2 and 3 change D after every second edge, and the row pulse_hold holds at commit 8a47d65.
   * - G4
     - minor
     - No row holds the architecture's bound of 1.15 times the schematic's pulse width at slow. Against the schematic with pre_layout=0 the extracted generator's ratios were 1.141 and 1.120 at -40 C, 1.142 and 1.118 at 25 C and 1.135 and 1.109 at 125 C.
     - A ratio figure printed by a bench that runs both netlists, as lcfff_write does for the write widths.
     - Open. Listed.
   * - G5
     - minor
     - The slews of P4 were 0 to 100% ramps. From 20 to 80%, a 1 ns slew gave a wider pulse of 491.0 ps at slow and 125 C, 1.5 ns 514.1 ps and 2.5 ns 563.8 ps, and sg13g2_inv_1 driving 150 fF, a 997 ps slew, 494.0 ps.
     - A pgen2 bench case at CLK's max_transition.
     - Closed. The second generator of the pgen2 bench runs on 100 ps ramps from 20 to 80%, and the pulse rows judge its widths and height.
   * - G6
     - minor
     - P3 on the 17-site cell. A CLK pulse must last at least 0.6 to 0.8 ns at slow and 0.4 to 0.6 ns at typ, high and low, for two full pulses.
     - A min_pulse_width of 0.8 ns on CLK, high and low, in the Liberty.
     - Open. Characterisation. Listed under P3.
   * - G7
     - minor
     - P5 on the 17-site cell. At slow and -40 C a P wiring of 30 fF gave a peak of 87.9% and 25 fF 92.7%.
     - A max_capacitance on P of four flops and 25 fF.
     - Open. Characterisation and the block. Listed under P5.
   * - G8
     - note
     - The library document said that devices with pre_layout=0 have no drain areas, and that the wiring adds 14% to the pulse, which is its share of the extracted width.
     - Correct the text.
     - Closed. The document gives the areas that the model takes from the width and a lengthening of 16.0%.
   * - G9
     - note
     - On slow falling CLK edges y dips to 81.7% of VDDH between pulses.
     - None needed, because P stays below 60 mV.
     - Closed without change.
   * - G10
     - note
     - OpenROAD found no access point for P of uc_lcfff_x1 either.
     - As G1.
     - Closed with G1.

