Layout
------

``aubsize layout cdac_p cdac_n`` draws both sides from one generator
(``aubsize.layout.cdac``) with the kit's SG13_dev PCells only, cmim for every unit, dummy and
the bridge, and sg13_lv_nmos and sg13_lv_pmos for the drivers. Every size comes from the
``cdac`` section of ``design/sizes.json``, and the generator draws any unit side from 5 to
10 µm. The two sides have one array and differ only in their drivers, the X reset and the rail
of the termination unit.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - unit, bridge
     - 6.93 µm and 7.16 µm square
   * - column pitch
     - 11.22 µm
   * - row pitch
     - 8.57 µm
   * - pitch across the corridor and across the gap above the LSB block
     - 15.96 µm
   * - grid
     - core of 10 × 8 inside a full dummy ring, 12 × 10
   * - cdac_p
     - 140.675 µm × 121.18 µm
   * - cdac_n
     - 140.255 µm × 120.68 µm

The column pitch is set by the guard between T and X, three TopMetal1 spaces and the guard
between two top plates. The row pitch is set by the Metal5 space between two bottom plates.

Placement
~~~~~~~~~

``aubsize.layout.centroid.place`` gives every position of the grid and what it holds. It needs
no KLayout, and its tests cover the 5+5, 6+4 and 7+3 partitions. The drawn 6+4 core is below,
top row first, with columns 0 to 9 from the left. MSB units are shown by bit (9 to 5), the
range units as R9 and R4, the bridge as B, the LSB array by bit (3 to 0) and the termination
as t.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - 7
     - 9
     - 6
     - 9
     - 8
     - 9
     - 8
     - 9
     - 7
     - 9
     - 8
   * - 6
     - 8
     - 9
     - 8
     - 9
     - 7
     - 9
     - 8
     - 9
     - 6
     - 9
   * - 5
     - 9
     - 7
     - 9
     - 1
     - 3
     - 2
     - 3
     - R4
     - 9
     - 8
   * - 4
     - 5
     - 9
     - 8
     - 3
     - 2
     - 3
     - t
     - 9
     - 7
     - 9
   * - 3
     - 9
     - 7
     - R9
     - 0
     - 3
     - 2
     - 3
     - 8
     - 9
     - 5
   * - 2
     - 8
     - 9
     - B
     - 3
     - 2
     - 3
     - 1
     - 9
     - 7
     - 9
   * - 1
     - 9
     - 6
     - 9
     - 8
     - 9
     - 7
     - 9
     - 8
     - 9
     - 8
   * - 0
     - 8
     - 9
     - 7
     - 9
     - 8
     - 9
     - 8
     - 9
     - 6
     - 9

- The LSB block fills columns 3 to 6 and rows 2 to 5. The bridge stands at row 2, column 2,
  and the bit-4 range unit at its mirror image, row 5, column 7.
- Every other unit pairs with its mirror image about the core's centre, so each bit's
  centroid lies at the centre. Bit 9 takes 16 pairs, one of them with R9, bits 8 to 5 take 8,
  4, 2 and 1. Inside the block, bit 3 takes four pairs, bit 2 two, bit 1 one, and bit 0 pairs
  with the termination about the block's centre.
- The top bit of each array takes one colour of the checkerboard, so no two of its units share
  an edge. The lower bits are dealt by a ruler sequence (every second pair, every fourth, and
  so on) and then swapped pair for pair while that lowers a cost.
- The cost counts each bit's units away from its share of each setting, where a setting is
  whether a spine or strip runs over the unit and how many teeth join it. Extraction puts
  about 0.2 fF more on a unit under a spine, so a bit with more than its share of them grows
  heavier. The cost also counts an uneven split between the two diagonals and units of one bit
  that touch. Every bit of four units or more ends with the same count in each quadrant.

Top plates
~~~~~~~~~~

- T runs on TopMetal1 over its own units only. Teeth join the units of each column across the
  row gaps, a spine runs over the upper part of row 7 and another over the lower part of row
  0, and column 0's teeth cross the corridor and join both spines. No other tooth crosses the
  corridor, so T lies over no corridor track. Above and below the block the teeth of columns 3
  to 6 hang from the spines. The label T sits on the upper spine.
- X joins the LSB units by teeth and a strip over the upper part of row 5, so the LSB tabs,
  which leave each unit at its lower part, lie under no X metal. Under column 4 a TopMetal1
  stub drops from row 2 into the corridor, where a TopVia1 and Via4 reach the X track.
- The bridge's bottom plate reaches straight down into the corridor under column 2 by a Metal5
  tab, where no tooth runs, and joins the X track there.
