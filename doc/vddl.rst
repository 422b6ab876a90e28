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
