=====================
Sizing of the driver
=====================

1. Design
=========

``putsizer size`` sizes the cascode driver from the preset, the device
tables, the bias reference study and the specification. It follows the
cascode method of the Ka-band cascode PA letter (Section II). OP1dB binds at
ss_hot and the current rows at ff_cold, so both corners are held in one
pass.

The steps are listed below. They run three times, because the knee depends
on the cascode width and the cascode width on the CS width.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Rule
   * - Power at the drains
     - The OP1dB row (6 dBm), the preset's margin (1.0 dB) and the least
       loss of the output balun at the locked Q and coupling (0.72 dB).
   * - Load line
     - The swing a side is the ss_hot supply less the knee, which is the
       preset's interstage level plus the cascode's saturation voltage at
       its quiescent current. The differential load is twice the swing
       squared over the power, and the current amplitude a side is the
       power over the swing.
   * - CS width
     - The least CS current over the bias grid must be the class factor
       (1.1) times the current amplitude. The kept reference sets the CS
       current density, so the width is that current over the reference's
       least density of the grid, in whole fingers of 2.5 um.
   * - Cascode ratio and code
     - At ss_hot and ff_cold ``vcas`` has a range at the target swing, from
       CS saturation at the peak current below to cascode saturation at the
       drain's lowest point above. Of the ratios the replica was studied at
       (4, 6 and 8, from the preset's least ratio up), the least is kept
       that has a usable code inside both ranges. Of its codes the one
       farthest from the nearest end is the default code. Where none holds
       the step stops and names the corner and the bound.
   * - Supply
     - The supply at the OP1dB drive (the CS pair raised by 16 %, every
       bias current included) must stay within 25 mA at every corner and at
       the reference's greatest-current point of the grid.

``putsizer loadsweep`` then runs the power-sweep bench on the schematic at
ss_hot and ff_cold over a grid of three values an axis about that point:
the load at 0.9, 1.0 and 1.1 times, the CS pair at 4 fingers fewer, the
same and 4 more, and the cascode at the ratios the replica was studied at
(4, 6 and 8), each with that ratio's code of greatest margin. Each point
gets its own match and baluns from its own operating point, with the
linearizer off and the neutralisation cap at the tables' Cgd. The point of
highest OP1dB at ss_hot whose OP1dB meets its row at ff_cold and whose
supply at the OP1dB drive stays within 25 mA there is re-simulated at tt
and at the reference's greatest- and least-current points of the bias
grid, with the reference's own netlist. The supply must hold at each and
OP1dB at the least-current point, or the next point is taken. These steps
use 2 dB power steps, and 57 runs in all for the base preset.

``putsizer neutralise`` reads the CS Cgd from the operating point of the
core at each corner and sweeps the neutralisation cap from 0.4 to 1.4 times
the typical Cgd in steps of 0.1, at all three corners (36 ``.sp`` runs on
the ``sp`` bench). It keeps the ratio of least |S12| at 1.85 GHz whose least
K from 0.1 to 10 GHz, at the chosen codes and at the end codes of both
DACs, stays above 1 at every corner. The bottom plate's capacitance to the
substrate (Metal5, from the technology LEF) loads each interstage node in
the sweep. The CS pair is simulated as the layout draws and extraction
reports it, one device a finger in the kit's post-layout form. Its Cgd is
about 13 % above that of the schematic's multi-finger device, and a ratio
taken against the schematic left the extracted core with K of 0.914 at
ff_cold.

``putsizer linearize`` then sweeps the cold FET's width and code with the
power-sweep bench at all three corners (Linearizer sweep).

``putsizer write`` writes the drawn sizes, the schematic of the top cell,
the bias block's device list, the bench include and the predictions. The
top cell ``driver_core`` holds the RF core and the bias block in one flat
subcircuit (Driver core). The bench include holds the match and baluns,
tuned to each gate's Cgg and neutralisation cap and to the drawn cascode's
drain capacitance (``cdd_ac``) at the typical operating point, and the
chosen cas and lin codes bit by bit, which the benches drive on the control
pins. Every bench and every sweep of the tool therefore biases the core with
the bias block's own netlist at every corner.

2. Base preset
==============

The results below come from ``make`` on the base preset at the commit that
holds this page (``putsizer size base``, ``putsizer loadsweep base`` and
``putsizer neutralise base``). The first column is the sizing step's point,
the second the point the load sweep kept.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Sizing step
     - Load sweep
   * - Kept reference
     - resistor-fed mirror
     - resistor-fed mirror
   * - Differential load
     - 338 ohm
     - 338 ohm
   * - Swing a side, knee
     - 1.000 V, 0.710 V
     - 1.000 V
   * - Least CS current over the grid (ss, -40 C, 1.71 V, wcs)
     - 6.508 mA needed
     - 7.23 mA given
   * - CS width
     - 102.5 um, 41 fingers of 2.5 um
     - 112.5 um, 45 fingers
   * - Cascode
     - ratio 6, 620 um in 62 fingers of 10 um
     - ratio 6, 680 um in 68 fingers
   * - Default cascode code
     - 3, 16 mV inside the ss_hot range
     - 3, 34 mV inside the ss_hot range
   * - OP1dB at ss_hot, schematic, linearizer off
     - 6.94 dBm
     - 7.17 dBm
   * - Supply at the OP1dB drive, ff_cold, schematic, linearizer off
     - 21.69 mA
     - 23.55 mA
   * - Neutralisation
     -
     - 1.00 of the drawn pair's typical Cgd (56.93 fF), cap_cmim 6.105 um square
   * - Linearizer
     -
     - 10 um in 2 fingers at code 15 (Linearizer sweep)

The sizing step's budget takes the class-A rise of the supply as 16 %,
which reads high against the power sweep: at the kept point the model
gives 26.17 mA at ff_cold and the sweep 23.55 mA. The load sweep holds the
simulated figure against the row. Its re-simulation of the kept point gave
19.46 mA at tt, 23.00 mA at the greatest-current point (ff, 27 C, 1.89 V,
bcs) and OP1dB 9.00 dBm at the least-current point (ss, -40 C, 1.71 V,
wcs).

The operating point of each corner at the kept point is listed below,
from the models of the reference and the replica. The saturation margins
are the drain-source voltage less the saturation voltage at the quiescent
point. The last two columns are the distance of ``vcas`` from the least
and the greatest value of its range at the target swing.

.. list-table::
   :header-rows: 1
   :widths: 13 11 11 13 13 13 12 12

   * - Corner
     - CS current (mA)
     - ``vcas`` (V)
     - Interstage (V)
     - CS margin (mV)
     - Cascode margin (mV)
     - To least (mV)
     - To greatest (mV)
   * - tt
     - 9.079
     - 1.472
     - 0.502
     - 218
     - 1060
     - 76
     - 120
   * - ss_hot
     - 7.345
     - 1.523
     - 0.494
     - 220
     - 954
     - 34
     - 43
   * - ff_cold
     - 11.061
     - 1.420
     - 0.525
     - 227
     - 1163
     - 117
     - 203

The neutralisation sweep is listed below. Each |S12| is the greatest of the
three corners and each K the least over the corners, the chosen codes and
the end codes of both DACs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cn / Cgd
     - |S12| at 1.85 GHz (dB)
     - Least K
   * - 0.4
     - -36.40
     - -0.024
   * - 0.5
     - -37.82
     - 0.106
   * - 0.6
     - -39.46
     - 0.283
   * - 0.7
     - -41.39
     - 0.539
   * - 0.8
     - -43.76
     - 0.941
   * - 0.9
     - -46.88
     - 1.677
   * - 1.0 (kept)
     - -51.43
     - 3.313
   * - 1.1
     - -46.85
     - 3.977
   * - 1.2
     - -43.82
     - 2.971
   * - 1.3
     - -41.67
     - 2.434
   * - 1.4
     - -40.03
     - 2.101

3. Predictions
==============

``build/base/predictions`` holds the CS gm, Cgd and drain current of one
device, the interstage level, the quiescent supply and S21 at each corner.
The ``predict`` bench (``benches/predict.tcl``) runs the operating point of
the netlist that ``signoff`` hands it, sums the CS fingers of each side and
prints the largest error of each quantity. The figures below come from
``signoff run signoff/driver.toml`` on the build of the commit that holds
this page, on the extracted ``driver_core``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Largest error
     - Corner
     - Limit
   * - ``gm_err_pct``
     - 3.88 %
     - ff_cold
     - 20 %
   * - ``cgd_err_pct``
     - 13.48 %
     - ss_hot
     - 20 %
   * - ``id_err_pct``
     - 2.73 %
     - tt
     - 20 %

The Cgd error is the post-layout device form again. The tables are of a
multi-finger device and the extracted core holds a device a finger.

The interstage level of the extracted core in the ``sp`` bench's operating
point is 0.474 V at ss_hot, 0.476 V at tt and 0.480 V at ff_cold, 20 to
45 mV under the model's figures above. The default code sits 34 mV inside
the ss_hot range in the model, so the CS device at ss_hot has less room in
the extracted core than the model gives. The power sweep measures the
outcome: OP1dB is 7.65 dBm at ss_hot after extraction (Large-signal
benches).

4. Effect on the RF rows
========================

The ``sp`` rows after extraction and the area of the first sizes (100 um CS
pair, cascode 1.5 times, 250 ohm, ideal bench reference) and of the tool's
sizes are listed below, each from the whole ``signoff run
signoff/driver.toml`` of a fresh-clone ``.ci/run``: the first at the commit
that repaired the current check, the second at the commit that added the
load sweep, with the linearizer at its kept code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - First sizes
     - Tool's sizes
     - Row
   * - S21, worst corner (ss_hot)
     - 19.36 dB
     - 21.13 dB
     - at least 15 dB
   * - Least Rollett K, worst corner (ff_cold)
     - 1.599
     - 1.145
     - above 1
   * - Largest delta
     - 0.932
     - 0.908
     - at most 1
   * - S21, least of 30 mismatch samples at tt
     - 21.01 dB
     - 22.21 dB
     - at least 15 dB
   * - S21 spread over 30 samples
     - 0.055 dB
     - 0.199 dB
     - at most 0.2 dB (stretch)
   * - S11, worst corner (ff_cold)
     - -11.51 dB
     - -16.75 dB
     - at most -10 dB (stretch)
   * - Area of ``rf_core``
     - 3340 um2
     - 7550 um2
     - at most 10000 um2 (stretch)
