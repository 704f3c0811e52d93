=============================
putsizer design review record
=============================

1. Scope
========

This record holds the faults that were found in the plan of the driver
before design work, each with the case that showed it, its severity, the
fix and the test or run that covers it. The first review (R1 to R10) was
made on the plan alone. The second (S1 to S4) came from reading the plan and
the specification, and was checked against the design as it stood when the
RF core and its ``sp`` bench were built. The third (D1 to D6) holds the
findings on the change of the sizing method to a cascode sized from
headroom.

Where the covering test or row belongs to a block that is not built yet, the
table says so, and the item stays on ``signoff/pending``.

2. First review
===============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A resistor-fed mirror spread the CS current from 7.3 mA (ss_hot) to
       11.2 mA (ff_cold). Sized for tt, the pair drew about 27 mA at
       ff_cold and fell short of the 6 dBm current at ss_hot.
     - high
     - The load and current sweep holds the current rows at ff_cold and
       OP1dB at ss_hot in one pass, and two other references are compared
       on the spread before the bias block is drawn.
     - ``putsizer loadsweep`` keeps the point of highest OP1dB at ss_hot
       that meets OP1dB and 25 mA at ff_cold (Sizing of the driver,
       section 1). ``pcomp`` rows at every corner after extraction: OP1dB
       7.52 dBm at ss_hot and 22.69 mA at the OP1dB drive at ff_cold
       (Large-signal benches, section 4). The ``idd`` row comes with the bias
       block. The bias study keeps the resistor-fed mirror, with a ratio of
       1.555 over the 81-point grid (Bias reference study, section 2). See
       D7.
   * - R2
     - 11.1 mA a side at 180 ohm rose 16 % at compression, and with the
       reference and ladders the supply drew about 27 mA.
     - high
     - The current is budgeted at the OP1dB drive with every bias current
       included.
     - ``pcomp.idd_p1db_ma`` at every corner, every bias current of the
       bench's bias block included: 22.69 mA at ff_cold after extraction
       (Large-signal benches, section 4).
   * - R3
     - With ``en = 0`` the CS reference resistor kept 0.46 to 1.7 mA.
     - high
     - A thick-oxide switch opened by ``en`` is placed in series with every
       rppd path from ``vdd``.
     - ``pd.idd_off_ua`` at three temperatures. Not built yet. In the bias
       study every reference sits behind the switch, and its supply current
       with ``en`` cleared is taken at every grid point (Bias reference
       study, section 2).
   * - R4
     - Without overlap terms Cgs read 2.2 times low and fT 3.2 times high.
     - high
     - Every table capacitance includes its overlap terms, Cgg the
       gate-bulk overlap as well. The first neutralisation estimate already
       uses ``cgd + cgdol``.
     - ``char.test`` compares fT with the AC current gain, Cgs, Cgd, Cgg
       and Cdd with AC Y-parameters and gm with a finite difference, and
       shows that each tolerance rejects a factor of 2 and a dropped
       overlap term.
   * - R5
     - A fault patch on a value that the tool computes was re-sized away
       or did not apply.
     - high
     - Each patch acts on the writer after its choice. The CS width is
       halved after the bench match and bias are computed, and the
       neutralisation ratio is forced after it is chosen.
     - ``signoff`` faults ``cs_width_halved`` and
       ``neutralisation_twice_cgd``. The second is caught (least K 0.52
       after extraction). The first is not caught and stands as a listed
       miss, because the half-width pair still gave 15.04 dB at ss_hot
       against the 15 dB row (``signoff run signoff/driver.toml``).
   * - R6
     - A power-down bench that only loaded ``en = 0`` passed with a dead
       load strobe.
     - medium
     - One transient loads ``en = 1``, checks the enabled current, then
       loads ``en = 0``.
     - ``pd.idd_on_ma`` goal and ``pd.idd_off_ua``. Not built yet.
   * - R7
     - A 20 um cold FET conducted 2.23 mS at ss_hot and 0.26 mS at ff_cold
       at one gate voltage, so a code chosen at tt did not hold.
     - medium
     - The linearizer sweep runs at every corner, and ``vlin`` is referenced
       to the interstage level.
     - ``putsizer linearize`` runs 3 widths and 16 codes at all three
       corners and keeps 10 um at code 15 (Linearizer sweep). ``vlin``
       comes from the drawn linearizer DAC, a ladder on the replica's
       interstage node, in the sweep and in every bench (Linearizer DAC).
       ``pcomp.ampm_peak_deg`` after extraction of ``driver_core``: 2.66
       deg at ss_hot, the worst corner (Large-signal benches, section 4).
   * - R8
     - About 26 of 30 CI minutes ran in core-sized pools, about 108 minutes
       on 2 cores.
     - high
     - The budget is set in core-minutes, and CI prints the wall and CPU
       time of each step.
     - The timing lines of ``.ci/run``. With the RF core and the ``sp``
       bench, a whole CI run held to two cores (``taskset -c 0,1``) took
       71 s.
   * - R9
     - The neutralise and linearize steps needed a netlist that only the
       later write step made.
     - medium
     - The writers are library procedures (``::putsizer::writer``) that
       any step can call into its own folder.
     - ``writer-3.1`` to ``writer-3.5``. The calling steps are not built
       yet.
   * - R10
     - ``vcas`` from a ladder of VDD lost the interstage headroom at
       ss_hot.
     - medium
     - ``vcas`` comes from a replica stack trimmed by the 3-bit code.
     - Interstage level printed at every corner. The replica is simulated
       on the schematic in the bias study, which gives the interstage level
       of every code at every corner (Bias reference study, section 5), and
       is drawn into ``driver_core``. The ``idd`` bench prints the
       interstage level after a supply ramp at every corner.

