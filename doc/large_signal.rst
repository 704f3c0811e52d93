=======================
Large-signal benches
=======================

1. Power sweep
==============

``benches/pcomp.sp`` drives the core through the same baluns, DC blocks
and bias as the ``sp`` bench, from a sine source (the EMF) behind an
explicit 50 ohm resistor into a 50 ohm load. The source starts at the EMF
that gives -20 dBm at the output, taken from one ``ac`` run of the
small-signal gain, and rises in steps of 1 dB until 3 dB past the
input-referred 1 dB point, at most 40 steps. Each step starts from a fresh
operating point and runs 8 carrier periods to settle and 2 periods of
window at 32 points a period. The fundamentals of the output and of the
EMF are taken over the window by a trapezoidal sum over whole periods.

The sweep runs twice, with the linearizer at the chosen code and at
code 0 (gate at ``vss``). ``benches/pcomp_post.tcl`` prints the figures
below from the two sweeps, with the arithmetic in ``tcl/putsizer/pcomp.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``op1db_dbm``
     - Output power at the input-referred 1 dB point, interpolated between
       steps, at the chosen code
   * - ``ampm_peak_deg``
     - Largest phase change of the output against the EMF, relative to the
       first step, up to the 1 dB point, at the chosen code
   * - ``idd_p1db_ma``
     - Average supply current at the 1 dB point, every bias current
       included
   * - ``lv_vds_peak_v``
     - Largest of ``|v(xp)|``, ``|v(xn)|`` and ``|v(xp) - v(xn)|`` over the
       steps up to 3 dB past the 1 dB point, both codes
   * - ``hv_vds_peak_v``
     - Largest of ``|v(outp) - v(xp)|`` and ``|v(outn) - v(xn)|`` over the
       same steps
   * - ``lin_op1db_gain_db``
     - OP1dB at the chosen code less OP1dB at code 0

Gain and phase are referred to the EMF, never to the input node, because
the input node moves with S11 as the gate capacitance changes with drive.
A stop in the middle of a sweep or a sweep that never compresses by 1 dB
is an error. The settings above read OP1dB 0.08 dB low and AM-PM 0.05 deg
off against 20 settle periods, 4 window periods, 64 points and 0.5 dB
steps on the extracted core at ss_hot, at a seventh of the CPU time.

2. Two tones
============

``benches/imd3.sp`` drives the same circuit with two equal tones at
f0 - 5 MHz and f0 + 5 MHz behind the 50 ohm source. The drive is set from
the small-signal gain of an ``ac`` run at both tones and corrected in up to
three passes until each tone is within 0.05 dB of 0 dBm at the output. The
tones and both third-order products lie on a 5 MHz grid (369, 371, 367 and
373 times 5 MHz), so a 200 ns window holds whole periods of all four. The
transient runs at a 20 ps step after 20 ns of settling. ``imd3_dbc`` is
the worse product against the mean tone level. A 5 ps step read the
figure 0.12 dB lower at tt on the extracted core.

3. Cross-checks
===============

Each method runs once on behavioural networks of known answer through the
bench's own source, load, bias and control script, in ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Check
     - Network
     - Agreement
   * - OP1dB (``pcomp-7.1``)
     - tanh limiter, 1 dB point from its exact fundamental
     - within 0.06 dB
   * - AM-PM sign (``pcomp-7.4``)
     - phase lag growing with drive by a known amount
     - -6.90 deg against -6.83 deg
   * - EMF reference (``pcomp-7.5``)
     - input capacitance growing with drive
     - -5.12 deg against -5.10 deg, and -0.006 deg if taken at the input
       node
   * - Vds peak (``pcomp-7.2``)
     - sines of known amplitude on a known bias
     - 0.900 V and 2.099 V against 0.9 V and 2.1 V
   * - IMD3 (``imd3-4.1``)
     - cubic source a1 = 10, a3 = -50
     - each phasor within 1 % of the closed form (about 0.4 %)

Each catches a factor of 2, a swapped sign or a swapped edge.

4. Figures
==========

The figures below come from the whole ``signoff run signoff/driver.toml``
of the fresh-clone ``.ci/run`` at the commit that added the load sweep, on
the extracted netlist, with the linearizer at its kept code (10 um, code
15). The whole run took 30 core-minutes. In single-corner ``signoff sim``
runs on the extracted core the power sweep took about 75 s of CPU time a
corner for each sweep and the two-tone bench about 330 s a corner.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Row
   * - ``op1db_dbm``
     - 8.40
     - 7.52
     - 9.22
     - at least 6 dBm
   * - ``ampm_peak_deg``
     - 2.49
     - 2.31
     - 2.74
     - at most 5 deg
   * - ``idd_p1db_ma``
     - 19.01
     - 15.82
     - 22.69
     - at most 25 mA
   * - ``lv_vds_peak_v``
     - 0.681
     - 0.697
     - 0.680
     - at most 1.5 V
   * - ``hv_vds_peak_v``
     - 2.647
     - 2.388
     - 2.894
     - at most 3.3 V
   * - ``imd3_dbc``
     - -39.03
     - -35.71
     - -42.06
     - at most -30 dBc (stretch)
   * - ``lin_op1db_gain_db``
     - -0.64
     - -0.60
     - -0.56
     - at least 1 dB (stretch)

The linearizer at its kept code lowers AM-PM and costs some OP1dB, so the
stretch row on the OP1dB gain is missed at every corner. No width and code
of the linearizer sweep raises OP1dB above that of code 0 (Linearizer
sweep). The Vds rows cover the core's devices only. The bias block's
devices and the power-down transient come with the drawn bias block.
