=========================
RF core layout checks
=========================

1. Design
=========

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

2.3 Results
-----------

The worst element of each group is listed below, from ``make
check-current`` on the base preset at the commit that holds this page. All
620 elements pass, 22 idle boxes are listed, no metal of a DC net lies
outside them, and the least margin is 17.0 %.

.. list-table::
   :header-rows: 1
   :widths: 32 28 14 14 12

   * - Element
     - Layers
     - Current (mA)
     - Capacity (mA)
     - Margin (%)
   * - Cascode inner stripe (``Mcasp.source.1``)
     - Metal1, Metal2
     - 0.467
     - 0.562
     - 17.0
   * - CS stripe Via2 (``Mcsp.source.1.via2``)
     - Via2
     - 0.625
     - 0.800
     - 21.9
   * - Gap from the CS source bus to ``vss`` (``vss.left.gap``)
     - Metal3, TopMetal1
     - 12.500
     - 17.838
     - 29.9
   * - CS inner stripe (``Mcsp.source.1``)
     - Metal1, Metal2
     - 0.388
     - 0.562
     - 31.1
   * - Output TopVia1 row (``Mcasp.out.topvia1``)
     - TopVia1
     - 12.500
     - 18.200
     - 31.3
   * - CS source bus (``vss.left.bus``)
     - Metal3 to TopMetal1
     - 12.500
     - 20.938
     - 40.3
   * - Cascode drain bus inside the TopMetal1 (``Mcasp.out.bus``)
     - Metal3 to Metal5
     - 6.548
     - 12.350
     - 47.0
   * - Output tab (``Mcasp.out.tab``)
     - TopMetal1
     - 12.500
     - 24.600
     - 49.2
   * - Cascode drain bus under the TopMetal1 (``Mcasp.out.strap``)
     - Metal3 to TopMetal1
     - 12.500
     - 33.195
     - 62.3
   * - CS source Via3 and Via4 (``Mcsp.vss.via3``)
     - Via3, Via4
     - 12.500
     - 40.000
     - 68.8
   * - Interstage plate (``xp.plate``)
     - Metal3
     - 12.500
     - 51.760
     - 75.9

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

The base core passes all 31 rule categories.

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
error, because it cannot judge them. The base core has 5 transistors, each
inside a closed ring.

5. Effect on the RF rows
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

6. Limits of the checks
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
