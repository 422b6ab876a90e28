VDDL
====

The library's corners take the typical VDDL from a sweep of the extracted uc_lcfff_x1, driven by uc_pgen2_x1, and of the extracted uc_lcsa_x1. The slow corner's VDDL is 0.9 of the typical one, as the architecture's section Corners and VDDL sets it. This document gives the method, the sweep's table and the result. The typical VDDL is 0.85 V and the slow corner's is 0.765 V, and the corners of signoff/uccelldecks.toml take them.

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

The sweep
---------

The figures come from one run of ``uccelldecks sweep --workers 6``, the command that ``make sweep`` runs, at commit a2ef8f8, which extracted the cells with signoff 1.6c and simulated them with ngspice-45. It ran 444 points over the twelve candidates in 6039 s of wall time. The tables are the run's build/sweep/table.rst as the command wrote it. A blank entry is a point that no row judges and the sweep does not run there, and ``failed`` is a run that stopped.

The report's own first line named commit 5d81d45, where the run ended. It started at commit a2ef8f8, and the commits between changed only documents, the pending list, one test and the corners' VDDL, none of which the sweep reads.

.. csv-table:: uc_lcfff_x1, extracted
   :header: "v (V)", corner, "VDDL (V)", "temp (C)", errors, "errors, VDDL 50 mV low", write_margin, "write_margin, VDDL 50 mV low", "lcfff_hold errors", "VDDH static (nA)", "least X (% of VDDH)", dq_ps, energy_fj, fmax_mhz, leak_nw

   0.60, typ, 0.600, -40, 64, 68, 0.8346, 0.1323, , 0.1213, 100, , , , 
   0.60, typ, 0.600, 25, 0, 64, 1.372, 0.6149, , 0.2928, 100, failed, failed, failed, failed
   0.60, typ, 0.600, 125, 0, 0, 2.069, 1.317, , 6.615, 100, , , , 
   0.60, slow, 0.540, -40, 93, 78, failed, failed, 32, 0.01707, 100, , , , 
   0.60, slow, 0.540, 25, 68, 93, failed, failed, 32, 0.03221, 100, , , , 
   0.60, slow, 0.540, 125, 0, 68, 1.214, 0.476, 16, 0.9034, 100, failed, failed, failed, failed
   0.65, typ, 0.650, -40, 0, 64, 1.407, 0.8346, , 0.1213, 100, , , , 
   0.65, typ, 0.650, 25, 0, 0, 1.949, 1.372, , 0.2928, 100, failed, failed, failed, failed
   0.65, typ, 0.650, 125, 0, 0, 2.746, 2.069, , 6.615, 100, , , , 
   0.65, slow, 0.585, -40, 68, 71, failed, failed, 32, 0.01707, 100, , , , 
   0.65, slow, 0.585, 25, 59, 68, 0.9796, 0.3523, 32, 0.0322, 100, , , , 
   0.65, slow, 0.585, 125, 0, 0, 1.7, 1.135, 8, 0.9034, 100, failed, failed, failed, failed
   0.70, typ, 0.700, -40, 0, 0, 1.795, 1.407, , 0.1213, 100, , , , 
   0.70, typ, 0.700, 25, 0, 0, 2.326, 1.949, , 0.2927, 100, failed, failed, failed, failed
   0.70, typ, 0.700, 125, 0, 0, 3.13, 2.746, , 6.615, 100, , , , 
   0.70, slow, 0.630, -40, 64, 68, 0.8324, 0.3437, 32, 0.01707, 100, , , , 
   0.70, slow, 0.630, 25, 0, 64, 1.353, 0.9283, 8, 0.03219, 100, , , , 
   0.70, slow, 0.630, 125, 0, 0, 2.067, 1.656, 0, 0.9034, 100, failed, failed, failed, failed
   0.75, typ, 0.750, -40, 0, 0, 2.101, 1.795, , 0.1212, 100, , , , 
   0.75, typ, 0.750, 25, 0, 0, 2.63, 2.326, , 0.2927, 100, 533.3, 108, 629, 0.5441
   0.75, typ, 0.750, 125, 0, 0, 3.365, 3.13, , 6.615, 99.99, , , , 
   0.75, slow, 0.675, -40, 0, 64, 1.238, 0.7811, 8, 0.01706, 100, , , , 
   0.75, slow, 0.675, 25, 0, 0, 1.719, 1.313, 0, 0.03219, 100, , , , 
   0.75, slow, 0.675, 125, 0, 0, 2.375, 2.024, 0, 0.9034, 100, failed, failed, failed, failed
   0.80, typ, 0.800, -40, 0, 0, 2.32, 2.101, , 0.1212, 100, , , , 
   0.80, typ, 0.800, 25, 0, 0, 2.814, 2.63, , 0.2927, 100, 485.8, 108.6, 634.8, 0.5459
   0.80, typ, 0.800, 125, 0, 0, 3.543, 3.365, , 6.616, 99.99, , , , 
   0.80, slow, 0.720, -40, 0, 0, 1.581, 1.193, 0, 0.01706, 100, , , , 
   0.80, slow, 0.720, 25, 0, 0, 2.009, 1.686, 0, 0.03219, 100, , , , 
   0.80, slow, 0.720, 125, 0, 0, 2.6, 2.346, 0, 0.9034, 100, 805, 86.85, 404.4, 2.159
   0.85, typ, 0.850, -40, 0, 0, 2.476, 2.32, , 0.1212, 100, , , , 
   0.85, typ, 0.850, 25, 0, 0, 2.952, 2.814, , 0.2927, 100, 463.5, 109.2, 640.6, 0.5478
   0.85, typ, 0.850, 125, 0, 0, 3.74, 3.543, , 6.616, 99.99, , , , 
   0.85, slow, 0.765, -40, 0, 0, 1.825, 1.551, 0, 0.01706, 100, , , , 
   0.85, slow, 0.765, 25, 0, 0, 2.208, 1.965, 0, 0.03218, 100, , , , 
   0.85, slow, 0.765, 125, 0, 0, 2.749, 2.566, 0, 0.9033, 100, 747.8, 87.33, 407.2, 2.173
   0.90, typ, 0.900, -40, 0, 0, 2.591, 2.476, , 0.1212, 100, , , , 
   0.90, typ, 0.900, 25, 0, 0, 3.026, 2.952, , 0.2926, 100, 448.4, 109.7, 640.6, 0.55
   0.90, typ, 0.900, 125, 0, 0, 3.847, 3.74, , 6.617, 99.99, , , , 
   0.90, slow, 0.810, -40, 0, 0, 1.978, 1.805, 0, 0.01706, 100, , , , 
   0.90, slow, 0.810, 25, 0, 0, 2.324, 2.182, 0, 0.03218, 100, , , , 
   0.90, slow, 0.810, 125, 0, 0, 2.873, 2.749, 0, 0.9033, 100, 719, 87.83, 410.1, 2.187
   0.95, typ, 0.950, -40, 0, 0, 2.653, 2.591, , 0.1212, 100, , , , 
   0.95, typ, 0.950, 25, 0, 0, 3.104, 3.026, , 0.2926, 100, 437.5, 110.4, 643.5, 0.5522
   0.95, typ, 0.950, 125, 0, 0, 3.961, 3.847, , 6.617, 99.99, , , , 
   0.95, slow, 0.855, -40, 0, 0, 2.077, 1.955, 0, 0.01706, 100, , , , 
   0.95, slow, 0.855, 25, 0, 0, 2.418, 2.324, 0, 0.03218, 100, , , , 
   0.95, slow, 0.855, 125, 0, 0, 2.962, 2.83, 0, 0.9033, 100, 698.9, 88.34, 410.1, 2.203
   1.00, typ, 1.000, -40, 0, 0, 2.718, 2.653, , 0.1212, 100, , , , 
   1.00, typ, 1.000, 25, 0, 0, 3.186, 3.104, , 0.2926, 100, 429.9, 111, 643.5, 0.5546
   1.00, typ, 1.000, 125, 0, 0, 3.961, 3.961, , 6.617, 99.99, , , , 
   1.00, slow, 0.900, -40, 0, 0, 2.131, 2.051, 0, 0.01706, 100, , , , 
   1.00, slow, 0.900, 25, 0, 0, 2.486, 2.418, 0, 0.03218, 100, , , , 
   1.00, slow, 0.900, 125, 0, 0, 3.008, 2.917, 0, 0.9033, 100, 684.5, 88.86, 410.1, 2.219
   1.05, typ, 1.050, -40, 0, 0, 2.718, 2.718, , 0.1212, 100, , , , 
   1.05, typ, 1.050, 25, 0, 0, 3.186, 3.186, , 0.2926, 100, 423.9, 111.7, 643.5, 0.5572
   1.05, typ, 1.050, 125, 0, 0, 4.081, 3.961, , 6.617, 99.99, , , , 
   1.05, slow, 0.945, -40, 0, 0, 2.187, 2.131, 0, 0.01705, 100, , , , 
   1.05, slow, 0.945, 25, 0, 0, 2.521, 2.451, 0, 0.03217, 100, , , , 
   1.05, slow, 0.945, 125, 0, 0, 3.056, 3.008, 0, 0.9033, 100, 674.1, 89.41, 413, 2.235
   1.10, typ, 1.100, -40, 0, 0, 2.786, 2.718, , 0.1212, 100, , , , 
   1.10, typ, 1.100, 25, 0, 0, 3.272, 3.186, , 0.2926, 100, 419.4, 112.4, 643.5, 0.56
   1.10, typ, 1.100, 125, 0, 0, 4.081, 4.081, , 6.617, 99.99, , , , 
   1.10, slow, 0.990, -40, 0, 0, 2.216, 2.187, 0, 0.01705, 100, , , , 
   1.10, slow, 0.990, 25, 0, 0, 2.557, 2.521, 0, 0.03217, 100, , , , 
   1.10, slow, 0.990, 125, 0, 0, 3.105, 3.056, 0, 0.9033, 100, 666, 89.97, 413, 2.253
   1.15, typ, 1.150, -40, 0, 0, 2.786, 2.786, , 0.1212, 100, , , , 
   1.15, typ, 1.150, 25, 0, 0, 3.272, 3.272, , 0.2926, 100, 415.9, 113.1, 646.3, 0.5629
   1.15, typ, 1.150, 125, 0, 0, 4.081, 4.081, , 6.617, 99.99, , , , 
   1.15, slow, 1.035, -40, 0, 0, 2.246, 2.216, 0, 0.01705, 100, , , , 
   1.15, slow, 1.035, 25, 0, 0, 2.594, 2.557, 0, 0.03217, 100, , , , 
   1.15, slow, 1.035, 125, 0, 0, 3.105, 3.105, 0, 0.9033, 100, 659.6, 90.55, 413, 2.272

