==============================
Driver core layout and checks
==============================

1. Design
=========

The signed-off cell ``driver_core`` holds two blocks, the RF core
``rf_core`` (``layout/rf_core.tcl``) and the bias block ``bias_block``
(``layout/bias_block.tcl``). The top cell (``layout/driver_core.tcl``)
places both and joins them. ``make views`` builds the three cells in that
order into the build folder, as ``rf_core.gds``, ``bias_block.gds`` and
``driver_core.gds`` with their Magic views.

1.1 RF core
-----------

The RF core ``rf_core`` carries the whole supply current of the driver
through its two halves. The specification allows at most 25 mA of supply
current at the OP1dB drive (``idd_p1db_ma``), so the metal of each half is
drawn and checked for 12.5 mA. Each half conducts from its output pin
through the cascode, the interstage plate and the CS device to the ``vss``
pin.

The current paths of one half are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Path
     - Drawing
   * - Source and drain stripes
     - The kit generator's metal1 (0.3 um) and metal2 (0.2 um) stripe over
       each diffusion strip, with contacts and Via1 along the finger. Via2
       joins the stripe to its metal3 bus over half of the finger.
   * - CS sources to ``vss``
     - Metal3 source bus of each CS device, a Via3, Via4 and TopVia1 stack
       along the bus, and one TopMetal1 plate across both halves that holds
       the ``vss`` pin at the centre line.
   * - Interstage
     - Metal3 plates ``xp`` and ``xn`` from the cascode source bus to the CS
       drain bus.
   * - Cascode drains to ``outp`` and ``outn``
     - Metal3 drain bus with Metal4 and Metal5 stacked over it by Via3 and
       Via4 arrays. TopMetal1 covers only the outer 12 um of the bus, where
       the output tab (1.64 um, TopMetal1) leaves past the ring.

The CS pair has 40 fingers of 2.5 um and the cascode pair 30 fingers of
5 um. With fewer, longer fingers each stripe carries more current, and the
metal1 share of an inner stripe runs over its limit.

TopMetal1 is kept off the inner part of the cascode drain bus, and the
cascode row is placed 6 um (``output_space``) above the extent of the upper
neutralisation cap. That cap's input crossover runs on TopMetal1 below the
left cascode, so it couples ``inp`` to ``outp`` and not ``inn`` to
``outn``, and this coupling is not neutralised. The trials below were each
run as ``signoff sim signoff/driver.toml sp --corner ff_cold`` on the
extracted netlist, with the coupling read from the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - TopMetal1 over the drain bus
     - Space above the cap
     - ``inp`` to ``outp``
     - Least K at ff_cold
   * - whole bus
     - 1.64 um
     - 1.106 fF
     - 0.969
   * - outer 8 um
     - 1.64 um
     - 0.506 fF
     - 1.180
   * - outer 8 um
     - 4 um
     - 0.282 fF
     - 1.358
   * - outer 8 um
     - 6 um
     - 0.005 fF
     - 1.608
   * - outer 12 um (drawn)
     - 6 um
     - 0.005 fF
     - 1.603

1.2 Bias block
--------------

The bias block is drawn from the device list that the tool writes
(``build/PRESET/bias_block.tcl``). Every width, length and finger count
comes from that list. The script holds the topology, one line per device
with its group and the nodes it routes, and stops with a message when a
device of the list is unknown, is missing, has other nodes or has a model
that it does not draw. A device is added by adding its line to the
topology. Transistors (``sg13_lv_nmos``, ``sg13_hv_nmos``,
``sg13_hv_pmos``), ``rppd`` resistors and ``cap_cmim`` capacitors are
drawn.

Each group sits in its own closed ptap ring, and every ring joins ``vss``
where the ``vss`` trunk crosses its north side. The groups are listed below
from the top of the block (next to the RF core) down.

.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - Group
     - Devices
     - Well and ties
   * - ``nmos``
     - every nmos, the thin-oxide devices (``XMdiode``, ``XMsink``,
       ``XMrep``) on a row of their own
     - substrate, a ptap strip over each row
   * - ``resistors``
     - every rppd, laid along the rows with ``bar 0`` and EXTBlock
     - substrate
   * - ``mirror``
     - ``XPfeed``, ``XPrep`` and ``XPlin``, interleaved in one orientation
     - NWell on ``vddb``, an ntap strip over each row
   * - ``pmos``
     - the other pmos on ``vddb`` (code inverters, NOR gate, DAC switches,
       ``XPlout``)
     - NWell on ``vddb``, an ntap strip over each row
   * - ``switch``
     - ``XPsw`` and ``XPen``
     - NWell on ``vdd``, an ntap strip over each row

