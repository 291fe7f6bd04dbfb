Capacitive DAC
==============

Each side of the converter holds one split-array CDAC. Its top plate T is the sampled node and
the comparator's input, its bottom plates switch between VDD and VSS, which serve as the
reference, and the LSB array reaches T through a bridge capacitor from the node X. The cells
``cdac_p`` and ``cdac_n`` come from one generator and differ only in the X reset and the rail of
the termination unit. Both are signed off in DRC, LVS and PEX.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - T
     - inout
     - top plate of the MSB array, joined to the bootstrap's TOP and the comparator input
   * - IN
     - input
     - the converter input of this side, followed by the two range units while tracking
   * - TRACK
     - input
     - high while tracking, the range units' switches closed and their drivers let go
   * - RESET
     - input
     - high while X is held at its rail
   * - B9 to B0
     - input
     - Bk high puts the bottom plates of bit k at VDD
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Circuit
-------

The MSB array holds bits 9 to 4 on T, 63 units. The LSB array holds bits 3 to 0 and a
termination unit on X, 16 units, and the bridge joins X to T. One unit of bit 9 and the unit
of bit 4 are range units with bottom-plate nets of their own, BR9 and BR4.

- Tracking (TRACK and RESET high). T follows IN through the bootstrap. The bottom plates sit at
  the preset, on the P side bit 9 at VSS and all others at VDD, the N side mirrored. X is held at
  the rail of its own LSB presets, VDD through a PMOS on the P side and VSS through an NMOS on
  the N side, each with its gate swinging the whole supply. The range units' transmission gates
  hold their bottom plates at IN while their three-state stages let go.
- Sampling. RESET falls first, then the bootstrap opens, then TRACK falls, so that the range
  units step from IN to their presets on a held charge. Their presets are opposite, so their
  steps cancel at equal inputs and VIP = VIN reads the mid code.
- Bit cycles. The SAR logic sets each bit from the comparator's valid signal, and every output
  stage moves its plates at once. The P plates follow the complement of the code and the N
  plates the code, so each decision draws T_P and T_N towards each other.

Every bit has a predriver and an output stage between VDD and VSS. The output stages scale
with the units that they move, with the kit's least width as a floor, and bit 4 has only its
three-state range stage. The termination unit's bottom plate sits on the reset rail.

Sizes
-----

``aubsize size`` sizes the unit, the bridge and the drivers and writes them into the ``cdac``
section of ``design/sizes.json``.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - set by
   * - unit
     - 7.16 µm square, 78.0 fF
     - kT/C of 0.02 LSB at ff_85 on 64 units, 4.99 pF a side
   * - mid-code DNL sigma
     - 0.125 LSB for the converter, 0.177 LSB for one side
     - the differential target of 0.13 LSB asks 47.8 µm², so kT/C binds
   * - bridge
     - 7.60 µm square, 87.9 fF asked
     - C_b = (16 C_u + C_X) / 15 − C_TX on the calibrated C_X and C_TX
   * - bit-9 output stage
     - NMOS 0.79 µm, PMOS 2.09 µm
     - every step within 20 ns in the RC network of all drivers, the bridge and T
   * - range switch
     - NMOS 0.33 µm, PMOS 0.88 µm
     - its time constant within the sampling switch's, 7.45 ns at ss_m40
   * - X reset
     - 0.845 µm, L 0.13 µm
     - X within 0.01 LSB of its rail in a quarter of the 150 ns of tracking

The design inputs in the ``[cdac]`` table of ``design/sar_adc.toml`` hold C_X, C_TX, the CDAC's
own parasitic on T, the comparator's large-signal input charge by process, the switch's
parasitic on TOP and a route estimate of 12 fF until the top is drawn. ``make calibrate`` runs
``signoff extract`` on the CDAC, comparator and bootstrap and rewrites all but the route with
the commit that it ran on. CI does not recalibrate, and the settle bench's bridge_drift_lsb
fails a layout change that was not calibrated.