.. csv-table:: uc_lcsa_x1, extracted
   :header: "v (V)", corner, "VDDL (V)", "temp (C)", errors, "VDDH static (nA)", dq_ps, energy_fj, leak_nw

   0.60, typ, 0.600, -40, 0, 0.1106, , , 
   0.60, typ, 0.600, 25, 0, 0.3309, failed, failed, failed
   0.60, typ, 0.600, 125, 0, 11.02, , , 
   0.60, slow, 0.540, -40, 34, 0.03272, , , 
   0.60, slow, 0.540, 25, 34, 0.03047, , , 
   0.60, slow, 0.540, 125, 0, 1.371, failed, failed, failed
   0.65, typ, 0.650, -40, 0, 0.1106, , , 
   0.65, typ, 0.650, 25, 0, 0.3309, failed, failed, failed
   0.65, typ, 0.650, 125, 0, 11.02, , , 
   0.65, slow, 0.585, -40, 34, 0.01543, , , 
   0.65, slow, 0.585, 25, 0, 0.03047, , , 
   0.65, slow, 0.585, 125, 0, 1.371, failed, failed, failed
   0.70, typ, 0.700, -40, 0, 0.1106, , , 
   0.70, typ, 0.700, 25, 0, 0.3309, 830, 79.81, 0.2832
   0.70, typ, 0.700, 125, 0, 11.02, , , 
   0.70, slow, 0.630, -40, 0, 0.01543, , , 
   0.70, slow, 0.630, 25, 0, 0.03047, , , 
   0.70, slow, 0.630, 125, 0, 1.371, failed, failed, failed
   0.75, typ, 0.750, -40, 0, 0.1106, , , 
   0.75, typ, 0.750, 25, 0, 0.3309, 684.4, 81.12, 0.2878
   0.75, typ, 0.750, 125, 0, 11.02, , , 
   0.75, slow, 0.675, -40, 0, 0.01543, , , 
   0.75, slow, 0.675, 25, 0, 0.03047, , , 
   0.75, slow, 0.675, 125, 0, 1.371, failed, failed, failed
   0.80, typ, 0.800, -40, 0, 0.1106, , , 
   0.80, typ, 0.800, 25, 0, 0.3309, 600.8, 82.75, 0.2932
   0.80, typ, 0.800, 125, 0, 11.02, , , 
   0.80, slow, 0.720, -40, 0, 0.01543, , , 
   0.80, slow, 0.720, 25, 0, 0.03047, , , 
   0.80, slow, 0.720, 125, 0, 1.371, 1051, 65.69, 1.566
   0.85, typ, 0.850, -40, 0, 0.1106, , , 
   0.85, typ, 0.850, 25, 0, 0.3309, 546.2, 84.56, 0.2997
   0.85, typ, 0.850, 125, 0, 11.02, , , 
   0.85, slow, 0.765, -40, 0, 0.01543, , , 
   0.85, slow, 0.765, 25, 0, 0.03047, , , 
   0.85, slow, 0.765, 125, 0, 1.371, 934.2, 67.18, 1.587
   0.90, typ, 0.900, -40, 0, 0.1106, , , 
   0.90, typ, 0.900, 25, 0, 0.3309, 505.5, 86.54, 0.3077
   0.90, typ, 0.900, 125, 0, 11.02, , , 
   0.90, slow, 0.810, -40, 0, 0.01543, , , 
   0.90, slow, 0.810, 25, 0, 0.03047, , , 
   0.90, slow, 0.810, 125, 0, 1.371, 854, 68.76, 1.609
   0.95, typ, 0.950, -40, 0, 0.1106, , , 
   0.95, typ, 0.950, 25, 0, 0.3309, 476.4, 88.57, 0.3176
   0.95, typ, 0.950, 125, 0, 11.02, , , 
   0.95, slow, 0.855, -40, 0, 0.01543, , , 
   0.95, slow, 0.855, 25, 0, 0.03047, , , 
   0.95, slow, 0.855, 125, 0, 1.371, 799.8, 70.45, 1.633
   1.00, typ, 1.000, -40, 0, 0.1106, , , 
   1.00, typ, 1.000, 25, 0, 0.3309, 454.9, 90.78, 0.3301
   1.00, typ, 1.000, 125, 0, 11.02, , , 
   1.00, slow, 0.900, -40, 0, 0.01543, , , 
   1.00, slow, 0.900, 25, 0, 0.03047, , , 
   1.00, slow, 0.900, 125, 0, 1.371, 760, 72.18, 1.657
   1.05, typ, 1.050, -40, 0, 0.1106, , , 
   1.05, typ, 1.050, 25, 0, 0.3309, 439.1, 92.89, 0.346
   1.05, typ, 1.050, 125, 0, 11.02, , , 
   1.05, slow, 0.945, -40, 0, 0.01543, , , 
   1.05, slow, 0.945, 25, 0, 0.03047, , , 
   1.05, slow, 0.945, 125, 0, 1.374, 730.4, 73.98, 1.682
   1.10, typ, 1.100, -40, 0, 0.1106, , , 
   1.10, typ, 1.100, 25, 0, 0.3309, 426.8, 95.52, 0.3664
   1.10, typ, 1.100, 125, 0, 11.02, , , 
   1.10, slow, 0.990, -40, 0, 0.01543, , , 
   1.10, slow, 0.990, 25, 0, 0.03047, , , 
   1.10, slow, 0.990, 125, 0, 1.381, 706.7, 75.83, 1.709
   1.15, typ, 1.150, -40, 0, 0.1106, , , 
   1.15, typ, 1.150, 25, 0, 0.3309, 416.9, 97.75, 0.3925
   1.15, typ, 1.150, 125, 0, 11.02, , , 
   1.15, slow, 1.035, -40, 0, 0.01543, , , 
   1.15, slow, 1.035, 25, 0, 0.03047, , , 
   1.15, slow, 1.035, 125, 0, 1.387, 689.2, 77.8, 1.737