Transistors are drawn by the kit generator with ``conn_gates 1``,
``gate_ring 1``, ``viagate 0`` and ``guard 0``, as in the RF core. A device
wider than one row (110 um) is split into instances in parallel of equal
finger width, which LVS merges. ``XPfeed`` (200 fingers of 10 um) is drawn
as 5 instances of 40 fingers, ``XPrep`` as one of 40 and ``XPsw`` as one of
60. The mirror's instances are spread evenly among each other.

The routing is the same in every row. Each source and drain stripe rises on
Metal2 into a channel above its row, and each gate leaves its ring on a
Metal1 tab at the west side and rises on Metal2 beside the device. In the
channel every net of the row has a Metal3 track, packed by the left-edge
rule. The tie strip of the row lies under the channel's tracks. A net that reaches more than one channel, or is a port, has a Metal4
trunk that runs over the rows and drops to each of its tracks with Via3.
The tie strips join their well or ``vss`` through a pin at the west end of
the row. Metal4 trunks never run through the stacks of a capacitor.

Wire widths follow the DC current of each net, given in the script per
device and listed in section 2.2. Tracks and trunks of ``vdd``, ``vddb``
and ``vss`` are 1 um wide with four cuts per Via3, and narrow tracks of a
net with 0.2 mA or more take two cuts per Via3.

The ports of the bias block leave on their trunks at the block's edge, as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Port
     - Edge
     - Reaches
   * - ``vbcs``, ``vcas``, ``vlin``, ``vss``
     - north
     - the RF core
   * - ``vdd``, ``en``, ``lin3`` to ``lin0``, ``cas2`` to ``cas0``
     - south
     - the ports of the top cell

1.3 Top cell
------------

The bias block is placed centred 10 um below the RF core. The top cell
joins the two blocks with the wires listed below, and the script stops if
wires of two nets on one layer come within 0.5 um.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Net
     - Route
   * - ``vlin``
     - Metal4 from the bias block, Metal3 across the gap, Metal4 up the
       centre line onto the cold FET's gate wire
   * - ``vbcs``
     - Metal4 and Metal3 across the gap, dropping to the feed resistors'
       Metal2 wire 3 um beside the centre line
   * - ``vcas``
     - Metal3 across the gap to 3 um east of the core, Metal4 up its east
       side and across its top to the cascode gate stack
   * - ``vss``
     - Metal4 to a Via4 and TopVia1 stack in the gap, TopMetal1 across and
       up the centre line onto the CS source plate

Every port is labelled on a small pad of its own metal in the top cell,
over the metal of the block that carries it. The Magic ports follow the
schematic's order, as listed below, and ``xp``, ``xn``, ``vcas``, ``vlin``
and ``vbcs`` carry labels that are not ports.

.. list-table::
   :header-rows: 1
   :widths: 10 30 20 40

   * - Index
     - Port
     - Layer
     - Place
   * - 1, 2
     - ``inp``, ``inn``
     - Metal2
     - CS gate wires of the RF core
   * - 3, 4
     - ``outp``, ``outn``
     - TopMetal1
     - output tabs of the RF core
   * - 5
     - ``vdd``
     - Metal4
     - south edge of the bias block
   * - 6
     - ``vss``
     - TopMetal1
     - CS source plate of the RF core
   * - 7 to 14
     - ``en``, ``lin3`` to ``lin0``, ``cas2`` to ``cas0``
     - Metal4
     - south edge of the bias block

The sizes on the base preset, from ``make`` at the commit that holds this
page, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - ``rf_core``
     - 119.2
     - 63.3
     - 7550
   * - ``bias_block``
     - 114.1
     - 224.0
     - 25552
   * - ``driver_core``
     - 122.4
     - 297.3
     - 36398

The gate area of the mirror alone (``XPfeed``, ``XPrep`` and ``XPlin``,
2480 um of width at 2 um) is 4960 um2, so the cell cannot meet the
10000 um2 stretch row with these sizes.

2. Current density
==================

2.1 Limits
----------

``layout/check_current.py`` reads each limit from the kit's technology LEF
(``DCCURRENTDENSITY AVERAGE``) and each layer's GDS number from the kit's
KLayout layer properties. The LEF gives no figure for contacts, so the
contact limit is taken from the SG13G2 Process Specification, Section 2.15
(Maximum Current Densities).

