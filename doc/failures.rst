Design failures
===============

Each entry is a failure met while the lane was designed, with its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Block
     - Failure and cause
     - Fix
   * - channel
     - The channel deck aborted, because ngspice knows no ``pi`` in parameter expressions without a
       compatibility mode.
     - The constant is written out.
   * - termination
     - The bench printed no figures, because ``meas ... find at=`` fails with "out of interval" on a one-point
       ``.ac`` sweep.
     - The values are printed with ``echo`` from the one point.
   * - channel
     - The first ladder rolled off far too fast above 5 GHz (-59 dB at 15 GHz). The loss branches' extra
       inductance and capacitance at low frequency pulled each section's cut-off down to about 13 GHz.
     - Base L and C were cut to 0.8 and 0.6 of nominal, and the ladder shortened to 16 sections of 0.15 ns.