.. list-table:: Verdict of each candidate
   :header-rows: 1

   * - v (V)
     - verdict
     - first reasons
   * - 0.60
     - fails
     - lcfff_errors at typ and -40 C: 64, not at most 0; lcfff_errors at slow and -40 C: 93, not at most 0, and 16 more
   * - 0.65
     - fails
     - lcfff_errors at slow and -40 C: 68, not at most 0; lcfff_errors at slow and 25 C: 59, not at most 0, and 11 more
   * - 0.70
     - fails
     - lcfff_errors at slow and -40 C: 64, not at most 0; lcfff_errors_low_vddl at slow and -40 C: 68, not at most 0, and 6 more
   * - 0.75
     - fails
     - lcfff_errors_low_vddl at slow and -40 C: 64, not at most 0; pulse_hold at slow and -40 C: 8, not at most 0, and 2 more
   * - 0.80
     - fails
     - write_margin_low_vddl at slow and -40 C: 1.1931, not at least 1.25; lcfff_dq at slow and 125 C: 804.97, not at most 800
   * - 0.85
     - passes
     -
   * - 0.90
     - passes
     -
   * - 0.95
     - passes
     -
   * - 1.00
     - passes
     -
   * - 1.05
     - passes
     -
   * - 1.10
     - passes
     -
   * - 1.15
     - passes
     -