The nominal full scale, 2 VDD C_DAC / (C_DAC − C_range + C_T), follows the MIM corner, with
C_T the whole T node of about 102 fF. The sizing gives 2.4264 Vpp at tt, 2.4310 Vpp at ss and
2.4208 Vpp at ff, each with its LSB in ``design/sizes.json``. The bridge is right at typical
capacitors. C_X is mostly wiring, which does not follow the MIM corner, so the 16-code
boundaries move by −0.062 LSB at the wcs and 0.087 LSB at the bcs capacitors by the sizing's
count.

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
     - 7.16 µm and 7.60 µm square
   * - column pitch
     - 12.48 µm
   * - row pitch
     - 9.20 µm
   * - pitch across the corridor and across the gap above the LSB block
     - 16.40 µm
   * - grid
     - core of 10 × 8 inside a full dummy ring, 12 × 10
   * - cdac_p
     - 154.765 µm × 125.07 µm
   * - cdac_n
     - 154.345 µm × 124.625 µm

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
capacitors of ``build/extracted/cdac_p.spice`` by net. These figures come from the first
drawing, on the provisional unit of 6.93 µm and a 7.16 µm bridge (ffd18bf). The drawn 7.16 µm
unit extracts to C_X of 81.9 fF and C_TX of 0.75 fF, as the calibration below gives.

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

The dummy-ring check ``python -m aubsize.layout.check --dummies GDS``, which
``make check-layout`` runs on both cells, takes every MIM of the cell as a unit. A unit whose
top plate (TopMetal1 through Vmim) and Metal5 plate are one net is a dummy, any other is active.
The check fails unless every active unit has a unit or a dummy on each of its four sides, the
nearest unit that overlaps it on that side within 2.5 grid pitches, so that the corridor, 1.78
pitches from row to row, still counts. Both cells of the drawn 7.16 µm unit pass with 80 active
units and 40 dummies at a pitch of 12.48 × 9.20 µm.

- A hole of one position inside the array reads as a corridor, and the corner dummies are not
  required.
- The planted fault cdac_dummies_removed draws no dummy, and the check fails with no dummy among
  the 80 units.
- The planted fault cdac_top_plate_short ties the top plate of one bit-9 unit to its Metal5
  plate. LVS fails on both cells, since T and BP9 become one net. The dummy-ring check passes
  it with 49 active units, since every BP9 unit then reads as a dummy.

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


Settle bench
------------

The ``settle`` bench (``aubsize.benches.settle``) runs ngspice on both extracted sides,
``cdac_p`` and ``cdac_n``, at every corner. Its entry in ``signoff/sar_adc.toml`` names both
cells, ``cell = ["cdac_p", "cdac_n"]``, and signoff then writes both subcircuits into the one
``SIGNOFF_NETLIST``. With a single cell the file holds that cell alone.

Each T is loaded with the comparator, the switch and the route of the ``[cdac]`` inputs of
``design/sar_adc.toml`` as one capacitor, the comparator's at the corner's process. A kit NMOS
of 1 µm, its gate driven VDD above its input while tracking, stands in for the bootstrapped
switch. The bench runs three decks.

- Steps. Both sides hold a sample at the negative peak of the −0.5 dBFS test tone, where the
  range-unit step is largest and T stays between the rails through the MSB step. RESET falls,
  then the sampling switches open 1 ns later and TRACK 1 ns after that, which drives the range
  units from IN to their presets. Bit 9 then steps from its preset to the other rail, the four
  LSB-array bits step together away from their presets and back, and bit 9 steps back. The P
  and N bits step the opposite ways at once, as in a conversion. Each step has a window of
  100 ns, and T floats throughout.
- Conversions. Three whole conversions at the centres of codes 1, 511 and 1022 of the nominal
  full scale, at the converter's clock (150 ns of tracking, ten bit cycles of 62.5 ns, 1 µs in
  all), then the tracking of a fourth. The bits come from an ideal SAR loop and change 25 ns
  after each rising edge, the comparator's and the logic's share of the timing budget.
- Drivers. Every path from a bottom plate to each rail, alone in an operating point with its
  gates at full drive and its plate 10 mV from the rail. An output stage is one path, and a
  three-state range stage two devices in series.