3. Second review
================

The cases of the second review are listed below, with the check that was
run on each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - AM-PM taken against the input node voltage is not the phase of S21,
       because that node moves with S11 as the gate capacitance changes
       with drive.
     - high
     - The power sweep will reference gain and phase to the source EMF
       behind its 50 ohm resistor, and its cross-check will include a
       network whose input capacitance changes with drive.
     - ``pcomp`` refers gain and phase to the EMF. ``pcomp-7.5`` drives an
       input capacitance that grows with drive and reads -5.12 deg against
       -5.10 deg, and -0.006 deg if the phase were taken at the input node
       (Large-signal benches, section 3).
   * - S2
     - Thin-oxide devices of a beta-multiplier reference can hold full VDD
       in power-down, and the Vds rows only saw labelled nets in the
       enabled sweep.
     - high
     - Every drain and source node of the bias block will be labelled, and
       the Vds figures will also be taken over the ``pd`` transient.
     - ``pcomp`` takes the Vds rows over every device of the RF core and
       over the thin-oxide nodes of the bias block (``vbcs``, ``sd`` and
       ``xl``). Every thick-oxide device of the bias block sits between the
       supply and ``vss``. The ``pd`` transient comes with the serial
       register and is listed on ``signoff/pending``.
   * - S3
     - No bench enabled the driver a second time, so a start-up node that
       stays charged in power-down was not seen.
     - medium
     - The ``pd`` bench will load ``en = 1`` again after the off window, and
       the enabled-current goal will hold for both enabled windows.
     - ``pd`` bench. Not built yet.
   * - S4
     - Stability was measured at the default codes only, and linearizer
       code 0 removes the cold FET's loss.
     - medium
     - The ``sp`` bench repeats its 0.1 to 10 GHz sweep with ``vlin`` at
       ``vss`` (code 0, linearizer off) and at ``vdd`` (fully on), and
       prints the least K and largest delta of all three sweeps. On the
       schematic at ss_hot the least K fell from 12.5 at the default code
       to 9.2 over the three (``signoff sim signoff/driver.toml sp
       --schematic``). With the DACs drawn, the extra sweeps run at the
       four pairs of end codes (cas 0 or 7 with lin 0 or 15).
     - ``sp.k_min`` and ``sp.delta_max``, five sweeps at every corner.

4. Review of the cascode headroom change
========================================