Below 0.85 V every candidate fails a row of uc_lcfff_x1. At 0.80 V write_margin_low_vddl at slow and -40 C is 1.1931 against its 1.25, and lcfff_dq at slow and 125 C is 804.97 ps against its 800 ps. From 0.60 to 0.75 V the captures, the write margins and pulse_hold fail at slow. uc_lcsa_x1 captures without error at typ at every candidate and at slow from 0.70 V.

The lcsa bench stopped at slow and 125 C from 0.60 to 0.75 V and at typ and 25 C at 0.60 and 0.65 V, because its least D-to-Q there lies past the late end of its search window as the level shifter slows with VDDL. Those candidates fail rows of uc_lcfff_x1, so the stops do not move the pick, but the window is a weakness of the bench below 0.80 V.

The VDDH static current hardly depends on VDDL. For each cell, corner and temperature it varies by less than 1% over the candidates, so the figure is the cells' VDDH leakage and shows no path from VDDH that a VDDL-swing gate leaves open. The one exception is uc_lcsa_x1 at slow, -40 C and 0.60 V, VDDL 0.54 V, with 0.033 nA against 0.015 nA at the other candidates. In the flop storing a 0, X stays above 99.98% of VDDH over the 2 us at every point, so X does not droop at the upper end of the range.

