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

The driver is rated for input drive up to the input-referred 1 dB point,
where the supply row is held. The Vds rows are held up to 3 dB past that
point, and a stronger drive lies outside the rating.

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
     - Largest of ``|v(xp)|``, ``|v(xn)|``, ``|v(xp) - v(xn)|``,
       ``|v(vbcs)|``, ``|v(sd)|`` and ``|v(xl)|`` over the steps up to 3 dB
       past the 1 dB point, both codes
   * - ``hv_vds_peak_v``
     - Largest of ``|v(outp) - v(xp)|`` and ``|v(outn) - v(xn)|`` over the
       same steps
   * - ``lin_op1db_gain_db``
     - OP1dB at the chosen code less OP1dB at code 0

The thin-oxide devices of the bias block all have their source on ``vss``,
so their Vds is the level of their drain: ``vbcs`` for the diode
``XMdiode``, ``sd`` for the replica's sink ``XMsink`` and ``xl`` for the
replica's foot ``XMrep``. The cold FET sits at Vds = 0 between ``xp`` and
``xn``, and its gate-to-channel voltage is not a Vds. Every thick-oxide
device of the bias block lies between ``vdd`` or ``vddb`` and ``vss``, so it
sees at most the supply and is not probed. The inner nets are probed by
their schematic names, which the extracted netlist keeps where the layout
matches the schematic. Under a layout fault only the nets labelled in the
top cell keep their names, and a probe of a missing net stops the run.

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
bench's own source, load, core instance, pin sources and control script, in
``make test``. The network is a behavioural ``driver_core`` with the cell's
ports, which decodes its codes from the pins, and ideal baluns stand in for
the bench's.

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
   * - Vds peak of the bias block (``pcomp-7.7``)
     - each of ``vbcs``, ``sd`` and ``xl`` in turn above the core's nets
     - within 1 mV of its level
   * - Supply current (``idd-1.1``, ``idd-1.2``)
     - a self-biased stand-in reference with and without a start term
     - 15.59 mA against 15.59 mA, and below 1 uA at rest
   * - IMD3 (``imd3-4.1``)
     - cubic source a1 = 10, a3 = -50
     - each phasor within 1 % of the closed form (about 0.4 %)

Each catches a factor of 2, a swapped sign or a swapped edge.

4. Figures
==========

The figures below come from ``signoff run signoff/driver.toml`` on the
build of the commit that holds this page, on the extracted ``driver_core``
with the bias block and the linearizer DAC at their chosen codes (cas 3,
lin 15, cold FET 10 um). Extracted with Magic's resistance and
capacitance, the top cell holds 714 transistor fingers and 9251 wire
resistors, against 233 fingers for the RF core alone, and one run of both
power sweeps took 11 to 15 minutes of CPU time a corner, against 75 s a
sweep before the bias block was drawn. With 5 um pmos fingers in the bias
block (1070 fingers) it took about 20 minutes.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Row
   * - ``op1db_dbm``
     - 8.47
     - 7.65
     - 9.18
     - at least 6 dBm
   * - ``ampm_peak_deg``
     - 2.55
     - 2.66
     - 2.47
     - at most 5 deg
   * - ``idd_p1db_ma``
     - 19.39
     - 15.99
     - 23.37
     - at most 25 mA
   * - ``lv_vds_peak_v``
     - 0.799
     - 0.805
     - 0.800
     - at most 1.5 V
   * - ``hv_vds_peak_v``
     - 2.656
     - 2.396
     - 2.907
     - at most 3.3 V
   * - ``imd3_dbc``
     - -39.41
     - -35.94
     - -42.16
     - at most -30 dBc (stretch)
   * - ``lin_op1db_gain_db``
     - -0.64
     - -0.58
     - -0.65
     - at least 1 dB (stretch)

The linearizer at its kept code lowers AM-PM and costs some OP1dB, so the
stretch row on the OP1dB gain is missed at every corner. No width and code
of the linearizer sweep raises OP1dB above that of code 0 (Linearizer
sweep). The Vds rows cover the core's devices and the thin-oxide devices of
the bias block in the enabled sweep. The power-down transient comes with
the ``pd`` bench.

5. Quiescent supply
===================

``benches/idd.sp`` runs the core enabled at the tool's codes with no RF
drive. The inputs rest at the core's own bias with a 20 pF bench capacitor
to ground each, and the drains are fed from ``vdd`` through ideal 1 uH
chokes. The supply rises from 0 V to the corner's value in 2 us, with the
enable and code pins following it, and the transient runs 500 steps of
20 ns. ``idd_ma`` is the average supply current over the last 50 steps,
and ``interstage_v`` is printed twice, for ``xp`` and ``xn``, averaged over
the same window. The run stops with an error if the averages of the last
two windows of 50 steps differ by more than 1 % and 1 uA, so a current that
is still moving is never reported. With KLU the run took 37 s of CPU time
on the extracted core at ss_hot.

Every reference is at zero current when the supply is at 0 V, so a
reference that can rest there stays there and reads near 0 mA, where an
operating point at the full supply could land in its enabled state. The
kept reference has no such state. It is a resistor-fed mirror, ``XRref``
from ``vddb`` into the diode ``XMdiode``, whose only operating point with
``en`` set carries (vddb - Vgs) / R, and it has no start-up device. A copy
with a start-up device removed therefore cannot be made, and no such fault
is run. The ramp's ability to see a reference at rest is shown instead on
the stand-in of ``idd-1.2``.

The figures on the extracted ``driver_core``, from the same run as
section 4, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Row
   * - ``idd_ma``
     - 18.08
     - 14.72
     - 22.12
     - at most 25 mA
   * - ``interstage_v``
     - 0.477
     - 0.475
     - 0.481
     - none
