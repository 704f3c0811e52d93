=====================
Driver core
=====================

1. Design
=========

``driver_core`` is the signed-off cell. It holds the RF core (``rf_core``:
CS pair, cascode pair, neutralisation caps, cold-FET linearizer, ``vcas``
bypass and the CS gate feed resistors) and the bias block (``bias_block``),
and biases itself from ``vdd`` once ``en`` is set. The matching networks and
baluns are bench parts and lie outside the cell. The tool writes the
schematic as one flat subcircuit (``build/base/driver_core.spice``), so that
the inner nets carry the same names in the schematic and in the extracted
netlist.

The bias block is drawn from the netlists of the bias reference study
(Bias reference study). Its groups are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Group
     - Devices
     - Purpose
   * - Enable
     - ``XPen``/``XNen`` inverter, ``XPsw`` thick-oxide switch, ``XNsw``
     - ``vddb``, the switched rail that feeds every bias path; pulled to
       ``vss`` with ``en`` cleared
   * - CS reference
     - ``XRref`` rppd into the diode ``XMdiode`` on ``vbcs``, ``XNbcs``
     - the resistor-fed mirror kept by the study; the CS pair mirrors the
       diode through ``XRfp`` and ``XRfn``
   * - Replica feed
     - ``XMsink``, ``XRsink``, ``XPfeed`` and its copies ``XPrep`` and
       ``XPlin``
     - scaled copies of the CS current for the replica and the DAC
   * - Cascode replica
     - ``XNrep``, the 3-bit ladder with bypasses ``XNbyp0`` to ``XNbyp2``,
       ``XMrep``, ``XNvcas`` and the ``cas`` inverters
     - ``vcas``, which holds the interstage level over the corners; its
       source ``xr`` is the replica's interstage level
   * - Linearizer DAC
     - ``XPlin``, the 15-unit ladder on ``xr`` with gates ``XNlbyp``/``XPlbyp``,
       the ``lin`` inverters, the code-0 NOR, the output gate and the
       pull-downs ``XNlzero`` and ``XNvlin``
     - ``vlin``, a whole number of steps above ``xr``, or ``vss`` at code 0
       (Linearizer DAC)

Every switch whose gate or channel sees VDD is thick oxide. With ``en``
cleared the switch opens every path from ``vdd``, and pull-downs take
``vddb``, ``vbcs``, ``vcas`` and ``vlin`` to ``vss``.

2. Ports
========

The ports are listed below in the order of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Port
     - Direction
     - Level
     - Description
   * - ``inp``, ``inn``
     - input
     - RF
     - CS gates, biased inside through the feed resistors
   * - ``outp``, ``outn``
     - output
     - RF
     - cascode drains, fed from ``vdd`` through the bench balun
   * - ``vdd``
     - supply
     - 1.8 V
     - bias block, DACs and enable
   * - ``vss``
     - ground
     - 0 V
     - sources, substrate and guard rings
   * - ``en``
     - input
     - VDD CMOS
     - 1 enables the driver
   * - ``lin3`` to ``lin0``
     - input
     - VDD CMOS
     - linearizer DAC code, MSB first
   * - ``cas2`` to ``cas0``
     - input
     - VDD CMOS
     - cascode replica code, MSB first

The bus bits are separate pins (``lin[3:0]`` is written ``lin3`` to
``lin0``). Until the serial register is built, every bench drives ``en``
at VDD and the code pins at VDD or 0 V with the codes that the tool chose,
which ``build/base/bench.inc`` holds as ``cas_b0`` to ``cas_b2`` and
``lin_b0`` to ``lin_b3``. The inner nets ``xp``, ``xn``, ``vcas``, ``vlin``
and ``vbcs`` are labelled on metal in the top cell.

3. Small-signal rows
====================

The ``sp`` rows of ``driver_core`` after extraction are listed below beside
those of ``rf_core`` alone, extracted and biased by the bench part that the
benches used before the bias block was drawn: the schematic of the
reference and the replica at the chosen cas code, with ``vlin`` an ideal
source at the replica's interstage level plus 15 steps of 40 mV. Both
cores have the same RF sizes. The ``driver_core`` figures come from
``signoff run signoff/driver.toml`` on the build of the commit that holds
this page, the ``rf_core`` figures from ``signoff sim`` of the earlier
``sp`` deck on the extracted ``rf_core`` of the same sizes. The earlier
deck took its stability sweeps with ``vlin`` at ``vss`` and at ``vdd``, and
the present one at the four pairs of end codes of both DACs, where ``vlin``
reaches only about 1.2 to 1.4 V, so the least K is not taken over the same
sweeps.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, driver_core
     - tt, rf_core
     - ss_hot, driver_core
     - ss_hot, rf_core
     - ff_cold, driver_core
     - ff_cold, rf_core
   * - ``s21_db``
     - 22.79
     - 22.65
     - 21.63
     - 21.13
     - 23.79
     - 23.97
   * - ``s11_db``
     - -18.93
     - -19.07
     - -21.52
     - -21.62
     - -16.63
     - -16.67
   * - ``k_min``
     - 3.79
     - 1.96
     - 10.60
     - 6.04
     - 1.71
     - 1.16
   * - ``delta_max``
     - 0.909
     - 0.908
     - 0.909
     - 0.908
     - 0.909
     - 0.908
   * - Interstage level (V)
     - 0.476
     - 0.472
     - 0.474
     - 0.472
     - 0.480
     - 0.475
