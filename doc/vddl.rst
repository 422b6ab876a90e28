VDDL
====

The library's corners take the typical VDDL from a sweep of the extracted uc_lcfff_x1, driven by uc_pgen2_x1, and of the extracted uc_lcsa_x1. The slow corner's VDDL is 0.9 of the typical one, as the architecture's section Corners and VDDL sets it. This document gives the method, the sweep's table and the result. The value is not chosen yet. The sweep cannot pick it until uc_lcsa_x1 and its benches and the lcfff bench exist, and signoff/uccelldecks.toml keeps its provisional 0.80 V typical and 0.72 V slow until then.

Method
------

The candidates for the typical VDDL v run from 0.60 to 1.15 V in steps of 0.05 V. For each candidate the sweep runs the points that the specification's rows judge, each at -40, 25 and 125 C unless the row names fewer, as review findings R5 and R19 require.

.. list-table::
   :header-rows: 1
   :widths: 14 16 34 36

   * - cell
     - bench
     - points
     - figures
   * - uc_lcfff_x1
     - lcfff_capture
     - typ at v and v - 0.05 V, slow at 0.9 v and 0.9 v - 0.05 V
     - errors, errors_low_vddl
   * - uc_lcfff_x1
     - lcfff_write
     - typ at v and v - 0.05 V, slow at 0.9 v and 0.9 v - 0.05 V
     - write_margin, write_margin_low_vddl
   * - uc_lcfff_x1
     - lcfff_hold
     - slow at 0.9 v
     - errors
   * - uc_lcfff_x1
     - lcfff
     - typ at v and 25 C, slow at 0.9 v and 125 C
     - dq_ps, energy_fj, leak_nw, fmax_mhz
   * - uc_lcfff_x1
     - static_lcfff
     - typ at v, slow at 0.9 v
     - vddh_static_na, x_least_pct
   * - uc_lcsa_x1
     - lcsa_capture
     - typ at v, slow at 0.9 v
     - errors
   * - uc_lcsa_x1
     - lcsa
     - typ at v and 25 C, slow at 0.9 v and 125 C
     - dq_ps, energy_fj, leak_nw
   * - uc_lcsa_x1
     - static_lcsa
     - typ at v, slow at 0.9 v
     - vddh_static_na

The benches at VDDL 50 mV low are the same runs as those at the corner's VDDL, because lcfff_capture and lcfff_write drive a second set of flops from a supply 50 mV below it. uc_lcsa_x1 is judged at the corner's VDDL alone, because no row of the specification judges it lower.

The typical VDDL is the lowest candidate at which every one of these rows holds at every point it judges: lcfff_errors, lcfff_errors_low_vddl, pulse_hold, write_margin, write_margin_low_vddl, lcfff_leak, lcfff_fmax, lcfff_dq, lcsa_errors, lcsa_leak and lcsa_dq. Each limit is read from signoff/uccelldecks.toml and the specification it includes. A figure that meets a lone maximum only by being negative fails, as signoff judges it. A point whose run failed or that was not run leaves its candidate unjudged, and an unjudged candidate below every passing one stops the pick, because it might pass. A bench that is not built yet is recorded as not run, so no VDDL is picked while any judged point is missing.

static_lcfff holds two flops with D at VDDL and P low, one storing a 0 and one a 1, each on its own VDDH source. vddh_static_na is the larger of their VDDH currents after 2 us, the current that level conversion exists to prevent. In the flop storing a 0, MP1 and MP2 are both off at a high VDDL and the keeper MP4 alone holds X, so x_least_pct is the least level of X over the 2 us in percent of VDDH. No row judges either figure, so they are recorded and do not decide the pick. tests/test_sweep.py checks the current against a 1.08 Gohm resistor added to one flop's source and the least level against X started at half of VDDH.

Running the sweep
-----------------

``make sweep`` builds the cells and runs ``uccelldecks sweep``, which extracts the library's cells and the kit cells that the benches instantiate with ``signoff extract signoff/uccelldecks.toml``, as signoff's own runs take them. It writes a header for each point with the kit's corner libraries, the temperature, VDDH and VDDL, runs each deck with ``ngspice -b`` and each command bench with signoff's environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and the others), and never calls ``signoff sim`` or ``signoff run``. Two runs go at a time, each ngspice on one thread. ``--workers`` sets the count and ``--candidates`` (``CANDIDATES=`` for make) runs a subset.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - output
     - contents
   * - build/sweep/table.csv
     - one line for each figure, with the candidate, corner, VDDL, temperature, bench, figure and value, where the value is a number, ``not run`` or ``failed``
   * - build/sweep/table.rst
     - the tables below and the verdict of each candidate
   * - build/sweep/failed/
     - the log of each failed run