dac_settle_ns is the time from the middle of the driving edge until T stays within its share of
0.25 LSB of its value at the end of the window, the worst of the five steps and of both sides.
The LSB is the nominal full scale at the corner over 1024. The two sides step the opposite
ways, so their errors add on T_P − T_N, and each T is held to half of 0.25 LSB, referred to T
by its gain (C_DAC − C_range + C_T) / (C_DAC + C_T). T must move less than a fifth of that band
over the last 20 ns of the window for its last value to stand as the final one, and each step
must move T by half to one and a half times a charge count on the nominal units, else the
bench fails.

cdac_ua is the VDD current of both sides over the three conversions at 1 MS/s, each
conversion counted from its sampling edge to the next, so that it holds the return to the
presets and the X reset. T_P − T_N at the end of each conversion's bit cycles must lie within
2 LSB, which shows that the bits convert the input. The P plates follow the register, and a
high input must lower T_P, so the register of a conversion to code D ends at 1023 − D.

C_X, C_TX and the CDAC's own parasitic on T come from the capacitors of each extracted side
(``sizing.cdac.parasitics``). With the comparator, switch and route inputs they give
full_scale_nominal_vpp, 2 VDD C_DAC / (C_DAC − C_range + C_T), the mean of the two sides'
spans. bridge_drift_lsb is the DNL at the 16-code boundaries that the extracted C_X and C_TX
give with the drawn bridge, less what the design inputs give (``sizing.cdac.boundary_dnl_lsb``),
the worse side.

The RC model of the whole network (``sizing.cdac.settle_ns``) is the bench's hand figure. Its
network holds every cap_cmim and every extracted capacitor of each side at the corner's MIM
corner, each between nets, with the deck's load on T. Nets other than T, X, the bottom plates
and the rails are driven, so they count as ground. Each driver path is its devices' resistance
from the third deck plus its wiring. On the plate the wiring is the transfer resistance from the
devices averaged over every pair of the plate's units, which weighs each unit's wire by the
charge it carries, and on the rail it is the resistance from the devices to the port.
msb_rc_ns, the slower of its two bit-9 steps on either side, stands beside the bench's
msb_settle_ns in ``aubsize compare``, which fails it outside 0.667 to 1.5 times, so a model a
factor of two off fails.

A first model held only C_X, C_TX and T from the extraction, as the sizing's network does, and
the devices' resistance without wiring. On the same extraction at tt_27 it gave 7.6 ns against
the bench's 15.0 ns. The couplings between bottom plates (75 fF from BP8 to BP9, 30 fF from
BP7 to BP9 and from BR9 to BP8) and BP9's 70 fF to ground load the drivers, and the full
network with the wiring gives 12.7 ns.

cdac_count_ua is the same charge count as the sizing's (``sizing.cdac.conversion_charge``) on
that network, with the register at the complement of the code. It leaves out the predrivers
and the drivers' own junctions.

Magic writes the nets that are not ports in lower case, and ``sizing.cdac.parasitics`` looks
for ``X`` and ``BP9``. The bench therefore copies each side's subcircuit into ``sides/`` of its
run folder with every node name in upper case, which ngspice reads alike, and reads the
parasitics, devices and wiring from the copy.

``tests/cases/settle_step.sp``, ``settle_charge.sp`` and ``settle_ron.sp`` hold the three decks
at tt_27 on the small netlist ``tests/cases/extracted_cdac_sides.spice``, and
``python -m aubsize.benches.settle --cases`` rewrites them after a deliberate change.

The steps and the conversions run with KLU and looser tolerances than the other benches
(reltol 1e-4 for the steps, 1e-3 for the conversions). Against reltol 1e-5, vntol 1e-7 and
abstol 1e-13 the settling times moved by at most 0.04 ns and the charge of each conversion by
0.03 % on the extracted sides at tt_27. At ss_m40 KLU moved the settling times by at most
0.03 ns and left the charge unchanged to five digits, in a quarter of the time for the steps
and under half for the conversions.

Results
~~~~~~~

The figures below come from the settle bench of a clean-clone ``.ci/run`` at cfa9714, held to
two cores, on the calibrated inputs and the 7.60 µm bridge.