- Each dummy ties its TopMetal1 to its own Metal5 through a TopVia1 on a tab on the ring's
  outer side. The dummies' Metal5 plates join into one VSS ring, and LVS drops the shorted
  dummies, so the schematic has none.

Bottom plates and drivers
~~~~~~~~~~~~~~~~~~~~~~~~~

- Each unit's Metal5 plate reaches the channel beside it by a Metal5 tab and a Via4 onto a
  Metal4 lane of its own net, at most five lanes a channel. Units of row 7 tap at their lower
  part and units of row 0 at their upper part, clear of the spines.
- The lanes run to the corridor between rows 1 and 2, where each net has one Metal3 track that
  runs to the right of the ring. Units above the block in columns 4 and 5 drop to the gap
  above the block and run sideways in Metal3 under the guard to the lanes of the channels
  beside the block.
- X runs as the second track from the top of the corridor between two VSS tracks, since any
  coupling of X to a bottom plate adds to that bit's weight.
- Metal4 risers right of the ring take each track down to the drivers' channel. The drivers
  stand right-aligned below the array in an NMOS row and a PMOS row with the channel router
  between, and the X reset sits at the right end, so X's own track there is short. The inputs
  B9 to B0, TRACK, RESET and IN end on Metal3 at the left edge, and VDD and VSS on the Metal1
  rails at the left edge.

What shields what
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - region
     - TopMetal1 over it
     - below it
   * - MSB units
     - T plates, teeth and spines
     - their own bottom plates
   * - LSB block
     - X plates, teeth and strip
     - their own bottom plates
   * - channels beside the block, corridor under the block, gap above it
     - VSS guard ring
     - lanes, tracks and sideways tracks
   * - corridor right of the block, to the right dummy column
     - VSS guard, which meets the ring there through a TopVia1
     - X between its VSS tracks, the other tracks
   * - other channels and the corridor under columns 1 and 2
     - none
     - lanes and tracks
   * - dummy ring
     - dummy top plates on VSS
     - Metal5 ring, and the tracks on their way to the risers

The tests of ``tests/test_layout_cdac.py`` extract the nets of both cells and fail if any
Metal2 to Metal4 of another net, or any Metal5 but the bottom plates of its own units, lies
under T's or X's TopMetal1. A VSS ring of TopMetal1 must hold all of X inside one hole that no
part of T reaches.

Checks and extraction
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/sar_adc.toml --only drc,lvs,pex`` passes on both cells, with
133 devices and 16 ports matching in cdac_n and 135 in cdac_p, 1164 fF of wiring in cdac_n
and 1210 fF in cdac_p. ``signoff extract signoff/sar_adc.toml cdac_p cdac_n`` writes both
extracted netlists in about 1.8 s of wall time. The couplings below add up Magic's coupling
capacitors of ``build/extracted/cdac_p.spice`` by net.

.. list-table::
   :header-rows: 1

   * - between
     - cdac_p
   * - X and T
     - 0.56 fF
   * - X and VSS
     - 63.6 fF
   * - X and the bottom plates of the MSB array
     - 2.5 fF, 1.5 fF of it to R9, whose plate faces the bridge's across a row gap
   * - T and VSS
     - 52.2 fF
   * - T and the MSB bottom plates, a unit
     - 0.72 to 0.80 fF
   * - X and the LSB bottom plates, a unit
     - 0.72 to 1.18 fF

The couplings of T to the bottom plates act as part of each unit. Against their mean of
0.727 fF a unit they leave bit 9 0.29 fF light and bit 6 0.31 fF heavy. At 16 LSB for a
72 fF unit that is about −0.07 and +0.07 LSB, and about −0.13 LSB of DNL at mid code, a hand
figure from the couplings above that the linearity bench has not yet checked.

``tests/cases/cdac_p_layout.json`` and ``cdac_n_layout.json`` record the outline and the
labels, and ``python -m aubsize.layout.record --cell cdac_p`` rewrites them after a deliberate
change. ``make plots`` draws ``doc/cdac_layout.png`` from a fresh cdac_p.

.. image:: cdac_layout.png

Departures from the floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- X's via stack stands in the corridor under column 4, not above the block. An earlier
  drawing with the stack above the block ran X's lane down a channel between LSB lanes and its
  track between those of BR4 and BP3. Its extraction gave 29 fF from X to BP3 and 15 fF to
  BR4, about 0.4 and 0.2 LSB of weight error.
- The bridge joins X by a tab straight down into the corridor instead of through a channel
  lane.
- The guard's corridor side runs on to the right dummy column over the X track.
- The generator refuses a core with filler dummies, which the 5+5 and 7+3 placements hold, so
  only the drawn 6+4 partition builds.