The command prints each run as it ends, the verdict of each candidate, its wall time and the picked value. It exits 0 when it picks a value, 1 when it cannot, and 2 when it cannot run, for example when extraction fails or PDK_ROOT is not set.

Result for uc_lcfff_x1
----------------------

The figures come from one run of ``make sweep`` on a clean clone of commit 5897283, which extracted the cells with signoff 1.6c and simulated them with ngspice-45. It ran 252 points on two workers in 4805 s of wall time. uc_lcsa_x1 is not built, nor are the lcfff bench and the lcsa bench, so the run recorded their points as not run and picked no value. At 0.80 V the run's figures agree in all 123 that both print with ``signoff sim signoff/uccelldecks.toml lcfff_capture lcfff_write lcfff_hold -j 2`` at the same commit, whose corners hold the same VDDL.

In that run the lowest candidate at which every point of lcfff_capture, lcfff_write and lcfff_hold passed was 0.80 V, two thirds of VDDH, with 0.72 V at the slow corner, and every candidate above it passed as well. The lcfff_hold bench of that commit drove CLK with the edges of sg13g2_inv_4 and toggled D at every edge. Since commit 8a47d65 it drives CLK on 100 ps ramps and also changes D on flops that already hold it, and the next section gives what that changed. At 0.75 V three rows fail at slow and -40 C, where VDDL is 0.675 V, and 0.625 V for the rows at VDDL 50 mV low.

.. list-table:: Rows of the rule that fail, by candidate
   :header-rows: 1
   :widths: 12 88

   * - v (V)
     - rows that fail, with the number of failing points
   * - 0.60
     - lcfff_errors 3, lcfff_errors_low_vddl 5, pulse_hold 3, write_margin 1, write_margin_low_vddl 3, and lcfff_write failed at slow at -40 and 25 C
   * - 0.65
     - lcfff_errors 1, lcfff_errors_low_vddl 3, pulse_hold 3, write_margin 1, write_margin_low_vddl 2, and lcfff_write failed at slow at -40 C
   * - 0.70
     - lcfff_errors 1, lcfff_errors_low_vddl 2, pulse_hold 2, write_margin 1, write_margin_low_vddl 2
   * - 0.75
     - lcfff_errors_low_vddl 1, pulse_hold 1, write_margin_low_vddl 1, each at slow and -40 C
   * - 0.80 to 1.15
     - none

Each of the three failed runs of lcfff_write stopped because a trial at VDDL 50 mV low, and at 0.60 V slow and -40 C also one at the corner's VDDL, did not write with the bench's longest trial pulse of 4000 ps. The table marks them failed, and the picker counts them as not judged.

At 0.80 V the point nearest its limit is the write margin with VDDL 50 mV low at slow and -40 C. The project's rows on the write of the extracted cell at slow and -40 C, which the rule does not name, hold there as well. The least widths with VDDL 50 mV low are 228.52 ps for a 1 and 269.53 ps for a 0 against 330 ps, and their ratios to the schematic's are 1.245 and 1.266 against 1.3. At 0.75 V the width for a 0 is 400.39 ps and both ratios exceed 1.3.

The VDDH static current hardly depends on VDDL. At each corner and temperature it varies by at most 0.14% over the candidates, from 0.017 nA at slow and -40 C to 6.62 nA at typ and 125 C, so the figure is the cell's VDDH leakage and shows no path from VDDH that a VDDL-swing gate leaves open. In the flop storing a 0, X stays above 99.988% of VDDH over the 2 us at every point, and its least level is at typ and 125 C with VDDL 1.15 V, so X does not droop at the upper end of the range.

The table holds the run's build/sweep/table.csv as the report of ``uccelldecks sweep`` sets it out in build/sweep/table.rst. A blank lcfff_hold entry is a point that no row judges and the sweep does not run.