.. list-table:: Settling in ns, the worse side of each step
   :header-rows: 1

   * - corner
     - range units
     - bit 9 from preset
     - LSB bits from preset
     - LSB bits back
     - bit 9 back
     - dac_settle_ns
     - RC model, bit 9
   * - tt_27
     - 10.1
     - 13.6
     - 5.1
     - 5.1
     - 14.7
     - 14.7
     - 12.5
   * - tt_m40
     - 9.3
     - 13.0
     - 4.8
     - 4.8
     - 13.9
     - 13.9
     - 11.6
   * - tt_85
     - 10.9
     - 14.6
     - 5.5
     - 5.6
     - 17.2
     - 17.2
     - 14.8
   * - ss_m40
     - 12.0
     - 15.3
     - 5.7
     - 5.7
     - 17.3
     - 17.3
     - 14.7
   * - ss_85
     - 13.6
     - 17.2
     - 6.5
     - 6.7
     - 15.9
     - 17.2
     - 15.1
   * - ff_m40
     - 7.6
     - 11.2
     - 4.0
     - 4.0
     - 13.7
     - 13.7
     - 11.9
   * - ff_85
     - 8.9
     - 12.7
     - 4.5
     - 4.8
     - 16.4
     - 16.4
     - 14.5

Every step settles within 17.3 ns, under the 30 ns row, and the bench lies 1.13 to 1.19 times
the RC model of the whole extracted network. The range-unit step settles in 7.6 to 13.6 ns,
within the 25 ns low phase before the first decision.

.. list-table:: Full scale, bridge drift and switching current
   :header-rows: 1

   * - corner
     - full_scale_nominal_vpp (V)
     - bridge_drift_lsb (LSB)
     - cdac_ua (µA)
     - at codes 1, 511, 1022 (µA)
     - cdac_count_ua (µA)
   * - tt_27
     - 2.4264
     - 0.011
     - 12.99
     - 16.3, 15.5, 7.2
     - 11.08
   * - tt_m40
     - 2.4264
     - 0.011
     - 12.98
     - 16.3, 15.5, 7.2
     - 11.08
   * - tt_85
     - 2.4264
     - 0.011
     - 12.99
     - 16.3, 15.5, 7.2
     - 11.08
   * - ss_m40
     - 2.4310
     - 0.010
     - 13.96
     - 17.5, 16.7, 7.7
     - 11.90
   * - ss_85
     - 2.4310
     - 0.010
     - 13.96
     - 17.5, 16.7, 7.7
     - 11.90
   * - ff_m40
     - 2.4208
     - 0.012
     - 12.01
     - 15.1, 14.3, 6.7
     - 10.26
   * - ff_85
     - 2.4208
     - 0.012
     - 12.07
     - 15.1, 14.3, 6.7
     - 10.26

The extracted sides give C_X of 81.9 fF (cdac_p) and 80.0 fF (cdac_n), C_TX of 0.75 fF and
54.1 fF of the CDAC's own parasitic on T, within 1.2 % of the calibrated inputs, so
bridge_drift_lsb stays near 0.01 LSB at every corner.

Before calibration the inputs were hand estimates of 15, 1 and 20 fF. The bridge drawn from
them left 0.70 to 0.84 LSB of DNL at every 16-code boundary, bridge_drift_lsb failed at every
corner (``signoff sim settle`` at fc7da69, on a local copy of the sizes that the layout could
draw), and the residues at code 511 showed the same error.

Predictions
~~~~~~~~~~~

``aubsize compare`` on the same run puts the sizing's worst step within 18.3 % of the bench at
every corner, and its C_X, C_TX and T inputs within 1.2 % of each extracted side. The sizing's
charge count of 8.98 to 10.93 µA misses the bench's 12.01 to 13.96 µA by 22 to 26 %, and
stands as a listed miss in ``signoff/pending``. The count holds the units, the bridge and
C_X, C_TX and T only. The same count on every extracted capacitor of each side,
cdac_count_ua, gives 10.3 to 11.9 µA, so the extracted wiring explains about a third of the
gap. The rest lies in what neither count holds, the predrivers and the drivers' own junctions
among it. The hand calculation, the RC model of
the whole network against the bit-9 steps, lies 1.13 to 1.19 times under the bench, inside its
band of 0.667 to 1.5.

In the run at 6cc0aea each corner took 15 to 22 s of one core, Magic's extraction of both
sides included, 2.2 CPU minutes for the seven corners.