The limits used are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Layer
     - Limit
     - Source
   * - Metal1
     - 1 mA/um
     - technology LEF
   * - Metal2 to Metal5
     - 2 mA/um
     - technology LEF
   * - TopMetal1
     - 15 mA/um
     - technology LEF
   * - Via1 to Via4
     - 0.4 mA per cut
     - technology LEF
   * - TopVia1
     - 1.4 mA per cut
     - technology LEF
   * - Cont
     - 0.3 mA per contact
     - process specification, Section 2.15

The process specification allows more on narrow lines (0.36 mA on Metal1
up to 0.36 um, 0.6 mA on Metal2 to Metal5 up to 0.3 um). The check uses the
width times the LEF figure at every width, which is lower for such lines.

2.2 Method
----------

The layout script writes an element list (``build/base/rf_core.paths``)
beside the GDS. It names each net that carries DC current, with a probe
point and its current, and three kinds of box on those nets.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Kind
     - Meaning
   * - ``region``
     - Strapped conductors of one net that carry the element's share along
       one axis, x or y.
   * - ``cuts``
     - The cuts of one via layer of one net.
   * - ``idle``
     - Shapes of one net that carry no DC current. These are the guard
       rings and their straps, the ``vss`` tie to the CS ring, the
       capacitor bottom plates with their drops, and the cold FET's buses.

The check extracts the nets from the GDS through the LEF's stack of cut
and routing layers, with contacts joined to Metal1 only, and finds each net
at its probe point. Two net lines on one net fail. Each box sees only the
metal of its own net.

A region is measured at its least width over its whole box. The metal of
each layer inside the box is doubled in scale and joined at its first and
last extent along the axis to a block as deep as the box is wide. The
least width is the widest erosion that still leaves one piece holding both
blocks, found by bisection to one database unit (1 nm). A slot, a notch or
a neck anywhere in the box sets the width, and a layer whose two ends are
apart stops the check. A short, wide conductor is measured across its
narrower side, which errs on the safe side.

Metal of a net that lies outside every region and idle box of that net
is held at the net's whole current, 25 mA on ``vss`` and 12.5 mA on
``xp``, ``xn``, ``outp`` and ``outn``. Its least width comes from a width
check over the whole net, keeping the edge pairs that have a part outside
every box or uncovered metal between them. A cut outside every cut and idle box is held at that current alone.
Each layer with such shapes gives one ``unlisted`` row in the table.