.. csv-table:: uc_lcfff_x1 on the extracted netlists
   :header: "v (V)", corner, "VDDL (V)", "temp (C)", errors, "errors, VDDL 50 mV low", write_margin, "write_margin, VDDL 50 mV low", "lcfff_hold errors", "VDDH static (nA)", "least X (% of VDDH)"

   0.60, typ, 0.600, -40, 12, 68, 0.9568, 0.1574, , 0.1213, 100
   0.60, typ, 0.600, 25, 0, 64, 1.574, 0.7093, , 0.2928, 100
   0.60, typ, 0.600, 125, 0, 0, 2.409, 1.534, , 6.615, 100
   0.60, slow, 0.540, -40, 93, 78, failed, failed, 32, 0.01707, 100
   0.60, slow, 0.540, 25, 68, 93, failed, failed, 32, 0.03221, 100
   0.60, slow, 0.540, 125, 0, 64, 1.399, 0.5517, 32, 0.9034, 100
   0.65, typ, 0.650, -40, 0, 12, 1.601, 0.9568, , 0.1213, 100
   0.65, typ, 0.650, 25, 0, 0, 2.2, 1.574, , 0.2928, 100
   0.65, typ, 0.650, 125, 0, 0, 3.197, 2.409, , 6.615, 100
   0.65, slow, 0.585, -40, 68, 71, failed, failed, 32, 0.01707, 100
   0.65, slow, 0.585, 25, 0, 68, 1.133, 0.4072, 32, 0.0322, 100
   0.65, slow, 0.585, 125, 0, 0, 1.959, 1.316, 16, 0.9034, 100
   0.70, typ, 0.700, -40, 0, 0, 2.041, 1.601, , 0.1213, 100
   0.70, typ, 0.700, 25, 0, 0, 2.667, 2.2, , 0.2927, 100
   0.70, typ, 0.700, 125, 0, 0, 3.644, 3.197, , 6.615, 100
   0.70, slow, 0.630, -40, 56, 68, 0.9696, 0.4026, 32, 0.01707, 100
   0.70, slow, 0.630, 25, 0, 36, 1.549, 1.073, 16, 0.03219, 100
   0.70, slow, 0.630, 125, 0, 0, 2.381, 1.908, 0, 0.9034, 100
   0.75, typ, 0.750, -40, 0, 0, 2.388, 2.041, , 0.1212, 100
   0.75, typ, 0.750, 25, 0, 0, 2.951, 2.666, , 0.2927, 100
   0.75, typ, 0.750, 125, 0, 0, 3.918, 3.644, , 6.615, 99.99
   0.75, slow, 0.675, -40, 0, 62, 1.408, 0.9126, 16, 0.01706, 100
   0.75, slow, 0.675, 25, 0, 0, 1.953, 1.492, 0, 0.03219, 100
   0.75, slow, 0.675, 125, 0, 0, 2.735, 2.331, 0, 0.9034, 100
   0.80, typ, 0.800, -40, 0, 0, 2.638, 2.388, , 0.1212, 100
   0.80, typ, 0.800, 25, 0, 0, 3.226, 2.951, , 0.2927, 100
   0.80, typ, 0.800, 125, 0, 0, 4.125, 3.918, , 6.616, 99.99
   0.80, slow, 0.720, -40, 0, 0, 1.785, 1.357, 0, 0.01706, 100
   0.80, slow, 0.720, 25, 0, 0, 2.258, 1.898, 0, 0.03219, 100
   0.80, slow, 0.720, 125, 0, 0, 2.994, 2.702, 0, 0.9034, 100
   0.85, typ, 0.850, -40, 0, 0, 2.814, 2.638, , 0.1212, 100
   0.85, typ, 0.850, 25, 0, 0, 3.384, 3.226, , 0.2927, 100
   0.85, typ, 0.850, 125, 0, 0, 4.354, 4.125, , 6.616, 99.99
   0.85, slow, 0.765, -40, 0, 0, 2.038, 1.735, 0, 0.01706, 100
   0.85, slow, 0.765, 25, 0, 0, 2.478, 2.233, 0, 0.03218, 100
   0.85, slow, 0.765, 125, 0, 0, 3.166, 2.954, 0, 0.9033, 100
   0.90, typ, 0.900, -40, 0, 0, 2.878, 2.814, , 0.1212, 100
   0.90, typ, 0.900, 25, 0, 0, 3.469, 3.384, , 0.2926, 100
   0.90, typ, 0.900, 125, 0, 0, 4.479, 4.354, , 6.617, 99.99
   0.90, slow, 0.810, -40, 0, 0, 2.206, 2.016, 0, 0.01706, 100
   0.90, slow, 0.810, 25, 0, 0, 2.64, 2.449, 0, 0.03218, 100
   0.90, slow, 0.810, 125, 0, 0, 3.308, 3.121, 0, 0.9033, 100
   0.95, typ, 0.950, -40, 0, 0, 3.015, 2.878, , 0.1212, 100
   0.95, typ, 0.950, 25, 0, 0, 3.558, 3.469, , 0.2926, 100
   0.95, typ, 0.950, 125, 0, 0, 4.479, 4.479, , 6.617, 99.99
   0.95, slow, 0.855, -40, 0, 0, 2.315, 2.18, 0, 0.01706, 100
   0.95, slow, 0.855, 25, 0, 0, 2.71, 2.606, 0, 0.03218, 100
   0.95, slow, 0.855, 125, 0, 0, 3.358, 3.259, 0, 0.9033, 100
   1.00, typ, 1.000, -40, 0, 0, 3.089, 3.015, , 0.1212, 100
   1.00, typ, 1.000, 25, 0, 0, 3.651, 3.558, , 0.2926, 100
   1.00, typ, 1.000, 125, 0, 0, 4.611, 4.479, , 6.617, 99.99
   1.00, slow, 0.900, -40, 0, 0, 2.374, 2.315, 0, 0.01706, 100
   1.00, slow, 0.900, 25, 0, 0, 2.785, 2.71, 0, 0.03218, 100
   1.00, slow, 0.900, 125, 0, 0, 3.463, 3.358, 0, 0.9033, 100
   1.05, typ, 1.050, -40, 0, 0, 3.089, 3.089, , 0.1212, 100
   1.05, typ, 1.050, 25, 0, 0, 3.651, 3.651, , 0.2926, 100
   1.05, typ, 1.050, 125, 0, 0, 4.751, 4.611, , 6.617, 99.99
   1.05, slow, 0.945, -40, 0, 0, 2.436, 2.374, 0, 0.01705, 100
   1.05, slow, 0.945, 25, 0, 0, 2.863, 2.785, 0, 0.03217, 100
   1.05, slow, 0.945, 125, 0, 0, 3.518, 3.463, 0, 0.9033, 100
   1.10, typ, 1.100, -40, 0, 0, 3.167, 3.089, , 0.1212, 100
   1.10, typ, 1.100, 25, 0, 0, 3.75, 3.651, , 0.2926, 100
   1.10, typ, 1.100, 125, 0, 0, 4.751, 4.751, , 6.617, 99.99
   1.10, slow, 0.990, -40, 0, 0, 2.468, 2.436, 0, 0.01705, 100
   1.10, slow, 0.990, 25, 0, 0, 2.904, 2.823, 0, 0.03217, 100
   1.10, slow, 0.990, 125, 0, 0, 3.575, 3.519, 0, 0.9033, 100
   1.15, typ, 1.150, -40, 0, 0, 3.167, 3.167, , 0.1212, 100
   1.15, typ, 1.150, 25, 0, 0, 3.75, 3.75, , 0.2926, 100
   1.15, typ, 1.150, 125, 0, 0, 4.751, 4.751, , 6.617, 99.99
   1.15, slow, 1.035, -40, 0, 0, 2.501, 2.468, 0, 0.01705, 100
   1.15, slow, 1.035, 25, 0, 0, 2.904, 2.863, 0, 0.03217, 100
   1.15, slow, 1.035, 125, 0, 0, 3.575, 3.575, 0, 0.9033, 100