A transient power sweep of the first sizes on the schematic showed that a
cascode at a fixed ratio of the CS width could not meet OP1dB at ss_hot.
The sizing method was changed to compute the cascode width and ``vcas``
from headroom. The findings on that change are listed below. The bias study
that several of them name is reported in the Bias reference study, whose
figures come from ``putsizer bias`` and ``putsizer bias-report``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A cascode at 1.5 times the CS width, with ``vcas`` at 1.75 V and
       ``vlin`` at 0.9 V, left the interstage at 0.38 V at ss_hot. OP1dB
       was 0.5 dBm at ss_hot, 3.5 dBm at tt and 6.9 dBm at ff_cold against
       the 6 dBm row, and a change of load, gate feed or CS current alone
       gained at most 1 dB.
     - high
     - The cascode width is computed from headroom at ss_hot and ff_cold,
       never taken as a fixed ratio. The thick-oxide cascode needs about 6
       to 8 times the thin-oxide CS width.
     - ``putsizer size`` picks ratio 6 and code 7 from headroom (Sizing of
       the driver, section 2), and ``size-2.1`` to ``size-2.3`` keep the
       least ratio 1 mV inside a bound and widen the cascode 1 mV past it.
       ``pcomp.op1db_dbm`` after extraction is 7.52 dBm at ss_hot
       (Large-signal benches, section 4).
   * - D2
     - The case for a wider cascode used a ``vcas`` of 1.75 V, above the
       1.71 V supply at ss_hot, which no bias block fed through the enable
       switch can give.
     - high
     - The highest ``vcas`` that the cascode bias reaches at the ss_hot
       supply is computed from its own devices, the enable switch
       included, and no step may use more.
     - The bias study simulates and models the highest usable ``vcas`` at
       ss_hot for ratios 4, 6 and 8 (Bias reference study, section 5), and
       ``putsizer size`` takes only the codes usable there. ``size-3.4``
       stops the sizing of a preset that no width can meet.
   * - D3
     - Above about 1.64 V no cascode width keeps the cascode saturated at
       the drain's lowest point at ss_hot, and at ff_cold a cascode of 4
       times the CS width held only to about 1.55 V.
     - high
     - ``vcas`` has a range at each of ss_hot and ff_cold, from CS
       saturation at the peak current below to cascode saturation at the
       drain's lowest point above, and the default cascode code must fall
       inside both. Where nothing holds the tool stops and names the
       corner and the bound.
     - ``putsizer size`` holds each code against both ranges at the
       OP1dB target's swing, and ``size-3.2`` checks the kept code inside
       both. ``size-2.4`` and ``size-2.5`` name the corner and the bound
       where nothing holds, and ``size-3.4`` on the built tables and study.
       The load sweep holds OP1dB at ff_cold, and ``pcomp.op1db_dbm`` after
       extraction is 9.22 dBm there.
   * - D4
     - With the resistor-fed mirror, points that met 6 dBm at ss_hot drew
       16.2 to 17.4 mA there, and its spread of 1.5 took the ff_cold
       supply to 24.8 to 26.7 mA before the bias block's own current. The
       bench's ideal reference current hid this.
     - high
     - The reference is chosen in the bias study before the load sweep, on
       its spread at the three corners, and the sweep uses its modelled
       ff_cold current with every bias current included.
     - The bias study keeps the reference of least spread over the whole
       grid and holds its supply at the OP1dB drive at its greatest-current
       point and at every corner (Bias reference study, sections 2 and 3).
       The benches run the bias block's schematic, and
       ``pcomp.idd_p1db_ma`` after extraction is 22.69 mA at ff_cold. The
       drawn bias block comes with its own issue.
   * - D5
     - A third sweep axis of three values took the load sweep to about 14
       core-minutes for both presets, repeated by every planted fault's
       build.
     - medium
     - Each sweep axis has at most three values, each sweep prints its CPU
       time, and the planted faults reuse the sizing result.
     - The CI timing lines print the core-minutes of the
       characterisation, the bias study, the sizing and the 36 runs of the
       neutralisation sweep. Each make step depends only on its own
       sources, so the faults that patch the write step rebuild only the
       write step and the layout. The load sweep has three values an axis
       at two corners (54 runs and 3 checks, 4.2 core-minutes in CI).
   * - D6
     - A cascode drain capacitance of about 0.40 fF/um left the output
       tuned for the first width, about 0.4 dB against a wider cascode.
     - medium
     - Each candidate's output resonance is tuned to its own drain
       capacitance before it is swept, and again after the choice.
     - ``writer-2.1`` to ``writer-2.3`` tune the gate to its Cgg and cap
       and the drain to the drawn cascode's ``cdd_ac`` at the operating
       point, and the ``sp`` rows on the tool's sizes hold (Sizing of the
       driver, section 4). Each point of the load sweep gets its own match
       and baluns from its own operating point.

5. Review of the bias study at its landing
==========================================