Strapped layers share a region's current in proportion to their sheet
conductance (width over the LEF's ``RESISTANCE RPERSQ``), and the region
holds the current at which the first layer reaches its own limit. Current
enters a stripe evenly along the finger, so a stripe carries the most at
the edge of its bus, the part collected beyond that edge, and that figure
is held over the whole stripe. Each inner stripe serves two fingers and
each end stripe one. The cuts of a stripe carry the whole stripe current.
Each half's ``vss`` bus and the gap from it to the pin on the centre line
are held at the half's whole current.

The cold FET sits at Vds = 0 and carries no DC current, so its stripes are
listed at 0 mA. The check covers only average (DC) current, as the LEF
gives it. RMS heating of the RF current is not checked.

``make check-current`` runs on ``driver_core``. The top cell's list
(``build/base/driver_core.paths``) joins the RF core's list, the bias
block's list (``bias_block.paths``) moved to the block's place, and the
top cell's own wires. The bias currents are stated per device in the bias
block script, above the greatest that an operating point of the written
schematic gave at ff, bcs, 1.89 V and -40, 27 or 85 C (0.530 mA through
the switch, 0.278 mA through the reference, 0.203 mA through the sink,
0.041 mA through the replica and 0.008 mA through the DAC). Each net is
held at the largest current of a device on it. The nets listed are below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Net
     - Current (mA)
     - Carried by
   * - ``vdd``, ``vddb``, bias return on ``vss``
     - 0.70
     - ``XPsw`` and every bias leg
   * - ``pf``, ``sd``
     - 0.35
     - ``XPfeed``, ``XRsink``, ``XMsink``
   * - ``vbcs``
     - 0.30
     - ``XRref``, ``XMdiode``
   * - ``vcas``, ``xr``, ``xl``, ladder taps ``t0`` to ``t2u3``
     - 0.09
     - replica ``XPrep``, ``XNrep``, ladder, ``XMrep``
   * - ``ltop``, ``ld1`` to ``ld3u7``
     - 0.02
     - DAC leg ``XPlin`` and its ladder

In the bias block each stripe of a transistor is held at its device's
current times the fingers it serves over all fingers, and each resistor
head, riser, track, trunk and via at the whole current of its net. Gate
rings, gate tabs and risers, tie strips, guard rings, ring joins and
capacitor plates are idle. The wires that join ``vbcs`` and ``vcas`` to
the RF core reach only gates and the bypass cap, so they and the core's
own metal on these nets are idle. The bias return on ``vss`` reaches the
CS source plate on its own TopMetal1 wire and is held at 0.7 mA there, while
the plate itself keeps the 25 mA of both halves.

2.3 Results
-----------

The worst element of each group is listed below, from ``make
check-current`` on ``driver_core`` of the base preset. All 3866 elements
pass, 230 idle boxes are listed, no metal of a DC net lies outside them,
and the least margin is 25.0 %.

.. list-table::
   :header-rows: 1
   :widths: 32 28 14 14 12

   * - Element
     - Layers
     - Current (mA)
     - Capacity (mA)
     - Margin (%)
   * - Diode drain Via2 (``XMdiode.drain.0.via2``)
     - Via2
     - 0.300
     - 0.400
     - 25.0
   * - Gap from the CS source bus to ``vss`` (``vss.left.gap``)
     - Metal3, TopMetal1
     - 12.500
     - 17.838
     - 29.9
   * - CS drain stripe Via2 (``Mcsn.drain.10.via2``)
     - Via2
     - 0.556
     - 0.800
     - 30.6
   * - Output TopVia1 row (``Mcasn.out.topvia1``)
     - TopVia1
     - 12.500
     - 18.200
     - 31.3
   * - Sink source stripe (``XMsink.source.1``)
     - Metal1, Metal2
     - 0.350
     - 0.562
     - 37.7
   * - CS inner stripe (``Mcsn.drain.10``)
     - Metal1, Metal2
     - 0.344
     - 0.562
     - 38.7
   * - CS source bus (``vss.left.bus``)
     - Metal3 to TopMetal1
     - 12.500
     - 20.938
     - 40.3
   * - Sink source riser (``XMsink.source.1.riser``)
     - Metal2
     - 0.350
     - 0.600
     - 41.7
   * - Output tab (``Mcasn.out.tab``)
     - TopMetal1
     - 12.500
     - 24.600
     - 49.2
   * - Bias return TopVia1 (``vss.foot.topvia1``)
     - TopVia1
     - 0.700
     - 1.400
     - 50.0
   * - Reference head Via2 (``XRref.b.via2``)
     - Via2
     - 0.300
     - 0.800
     - 62.5
   * - Supply trunk Via3 (``trunk.vddb.*.via3``)
     - Via3
     - 0.700
     - 1.600
     - 56.2
   * - Feed track and trunk (``mirror.1.pf.track``, ``trunk.pf``)
     - Metal3, Metal4
     - 0.350
     - 0.800
     - 56.2
   * - Supply tracks and trunks (``mirror.1.vddb.track``)
     - Metal3, Metal4
     - 0.700
     - 2.000
     - 65.0
   * - Cascode inner stripe (``Mcasn.drain.10``)
     - Metal1, Metal2
     - 0.195
     - 0.562
     - 65.3

Three faults were drawn over copies of the base core by Magic scripts
(``tests/cases/current_probe_*.tcl``) and checked against the core's own
element list in ``make test``. Each fails on the element listed below, and
no other element fails.

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Fault
     - Failing element
     - Capacity (mA)
   * - Slot across the ``xp`` plate, leaving a 4 um bridge
     - ``xp.plate``
     - 8.000
   * - 0.82 um neck in the ``outp`` tab, below its former section line
     - ``Mcasp.out.tab``
     - 12.300
   * - 0.8 um neck in the ``vss`` plate on the centre line
     - ``vss.left.gap``, ``vss.right.gap``
     - 9.990

3. Antennas
===========

``layout/check_antenna.py`` runs the kit's KLayout antenna deck
(``run_drc.py --antenna_only``) on each built layout in its own run folder
and reads its report database. It fails on any violation, on a missing or
unreadable layout or report, on a deck run that exits non-zero, and on a
report that lacks any of the deck's 31 rule categories. The rules take
their values from the deck's default rule file, because the kit's own
technology JSON file is absent.

The rules of the deck are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 63 25

   * - Rule
     - Ratio or condition
     - Limit
   * - Ant.a
     - field poly area over gate area
     - 200
   * - Ant.b
     - cumulative metal area over gate area, no diode (Metal1 to TopMetal2)
     - 200
   * - Ant.c
     - contact area over gate area
     - 20
   * - Ant.d
     - cumulative via area over gate area, no diode (Via1 to TopVia2)
     - 20
   * - Ant.e
     - cumulative metal area over gate area, with diode
     - 20000
   * - Ant.f
     - cumulative via area over gate area, with diode
     - 500
   * - Ant.g
     - least diode area
     - 0.16 um2
   * - Ant.h, Ant.i
     - diode diffusion in NWell, p-type diode diffusion in PWell
     - not allowed

``make check-antenna`` runs on ``driver_core``, and the top cell of the
base preset passes all 31 rule categories. The control inputs (``en``,
``lin3`` to ``lin0``, ``cas2`` to ``cas0``) reach only gates, so their
trunks are the longest antennas of the cell.

4. Guard rings
==============

``layout/check_guard.tcl`` is a Magic layer check, because extraction cannot
see a missing ring. It finds every transistor at any depth of the hierarchy
(an instance of a leaf cell that holds gate paint), named by its instance
path. It keeps only the ptap layers of the flattened layout, fills the
rest, grows the fill by one grid unit in every direction and selects the
fill region under the centre of each transistor. A region that reaches the
outer margin means the ring is open. The growth opens a ring whose arms
meet only at a corner point, while a ring of the least diffusion width
stays closed.

Gate paint in the top cell or beside instances in one cell, a transistor
whose centre lies on ptap, and an array instance stop the check with an
error, because it cannot judge them.

``make check-guard`` runs on ``driver_core`` and keeps the message
``guard ring missing``. The top cell of the base preset has 61 transistor
instances, 5 in the RF core and 56 in the bias block, each inside a closed
ring. The planted fault ``guard_ring_deleted`` deletes the cold FET's ring
in the RF core script and fails on ``core/Mlin``. In ``make test`` a patch
(``tests/cases/guard_bias_ring_deleted.patch``) leaves out the switch
group's ring on a copy of the bias block script, and the check fails on
``bias/XPen`` and ``bias/XPsw`` only.

5. Sign-off
===========

``signoff run signoff/driver.toml --only drc,lvs`` passes on
``driver_core`` of the base preset. The kit's DRC deck finds no violation,
antennas aside, and the extracted netlist matches the flat schematic
(``build/base/driver_core.spice``) in ports, wiring, device kinds and sizes,
after the split instances of each large device are merged. The planted
fault ``interstage_short_lvs`` fails LVS on the top cell.

The rules that shaped the bias block are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rule
     - Drawing
   * - LU.a, LU.b
     - A tap strip runs over every transistor row, because the rings alone
       leave the middle of a wide group more than 20 um from a tie.
   * - TGO.b
     - Each tap strip lies 1 um above the gate ring, clear of the
       thick-oxide marker of the hv devices.
   * - EXTB.a to EXTB.c, Rppd.d
     - Resistors stand 1.2 um apart, and the EXTBlock hint of each rppd
       cell is set again by the top-cell script, because Magic saves the
       hint without its value.

6. Effect on the RF rows
========================

The layout mend changed the finger counts, the floorplan and the output and
``vss`` routing. The ``sp`` rows after extraction and the area before and
after the change are listed below, each from a whole ``signoff run
signoff/driver.toml``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Before
     - After
     - Row
   * - S21, worst corner (ss_hot)
     - 19.56 dB
     - 19.36 dB
     - at least 15 dB
   * - Least Rollett K, worst corner (ff_cold)
     - 1.521
     - 1.603
     - above 1
   * - Largest delta
     - 0.932
     - 0.932
     - at most 1
   * - S21, least of 30 mismatch samples at tt
     - 21.27 dB
     - 21.01 dB
     - at least 15 dB
   * - S11, worst corner (ff_cold)
     - -12.26 dB
     - -11.51 dB
     - at most -10 dB (stretch)
   * - Area
     - 2265 um2
     - 3340 um2
     - at most 10000 um2 (stretch)

7. Limits of the checks
=======================

The points below are not checked.

* The element list states each net's current, each region's share and
  which shapes carry no DC current. The check measures the metal but
  takes these figures and claims as written by the layout script.
* An idle box is not tested for current, so a DC path drawn under one
  would not be found.
* Parallel paths inside one region are measured as their widest single
  path, not as their sum, which errs on the safe side.
* Current in the stripes is taken as evenly collected along each finger.
* Only average current is checked. RMS current of the RF swing and
  self-heating are not.
* The guard check tests only the centre of each transistor, so a ring
  drawn across a device passes.
* The antenna check holds the deck's 31 rule names, and a renamed or added
  rule of the kit fails the check until the list follows it.
* The bias currents are stated per device in the bias block script above
  the simulated figures of section 2.2. They are not read from a
  simulation at build time, and a change of the bias design must be
  carried into that table.
* Each bias net is held at its largest device current along all of its
  wires, and each stripe at its device's current shared over the fingers.