Run with the lcfff bench
------------------------

A second run took the candidates 0.80, 0.85 and 0.90 V with the lcfff bench and the present lcfff_hold bench, as ``uccelldecks sweep --candidates 0.80,0.85,0.90 --workers 3`` at commit e25345f, in 1348 s of wall time. Its lcfff_capture, lcfff_write and static_lcfff figures equal those of the table above. No candidate passed every row of uc_lcfff_x1.

.. list-table:: uc_lcfff_x1 at the points where the lcfff bench and pulse_hold are judged
   :header-rows: 1
   :widths: 10 12 12 14 14 14 12 12

   * - v (V)
     - corner
     - temp (C)
     - dq_ps
     - fmax_mhz
     - energy_fj
     - leak_nw
     - lcfff_hold errors
   * - 0.80
     - typ
     - 25
     - 486.44
     - 631.93
     - 110.03
     - 0.56434
     -
   * - 0.80
     - slow
     - 125
     - 805.86
     - 401.46
     - 87.959
     - 2.2798
     - 0
   * - 0.85
     - typ
     - 25
     - 464.02
     - 637.7
     - 110.58
     - 0.5663
     -
   * - 0.85
     - slow
     - 125
     - 748.37
     - 404.35
     - 88.415
     - 2.2934
     - 8
   * - 0.90
     - typ
     - 25
     - 448.62
     - 637.7
     - 111.16
     - 0.56841
     -
   * - 0.90
     - slow
     - 125
     - 719.34
     - 407.23
     - 88.89
     - 2.3079
     - 16

At 0.80 V the row lcfff_dq fails at slow and 125 C by 5.86 ps against its 800 ps. From 0.85 V the row pulse_hold fails at slow and 125 C, and lcfff_hold counted no error at -40 and 25 C at any of the three. A higher VDDL writes the flop faster, so the tail of the pulse writes the D that changes 560 ps after the edge. The write margins leave room for a shorter pulse there, since write_margin_low_vddl at slow and -40 C is 1.357 at 0.80 V, 1.735 at 0.85 V and 2.016 at 0.90 V against its 1.25.

The typical VDDL
----------------

The typical VDDL is not chosen yet, and signoff/uccelldecks.toml keeps its provisional 0.80 V typical and 0.72 V slow. uc_lcfff_x1 with the present generator passes no candidate, and uc_lcsa_x1 with its lcsa_capture, lcsa and static_lcsa benches is not built. The sweep is run again from 0.60 to 1.15 V once both are settled, and its result then gives the typical VDDL and its slow value.