A rerun of the landed bias study from the tool's own decks, outside the
project's runner, found D7 to D9, probes on copies of the built core's
layout found D10, and a second review of the changed plan found D11 to
D15. Their figures come from short ngspice runs, those of D11
to D15 partly on stand-in circuits, so they show each mechanism and not the
project's values. The covering figures below come from the bias study named
in the Bias reference study. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D7
     - The reference was chosen at the three corners only. The kept beta
       multiplier gave 7.15, 6.97 and 6.73 mA a side there, but 4.49 mA at
       ss, -40 C, 1.71 V and 10.07 mA at ff, 85 C, 1.71 V.
     - high
     - Every reference runs over the grid of process, temperature, supply
       and passive corner, 81 operating points. The one of least ratio of
       greatest to least CS current that starts in time is kept, and its
       least and greatest currents are held to the budget.
     - Bias reference study, sections 2 and 3. The resistor-fed mirror is
       kept at 6.43 to 9.99 mA (ratio 1.555), and the beta multiplier reads
       4.50 to 10.6 mA (ratio 2.361). Tests ``bias-4.1`` to ``bias-4.13``.
   * - D8
     - At ss_hot, code 7 and ratio 8 the replica's pmos copy had 0.17 V
       across it. Its probe reads 16 % under its current at 0.6 V, and
       ``vcas`` followed the supply at 0.47 V/V.
     - medium
     - The replica is fed from a sink on ``vbcs`` through a wide pmos pair
       of 2 um length in weak inversion. Every replica device that must be
       saturated is held within 5 % of its current at 0.6 V at every code,
       and the ladder was re-partitioned (1 um sections, a 0.5 um base and
       bypass switches four times wider).
     - Bias reference study, section 5. Ratios 6 and 8 hold at every code
       and point, ratio 4 only at codes 0 to 4, which is listed on
       ``signoff/pending``. ``vcas`` follows the supply at 0.17 to 0.34 V/V
       at ss_hot. Tests ``bias-5.20`` to ``bias-5.29``.
   * - D9
     - With its start-up device removed the beta multiplier still left a
       held zero-current state by leakage, in 6 us at ss_hot and 1.65 ms
       at ss, -40 C, 1.71 V, so the ramp and restart checks passed.
     - medium
     - Start-up is timed from the zero-current state held as a solved DC
       point and released, at the corners, at the slow low-supply points
       and at each reference's least-current point.
     - Bias reference study, section 4. ``bias-7.8`` applies the removal
       patch to a copy. The beta multiplier then takes 18.2 us at tt and
       does not reach 90 % within 20 us at ss, -40 C, 1.71 V, while
       ss_hot alone (6.0 us) would pass.
   * - D10
     - The current-density check measured each element on one line. A
       slot across the ``xp`` plate leaving a 4.0 um bridge (8.0 mA for
       12.5 mA) passed all three layout checks, as did necks of 0.82 um in
       the output tab and 0.8 um in the ``vss`` plate away from their lines.
     - medium
     - Each region is measured at its least width over its whole box, and
       metal of a DC net outside every listed region and idle box is held
       at the net's whole current.
     - Layout checks, section 2. ``layout-3.6`` to ``layout-3.8`` draw the
       three faults over copies of the base core, and each fails on its
       element (8.000, 12.300 and 9.990 mA). The check's own tests draw the
       slotted plate, the necks and the widths either side of a limit.
   * - D11
     - A list of crossings missed the points where each reference reaches
       its extremes, and ranked the references in another order than the
       whole grid.
     - high
     - The study runs the whole grid, 81 points fixed by count, the same
       at the desk and in CI.
     - ``bias-3.1``. The mirror's least current falls at ss, -40 C,
       1.71 V, wcs and its greatest at ff, 27 C, 1.89 V, bcs, neither of
       them a corner (Bias reference study, section 2).
   * - D12
     - A start-up branch that ``en`` does not open draws current in
       power-down, 22 to 45 uA in a stand-in against the 10 uA row.
     - high
     - Every path from ``vdd``, the start-up branches and the replica feed
       included, runs from the switched rail.
     - The grid takes the supply with ``en`` cleared at every point, at
       most 6.23 nA over the three references (Bias reference study,
       section 2). ``pd.idd_off_ua`` comes with the serial register.
   * - D13
     - A start-up without a time bound passed on leakage alone.
     - medium
     - 90 % of the operating-point CS current within 10 us.
     - Bias reference study, section 4, and ``bias-5.6`` (9.9 us passes,
       10.1 us fails).
   * - D14
     - The saturation rule caps ``vcas`` close to where 6 dBm needs it,
       and the cap is lowest at the slow cold points, where the cascode
       diode needs about 40 mV more.
     - high
     - The rule has its number, the copy runs in weak inversion at 2 um
       length, the enable switch was widened to 600 um, and a code is
       usable only where it holds at every check point, the slow cold
       points included.
     - Bias reference study, section 5. The highest usable ``vcas`` at
       ss_hot is 1.519 V at ratio 6 and 1.500 V at ratio 8. ``size-3.4``
       is the refusal test of ``putsizer size``.
   * - D15
     - The current rows were held at ff_cold only, with the modelled
       current, while a reference's greatest current can fall elsewhere.
     - medium
     - The budget holds the supply at the OP1dB drive at the greatest-
       current point of the grid and at every corner, every bias current
       included. The sizing step re-simulates its chosen point with the
       reference's own netlist.
     - Bias reference study, section 3 (23.7 mA at ff, 27 C, 1.89 V, bcs,
       a margin of 1.30 mA), and ``bias-4.12`` and ``bias-4.13``. The
       benches now bias the core with the kept reference's own netlist at
       every corner. The load sweep re-simulates its kept point at tt and at
       the greatest- and least-current points of the grid: 19.54 mA, 23.19
       mA and OP1dB 9.00 dBm (Sizing of the driver, section 2).