Earlier runs
------------

Two earlier runs led to the present generator. A run of ``make sweep`` on a clean clone of commit 5897283, before the lcfff and lcsa benches existed, found every point of lcfff_capture, lcfff_write and lcfff_hold passing from 0.80 V. Its lcfff_hold bench drove CLK with the edges of sg13g2_inv_4 and toggled D at every edge. With the present lcfff_hold bench and the lcfff bench, ``uccelldecks sweep --candidates 0.80,0.85,0.90 --workers 3`` at commit e25345f, with the generator's middle inverters at 0.36 um, found no candidate that uc_lcfff_x1 passes. lcfff_dq failed at 0.80 V with 805.86 ps, and pulse_hold failed at slow and 125 C from 0.85 V with 8 and 16 wrong captures at 0.85 and 0.90 V, because a higher VDDL writes the flop faster and the tail of the pulse then writes a D that changes 560 ps after the edge. The middle inverters therefore took 0.30 um channels, which end the pulse about 60 ps earlier at slow and 125 C. The library document gives the generator's figures under The pulse generator.

The typical VDDL
----------------

The typical VDDL is 0.85 V, 0.71 of VDDH, and the slow corner's VDDL is 0.765 V. It is the lowest candidate at which every row of the rule holds at every point of the run above. It lies above the architecture's aim of two thirds of VDDH because at 0.80 V the flop's D-to-Q at slow and 125 C misses its row with either generator, and the pulse that would write with margin at 0.80 V ends too late for pulse_hold once VDDL rises.

At 0.85 V the rows nearest their limits are lcfff_fmax at slow and 125 C, 407.23 MHz against at least 400 MHz, and write_margin_low_vddl at slow and -40 C, 1.5514 against at least 1.25. lcfff_dq is 747.82 ps against 800 ps and lcsa_dq 934.21 ps against 1200 ps, both at slow and 125 C. The project's rows on the write of the extracted cell and on its keepers, which the rule does not name, run at the new corners in the signoff run and are not part of the pick.
