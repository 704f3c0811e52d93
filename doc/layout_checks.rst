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
beside the GDS. Each element names its share of one half's current and
either a section line across one or more strapped conductors or a box
that holds the cuts of one via layer. The check measures the widths and
counts the cuts in the GDS, so the list states only where to look and how
much current passes.

Strapped layers share a section's current in proportion to their sheet
conductance (width over the LEF's ``RESISTANCE RPERSQ``), and the section
holds the current at which the first layer reaches its own limit. Current
enters a stripe evenly along the finger, so the stripe's section at the
edge of its bus carries the part collected beyond that edge. Each inner
stripe serves two fingers and each end stripe one. The cuts of a stripe
carry the whole stripe current.

The cold FET sits at Vds = 0 and carries no DC current, so its stripes are
listed at 0 mA. The check covers only average (DC) current, as the LEF
gives it. RMS heating of the RF current is not checked.

2.3 Results
-----------

The worst element of each group is listed below, from ``make
check-current`` on the base preset at the commit that holds this page. All
618 elements pass, and the least margin is 17.0 %.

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
   * - CS source bus to ``vss`` (``vss.left``)
     - Metal3, TopMetal1
     - 12.500
     - 17.818
     - 29.8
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

* The element list names the sections and boxes. A weak spot of the metal
  that the list does not name is not found, and the section lines are
  placed by the layout script, not searched for.
* Current in the stripes is taken as evenly collected along each finger.
* Only average current is checked. RMS current of the RF swing and
  self-heating are not.
* The guard check tests only the centre of each transistor, so a ring
  drawn across a device passes.
* The antenna check holds the deck's 31 rule names, and a renamed or added
  rule of the kit fails the check until the list follows it.
