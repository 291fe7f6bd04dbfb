Comparator
==========

The comparator is a double-tail dynamic latch. An integrating NMOS input stage with a
clocked tail discharges two integrator nodes at rates set by the input. A latch stage with
its own clocked tail turns the first difference in their fall into full logic levels, and an
output SR latch holds the result while the comparator resets. CLK high evaluates and CLK low
resets.

We chose the double-tail form because at ss and -40 °C the NMOS threshold is about 0.53 V,
and a StrongARM stack of three devices would leave its input pair below threshold at the
0.6 V input common mode.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - INP, INN
     - input
     - differential input, common mode 0.6 V
   * - CLK
     - input
     - high evaluates, low resets
   * - OUTP, OUTN
     - output
     - OUTP high when INP was above INN at the last decision, held through the reset
   * - VALID
     - output
     - high once the two latch nodes differ, low during the reset
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Circuit
-------

Normal operation runs in two phases.

- Reset (CLK low). The precharge PMOS pull both integrator nodes stage1_p and stage1_n to
  VDD. Through the reset NMOS they hold both latch nodes at ground, so VALID is low, and the
  SR latch keeps the last result.
- Evaluation (CLK high). The input stage tail turns on and each integrator node falls at the
  current of its half of the input pair. The side with the higher input falls first.

Each latch node is a NOR gate of its own integrator node and the opposite latch node, fed
from the latch tail. The integrator node gates both the pull-up (the enable PMOS) and the
pull-down (the reset NMOS) of its latch node. The latch therefore draws no current from its
tail until the integrator nodes fall, and the side whose integrator node falls first takes
its latch node up and holds the other down.

We first drew the latch with a clocked tail alone. That latch drew current from its tail
through the reset devices for the whole integration, and with a tail weak enough to stay
inside the energy budget it charged so slowly that both integrator nodes were already at
ground when the latch moved. The extracted comparator then decided on wiring mismatch of
about a tenth of a femtofarad, and still chose the INP side with INP 12 mV below INN. The
enable devices removed both problems.

Each latch node drives one inverter only, so that both see the same load. The inverted latch
nodes set the output SR latch, and a NAND of them, delayed by two inverters, gives VALID. The
latch never lets both nodes rise past an inverter threshold, so VALID, which is high once one
of them has, is high once the two differ. VALID rises about one gate delay after the deciding
output crosses half the supply, before both outputs reach their rails, so a register clocked by
VALID must have its setup checked against that margin.

The input pair is the one that ``aubsize size`` draws, the offset pair of ``doc/sizing.rst``.
The hand calculation below was made with the first pair, 4 µm units at L = 0.2 µm.

.. list-table:: Devices (W and L in µm, W is the total of all fingers)
   :header-rows: 1

   * - devices
     - type
     - W
     - L
     - fingers
     - count
   * - input pair, one unit
     - NMOS
     - 3.82
     - 0.5
     - 2
     - 4 a side
   * - input stage tail, one half
     - NMOS
     - 0.5
     - 0.5
     - 1
     - 2
   * - precharge
     - PMOS
     - 1
     - 0.13
     - 1
     - 2
   * - latch tail, one half
     - PMOS
     - 1
     - 0.13
     - 1
     - 2
   * - enable, latch PMOS
     - PMOS
     - 1
     - 0.13
     - 1
     - 2 each
   * - latch NMOS, reset
     - NMOS
     - 1
     - 0.13
     - 1
     - 2 each
   * - clock inverter, one half
     - NMOS, PMOS
     - 0.5, 1
     - 0.13
     - 1
     - 2
   * - latch inverters, output NANDs, VALID gates
     - NMOS, PMOS
     - 0.5 to 1, 1 to 2
     - 0.13
     - 1
     - 20

The netlist writer is ``aubsize.circuits.comparator``, and ``make update`` writes
``netlist/comparator.spice`` from it.

Hand calculation
----------------

We sized the comparator by hand against the budgets of the architecture note, section
Budgets, and then checked it against the extracted layout. ``aubsize.sizing.comparator``
holds the calculation. It takes the wiring capacitance of each net from the extracted
netlist and the currents, transconductances and device capacitances from ngspice operating
points of the comparator's own devices at typical corner and 27 °C. The numbers below come
from ``python -m aubsize.sizing.comparator build/extracted/comparator.spice`` after
``signoff extract signoff/sar_adc.toml comparator``, run at commit 59362bd.

Noise. Each side integrates its drain noise current onto its node for the time the node
takes to fall by VDD − V\ :sub:`th`, while the input difference builds up gm/C times that
time. Referred to the input, the two sides give

   v\ :sub:`n`\ :sup:`2` = 4 k T γ / (C (VDD − V\ :sub:`th`) gm/I).

With C = 22 fF on each integrator node (17.6 fF of it wiring), gm/I = 18 /V, VDD − V\ :sub:`th`
= 0.8 V, γ = 1 and 85 °C this is 263 µV, or 0.11 LSB of 2.34 mV. The target for the whole
comparator is 0.25 LSB (0.59 mV), which leaves room for the latch. The noise bench measures
the comparator noise with the latch included (section Noise, memory and kickback).

Decision time. The estimate adds three phases.

- The tail node falls from the common mode, where the reset left it, to its operating
  0.18 V, and the integrator node falls at 46 µA until the reset device lets go at about
  0.4 V (0.54 ns).
- The latch node charges to mid supply at the 35 µA that the enable device passes with its
  gate still near that threshold (0.37 ns).
- The first inverter switches halfway through that slow rise, and the three gates after it
  each take a step delay (0.30 ns).

The estimate is 1.22 ns against 1.89 ns simulated. It leaves out the regeneration from the
first imbalance and the input slopes of all but one gate, so the simulation is longer.
``tests/test_comparator.py`` holds the extracted comparator between 1.05 and 2 times the
estimate, which a bench that doubled or halved the delay would leave.

Reset. The precharge PMOS start the reset at full gate drive and recharge the integrator
nodes in well under a nanosecond, and the latch nodes follow through the reset NMOS. The
budget is the 25 ns of the shortest CLK low phase, so we did not size for it.

Energy. One decision swings both integrator nodes, CLK and clk_bar, one latch node and its
inverted copy, one output and the VALID path. With device capacitance these are 179 fF,
and with the tail node charged to the common mode each reset the switched energy is 258 fJ.
The simulated 332 fJ adds short-circuit current in the gates and the energy of the CLK
input. The budget is 4 µA at 1.2 V over 11 decisions a microsecond, 436 fJ.
``tests/test_comparator.py`` holds the simulated energy between 0.9 and 1.8 times the switched
capacitance estimate.

Layout
------

``aubsize.layout.comparator`` draws the comparator with the kit's SG13_dev PCells in
klayout.db and writes ``build/gds/comparator.gds`` (``make layout``). It draws the input pair
that ``comparator_pair.drawn`` in ``design/sizes.json`` names, today the offset pair of 4 units a
side, each of 2 fingers of 1.91 µm at L 0.5 µm. ``build(path, pair)`` and
``aubsize layout --pair UNITS,FINGERS,FINGER_UM,L_UM`` draw any other pair, and
``aubsize netlist --pair`` writes its netlist.

- The integrating stage and the latch are a left half and its mirror image, INP side left.
  Every device of the INP side has its INN twin at the mirrored place, and the tails and the
  clock inverter are split into halves.
- The input pair is a common-centroid quad. Each half holds half the units of each side, the
  INP units in its lower row and the INN units in its upper row, so that four units a side
  read A A B B over B B A A (A on INP, B on INN). A dummy unit of the same size ends both rows
  of each half, and a closed p+ guard ring tied to VSS encloses the quad.
- Devices stand in rows with their terminals brought to Via1 pads, and a channel router
  joins them with Metal2 stubs and Metal3 tracks. The two nets of each pair (INP and INN,
  the integrator nodes, the latch nodes) take neighbouring tracks with an empty track on
  either side. They cross at the mirror line, one by a Metal2 jog and the other by a Metal4
  bridge.
- The SR latch and the VALID gates sit in a small block above the centre, reached by Metal4
  straps from the inverted latch nodes at mirrored places.

Before anything is drawn, every device is checked against the range of the kit's PCell, and
a size outside it stops the build with a SizeError that names the device.

.. list-table:: Sizes that the generator draws
   :header-rows: 1

   * - size
     - range
   * - finger width
     - at least 0.15 µm, on the 5 nm grid
   * - device width, all fingers
     - at most 10 µm
   * - length
     - 0.13 µm to 10 µm, on the 5 nm grid
   * - fingers
     - 1 to 100
   * - input units a side
     - even, at least 2

A finger narrower than 0.3 µm must also be a whole number of 10 nm, because the kit's PCell
draws such a finger with no contacts otherwise.

Row placement
~~~~~~~~~~~~~

Each half has its NMOS row at the bottom, fixed by its devices and the quad, and its PMOS row
flipped above a channel. The logic block has its PMOS row below and its NMOS row above. We
place the upper row of each channel from the pin positions before anything is routed.

- Two stubs of different nets that stand closer than a wire pitch (0.45 µm) force the net
  of the lower pin onto the lower track. The channel routes unless these orders form a cycle.
- The orders change only at the offsets that set two such stubs just a pitch apart, and the
  total track length changes its slope only where a pin stands over a pin of its own net. The
  placer takes these offsets and the ends of the allowed range, drops those whose orders form
  a cycle, and keeps the one with the least track length, the least offset on a tie.
- The core PMOS row starts at least 0.5 µm from the outer end of its half and ends at least
  1.0 µm short of the mirror line. The logic NMOS row may move right of its PMOS row by up to
  its widest device.
- The channel is then routed once. When no offset routes, the build stops with a
  RoutingError that names the nets whose stubs block each other.

Since most nets of a half meet at the mirror line, the least track length puts the core PMOS
row against its right limit for every pair we drew. The former generator slid the row from
0.5 µm in 0.25 µm steps and kept the first offset that routed. With the offset pair below, the
new placement cut the extracted wiring from 140.4 fF to 126.6 fF and the energy at ff_85 from
432 fJ to 409 fJ (signoff runs of the decision bench at commit b441562, the former layout drawn
by the generator of commit 4ba32ac).

.. list-table:: Pairs drawn clean, each by ``signoff run`` (drc, lvs, pex) and ``make check-layout`` on its own netlist and layout, at commit 8ee6266
   :header-rows: 1

   * - pair (units a side × fingers × finger width, L)
     - use
     - bounding box (µm)
     - wiring_fF
   * - 4 × 2 × 1.91 µm, L 0.5 µm
     - offset pair, drawn today
     - 42.19 × 30.55
     - 126.6
   * - 4 × 2 × 2.0 µm, L 0.2 µm
     - hand pair, drawn before
     - 38.59 × 30.73
     - 125.0
   * - 4 × 2 × 0.15 µm, L 0.13 µm
     - kit minimum, the pair of the planted fault comparator_min_size
     - 38.47 × 27.33
     - 112.6
   * - 4 × 2 × 0.15 µm, L 0.2 µm
     - the tool's noise pair
     - 39.31 × 27.33
     - 112.6

``tests/test_layout_record.py`` builds the drawn comparator and compares its bounding box and
every label with ``tests/cases/comparator_layout.json``, to the nanometre, so that any change
of the drawing shows in review. ``python -m aubsize.layout.record`` rewrites the record after
a deliberate change. The decks of the decision and offset benches are held the same way.
``tests/test_decks.py`` compares the text of each with ``tests/cases/decision_deck.sp`` and
``tests/cases/offset_deck.sp``, and ``python -m aubsize.benches.record`` rewrites them.

The layout check ``python -m aubsize.layout.check build/gds/comparator.gds``
(``make check-layout``) fails unless every gate of the input quad lies inside one closed p+
ring whose contacts are tied to the VSS label. The planted fault guard_ring_removed leaves
out the top and side bars of the ring, and the check catches it.

Results
-------

The decision bench (``aubsize.benches.decision``) runs the extracted comparator with Magic's
RC parasitics. It applies +0.5 LSB and then −0.5 LSB of differential input at a common mode
of 0.6 V, with CLK at 16 MHz and 60 % high, so that the low phase is the shortest allowed
(25 ns). It measures the delay from the rising CLK edge to VALID (the worse sign), the time
from the falling edge until VALID, the integrator nodes and the latch nodes are back at their
reset levels, whether OUTP and OUTN follow the sign of the input, and the energy from VDD and
the CLK input over two periods, halved.

.. list-table:: Decision bench on the extracted comparator, from the signoff run of ``.ci/run`` on a clean clone of commit 59362bd
   :header-rows: 1

   * - corner
     - decision_ns (max 20)
     - reset_ns (max 25)
     - sense_ok (min 1)
     - energy_fj (max 436)
   * - tt_27
     - 1.89
     - 0.61
     - 1
     - 332
   * - tt_m40
     - 1.89
     - 0.59
     - 1
     - 321
   * - tt_85
     - 1.91
     - 0.62
     - 1
     - 357
   * - ss_m40
     - 2.60
     - 0.72
     - 1
     - 323
   * - ss_85
     - 2.52
     - 0.76
     - 1
     - 342
   * - ff_m40
     - 1.42
     - 0.48
     - 1
     - 344
   * - ff_85
     - 1.48
     - 0.50
     - 1
     - 375

The sense holds at ±0.5 LSB at every corner, so the offset that the drawn wiring leaves is
below 1.17 mV. The offset bench below measures it.

Offset
------

The offset bench (``aubsize.benches.offset``) finds the trip point of the extracted
comparator, the difference INP − INN at which the decision turns from OUTN to OUTP. A
positive offset means that INP must lie that far above INN for OUTP. One ngspice run holds
one mismatch sample, and its control section searches by bisection.

- Each step sets the input difference with ``alterparam``, resets the circuit and runs one
  decision at a common mode of 0.6 V. CLK rises 0.1 ns after the operating point, and OUTP,
  OUTN and VALID are read 6 ns after the edge, inside the high phase of the 16 MHz clock.
- The search decides at both ends of ±8 LSB (±18.75 mV) first and then halves the bracket
  10 times, to 36.6 µV. That is 12 transients of 6.2 ns, about 4.1 s of CPU time a run.
- The output latch starts each step holding OUTN high, as a decision leaves it. Left to the
  operating point it sat balanced between its states, and its fall to one side during the
  decision kicked the latch nodes, so that the schematic tripped at −0.24 mV and not at
  zero. Started from OUTP high, the extracted comparator trips at the same 0.128 mV at
  tt_27.
- The post script reads the logged steps back. It fails unless every step decided (VALID
  high, OUTP and OUTN at opposite rails), OUTN wins at the lower end and OUTP at the upper,
  every later step lies inside the bracket of the steps before it, and the last bracket is
  no wider than 36.6 µV. It prints the middle of that bracket as ``offset_mv``. A trip point
  outside the range fails the run and never reads as an end of the range.

For a row with ``samples = N``, signoff runs the deck once for each sample with
``.option seed`` from 1 to N, and loads the kit's mismatch sections (``mos_tt_mismatch`` of
``cornerMOSlv.lib``, and the ``_mismatch`` sections of the resistor, capacitor and HBT
libraries) in place of the typical ones. There every sg13_lv_nmos and sg13_lv_pmos draws
four Gaussian deviations.

.. list-table:: Mismatch of one device in the kit's model, W and L in µm
   :header-rows: 1

   * - parameter
     - NMOS
     - PMOS
   * - threshold, delvto
     - 3.9 mV / √(W L)
     - 2.2 mV / √(W L)
   * - current factor, factuo
     - 0.5 % / √(W L)
     - 0.33 % / √(W L)
   * - W
     - 4 nm
     - 4 nm
   * - L
     - 2 nm
     - 2 nm

We printed the delvto of three devices of seed 3 before and after an ``alterparam`` and
``reset`` in one run by hand, and they were equal, so a search keeps its sample. The
extracted netlist gives each finger of the input pair as a device of its own, which leaves
the gate area of a side unchanged.

.. list-table:: Offset rows, all stretch rows on the figure offset.offset_mv
   :header-rows: 1

   * - row
     - runs
     - bounds (mV)
     - reason
   * - offset_sigma_mv
     - 40 samples at tt_27, sigma
     - at most 2
     - the locked specification
   * - offset_mean_mv
     - 40 samples at tt_27, mean
     - −1.5 to 1.5
     - the nominal bound widened by 0.5 mV, the spread of a 40-sample mean
   * - offset_nominal_mv
     - no mismatch, every corner
     - −1 to 1
     - under half an LSB and half the sigma target

Results
~~~~~~~

The rows come from ``signoff run signoff/sar_adc.toml`` at commit ffd7092, and the 200
samples from ``make mc`` at the same commit (``doc/runs/offset_mc.rst``, every sample in
``doc/runs/offset_mc.csv``).

.. list-table:: Offset of the extracted comparator, commit ffd7092
   :header-rows: 1

   * - figure
     - value
   * - sigma, 40 samples
     - 4.37 mV (row missed, at most 2)
   * - mean, 40 samples
     - 0.25 mV
   * - sigma, 200 samples
     - 4.23 mV, 95 % interval 3.85 to 4.69 mV
   * - mean, 200 samples
     - 0.44 mV, 95 % interval −0.15 to 1.03 mV
   * - largest of 200
     - 13.2 mV (seed 168)
   * - nominal at tt_27, tt_m40, tt_85, ff_m40, ff_85
     - 0.128 mV
   * - nominal at ss_m40, ss_85
     - 0.092 mV

Without mismatch the comparator trips at 0.09 to 0.13 mV at every corner, so the wiring
leaves little systematic offset. The sigma misses the stretch row by a factor of two.

Hand calculation
~~~~~~~~~~~~~~~~

``python -m aubsize.sizing.offset`` estimates the sigma from the kit's threshold coefficients
(read by ``aubsize.sizing.mismatch``) and the drawn sizes.

- The input pair adds its Pelgrom sigma, √2 A\ :sub:`VT` / √(W L) with W L the gate area of
  a side.
- The enable PMOS have their gates on the integrator nodes, so their Pelgrom sigma adds to the
  integrator difference and reaches the input divided by the integrator gain.
- The gain is the drawn pair's gm/Id at its evaluation bias (an ngspice operating point with
  the drains at mid supply) times the fall of the integrator nodes until the latch takes over.
  The latch takes over once the enable PMOS conduct, one PMOS threshold below VDD, read from
  the device table at L = 0.13 µm.

``python -m aubsize.compare.offset`` prints the same estimate and holds it against ngspice.
With ``--extracted`` it checks the gain by simulation. It raises the gates of the INP-side
device of each latch pair by 20 mV through a source in the extracted netlist, and the offset
bench finds how far the trip point moves at tt_27 without mismatch. Each pair's share at the
input is its Pelgrom sigma times that shift over 20 mV. With ``--values`` it holds the
estimate against the 40-sample sigma of a signoff run, and fails outside 0.7 to 1.4
(``make check-offset``). ``make signoff`` no longer runs it, and ``aubsize compare`` holds the
estimate against the 200 samples of ``make mc`` instead (section Predictions against ngspice).

The figures below come from this command at commit 4fa152d, on the signoff run of ffd7092.
At that commit the comparison was part of ``aubsize.sizing.offset``, with the same options.

::

    python -m aubsize.sizing.offset --extracted build/extracted/comparator.spice \
        --values build/signoff/sar_adc/spec/values.csv

.. list-table:: Hand estimate at tt_27
   :header-rows: 1

   * - term
     - value
   * - input pair, 3.2 µm² a side
     - 3.08 mV
   * - gm/Id at evaluation
     - 17.95 /V
   * - fall until the latch takes over
     - 0.411 V
   * - integrator gain
     - 7.38
   * - enable pair, 0.13 µm² a side, at the integrator nodes
     - 8.63 mV
   * - enable pair at the input
     - 1.17 mV
   * - estimate
     - 3.30 mV
   * - 40-sample sigma over the estimate
     - 1.33
   * - 200-sample sigma over the estimate
     - 1.28

.. list-table:: Gate shifts of 20 mV on the extracted comparator
   :header-rows: 1

   * - pair
     - trip point moves by
     - share at the input
   * - enable PMOS
     - 2.856 mV, a gain of 7.00
     - 1.23 mV
   * - reset NMOS
     - −0.110 mV
     - 0.08 mV
   * - cross-coupled latch PMOS
     - 1.831 mV
     - 0.79 mV
   * - cross-coupled latch NMOS
     - 0.842 mV
     - 0.64 mV
   * - input pair and all four, root sum square
     -
     - 3.47 mV

We first took the fall until the reset NMOS let go of the latch nodes (0.78 V, a gain of 14)
and counted the reset pair beside the enable pair. The gate shifts showed that the reset pair
hardly moves the trip point and that the enable pair acts through a gain of 7.0, so the
estimate now ends the integration where the enable devices conduct.

The simulated sigma lies 1.28 to 1.33 times above the estimate, inside the band. The
estimate counts threshold mismatch only, and two parts of the kit's model lie outside it.
The cross-coupled pairs add 0.8 and 0.6 mV. The current factor, W and L vary as well, and
an L sigma of 2 nm is 1.5 % of the 0.13 µm latch devices and 1 % of each 0.2 µm finger of
the pair.

Drawn offset pair
~~~~~~~~~~~~~~~~~

The tables above are of the hand pair. The drawn pair is now the offset pair, 7.64 µm² a side
at L = 0.5 µm. ``make mc`` at commit 16fd279 gave 200 samples (``doc/runs/offset_mc.rst``), and
``python -m aubsize.sizing.offset --extracted`` on the same commit gave the hand estimate and
the gate shifts.

.. list-table:: Offset of the drawn pair at tt_27, commit 16fd279
   :header-rows: 1

   * - figure
     - value
   * - sigma, 200 samples
     - 3.14 mV, 95 % interval 2.86 to 3.49 mV (row missed, at most 2)
   * - mean, 200 samples
     - 0.21 mV, 95 % interval −0.23 to 0.65 mV
   * - input pair, Pelgrom
     - 2.00 mV
   * - gm/Id at evaluation, integrator gain
     - 14.5 /V, 5.98 (5.94 by gate shift)
   * - enable pair at the input
     - 1.44 mV (1.45 by gate shift)
   * - cross-coupled PMOS, NMOS at the input, by gate shift
     - 1.06 mV, 0.98 mV
   * - hand estimate, pair and enable pair
     - 2.46 mV, 200-sample sigma 1.28 times this
   * - pair and all latch pairs by gate shift
     - 2.86 mV

.. list-table:: Offset rows of the drawn pair, clean-clone .ci/run at e661df5
   :header-rows: 1

   * - figure
     - value
   * - sigma, 40 samples at tt_27
     - 3.01 mV (stretch row missed, at most 2)
   * - mean, 40 samples at tt_27
     - −0.53 mV (stretch row met, ±1.5)
   * - nominal at tt_27, tt_85, ss_85, ff_85
     - −0.092 mV (stretch row met, ±1)
   * - nominal at tt_m40, ss_m40, ff_m40
     - −0.055 mV
   * - 40-sample sigma over the hand estimate (make check-offset)
     - 1.22

The larger pair halved the pair's term, but the longer devices have a lower gm/Id, so the
integrator gain fell from 7.0 to 5.9 and the latch pairs now give as much as the pair. The
2 mV row would need larger enable and cross-coupled devices, or a larger integrator gain, and
both cost energy, of which 27 fJ are left at ff_85.

.. image:: offset_histogram.png

``make plots`` draws the histogram from ``doc/runs/offset_mc.csv``, with the Gaussian of the
sample sigma and of the hand estimate, and the S-curve ``scurve.png`` from the noise bench's
record at tt_27 (by default ``build/signoff/sar_adc/spec/noise/tt_27/scurve.txt`` of the last
signoff run). The S-curve below is of the drawn pair's 800-decision run at tt_27, commit
63fd85d.

.. image:: scurve.png


Noise, memory and kickback
--------------------------

The noise bench (``aubsize.benches.noise``) measures the input-referred noise of the extracted
comparator from the noise of its own devices, the shift of its trip point with its last
decision, and the kickback onto inputs that float on the sampled capacitance. signoff runs it
once a corner as a command bench, and it runs ngspice itself in the corner's run folder. The
static check of its noise sources is a second command bench, ``aubsize.benches.trnoise_static``.

Noise sources
~~~~~~~~~~~~~

- We place a current source drain to source on every device of the input pair and of the
  latch stage (the enable, latch, reset and latch tail devices), in a copy of the extracted
  netlist that the bench writes for each run. The bench finds these devices by matching their
  gate net and their pair of drain and source nets to the schematic, so the netlist may swap
  drain and source and the pair may change size. The hand pair gives 26 such devices, one for
  each finger. A single source at INP or INN would only measure itself, so there is none.
- The density of each source follows its device through the evaluation. A noiseless decision
  at zero input gives the terminal voltages of each device at every noise step from the start
  of the rising CLK edge, and ``.noise`` at 1 GHz gives the drain-current density of a copy of the
  device held at those voltages. At tt_27 an input finger carries 1.3 pA/√Hz while it
  integrates and 3.2 pA/√Hz once it is in triode, and a reset device 4 pA/√Hz while it holds
  its latch node.
- Each source draws independent Gaussian samples one noise step apart, joined by straight
  lines. A sample of one-sided density S has the rms √(S / (2 step)), the rule of ngspice's
  trnoise. The seed comes from SIGNOFF_SEED and the corner name.
- The samples fill a window from the start of each rising CLK edge to 0.8 times the decision
  time at 0.5 LSB overdrive, and the sources are zero elsewhere (section Noise window and
  guard corners). Each sample is a breakpoint that costs ngspice about four time steps, so a
  window of 1.6 ns at tt_27 holds 26 breakpoints a decision where a source through the whole
  period would hold nearly 1000.
- We include the white density only, and the bench prints the flicker corner of an input
  finger at its integration point. By hand, the flicker density from 20 kHz, about the span of
  one S-curve, up to 1 GHz would add about 3 % to the variance of the decisions at tt_27, or
  under 2 % to sigma.

The straight lines between samples lose part of the noise that an integrator of time T sees.
For a rectangular integration window the loss in variance is about 0.46 × step / T. The
noise step of each corner is the longest on a 1 ps grid of which eight fit in the
integration of the noiseless decision, so the loss is at most 5.8 % in variance, sigma about
3 % low, at every corner. The drawn offset pair integrates in 0.382 ns at ff_m40 and 0.52 ns
at tt_27, which gives steps of 47 ps and 64 ps. We compared the two rules on the same
machine, with other runs on its other cores, so the times are rough.

.. list-table:: Fixed 45 ps step (clean-clone .ci/run at e684384) against the step of each corner (``signoff sim`` at 78a0db2)
   :header-rows: 1

   * - corner
     - comparator_uv at 45 ps
     - comparator_uv at the corner's step
     - wall minutes, 45 ps against the corner's step
   * - tt_27
     - 287.1
     - 274.6 ± 15.5 (64 ps)
     - about 22 against 19
   * - ss_m40
     - 192.7
     - 183.0 ± 8.8 (69 ps)
     - about 39 against 21

The bench places no source on the precharge devices, whose sampled kT/C on the integrator
nodes is divided by the integrator gain, nor on the input stage tail, whose noise is common
to both sides. The wiring resistors of the extracted netlist carry no noise in a transient.

Noise window and guard corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Noise reaches a decision while the integrator nodes fall and while the latch starts to
regenerate. Once the latch nodes have parted by much more than the noise, later noise changes
nothing, although a decision near the trip point takes up to twice the decision time at
0.5 LSB before VALID rises. We ended the window at 0.8 times that decision time, in place of
2.5 times, after paired runs. Each pair made the same 400 decisions, 1.5 sigma either side of
the trip point, with the same samples in both, once with the window of 2.5 times and once cut
short.

.. list-table:: Decisions that changed when the window was cut, 400 a corner (``signoff sim`` headers and netlists of commit 74ffd01, decks of the bench's decide at commit 6aebfe8, driven by a script outside the repository)
   :header-rows: 1

   * - corner
     - window 0.8 times
     - window 0.6 times
     - CPU seconds a decision, 2.5 against 0.8 times
   * - tt_27
     - 0
     - 3
     - 0.53 against 0.29
   * - ss_m40
     - 0
     - 0
     - 0.64 against 0.32
   * - ff_m40
     - 1
     - 2
     - 0.54 against 0.28

A late noise source of rms ε sigma changes a decision 1.5 sigma from the trip point with odds
of about 0.10 ε. One change in 400 puts the noise after 0.8 times under about 1.3 % of the
variance with 95 % confidence, and under 0.7 % of sigma. The CPU seconds come from runs with
other work on the machine's other cores, so they are rough.

With the window cut, ngspice doubled its step after the last sample while a slow decision
still regenerated, and at steps of 0.34 ns it stopped on a time step too small at the stack
node of the VALID gate. Three decks stopped so, at tt_27 and ss_m40, in about 5000 decisions
with windows cut to between 0.55 and 1.25 times. A looser truncation control (trtol = 2) did
not prevent it, since a whole bench at ss_m40 stopped the same way. A flat source on a node
of its own now holds corners every 0.5 ns from the end of the window to 2.5 decision times,
which keeps the step near 0.2 ns. The three decks that had stopped ran through with corners
0.5 ns apart, and one of them stopped again with corners 1 ns apart.

S-curve
~~~~~~~

- The search starts from the trip point of the comparator without noise, which the deck of
  the offset bench finds by bisection on the same extracted netlist (noiseless_trip_uv).
- A ladder of 24 decisions lies at 0.5, 1, 2 and 4 times a first guess of sigma (0.1 LSB)
  either side of that point. A wide S-curve of 24 decisions at 1 and 2 times the sigma fitted
  so far and three short S-curves of 24 at 1.5 times follow. Each stage fits all decisions
  before it.
- The S-curve is 200 decisions at the clock of the design (16 MHz, 60 % high), in a random
  order over two levels 1.3 sigma either side of the trip point. Both levels must hold ones
  and zeros, and their fractions of ones must lie either side of one half.
- The estimate fits all 320 decisions together. It is the cumulative Gaussian most likely to
  give the record, with the trip point moved half a memory term towards the last decision.
  Sigma, the trip point and the memory come with spreads from the Fisher information, and the
  row noise_spread_ratio holds the spread of sigma at 10 % of sigma.
- Each ngspice run makes up to 50 decisions after one noiseless decision at 0.5 LSB, which
  takes the comparator out of its operating point. The bench reads OUTP and OUTN 1 ns before
  each falling CLK edge and fails on a decision that VALID does not mark.

An S-curve of 2 × 400 decisions at ±1.5 sigma gave a spread of about 4.7 %, and the spread
goes as one over the root of the count, so 10 % needs about 180 decisions in the right place.
The bench used to spend 128 decisions on a search from a ladder over ±2 LSB and then 800 on
four levels about the trip points after a one and after a zero. A run with 400 decisions in
that form failed at two corners, where a level of 100 decisions held ones only, because the
old search placed its levels poorly. The noiseless trip point now sets the ladder, and the
two levels hold 100 decisions each.

We chose the counts by simulating the search. The test of the noise bench runs it on Gaussian
comparators with sigma from 0.05 to 0.2 LSB, a trip point within ±0.1 LSB and a memory of
0.2 sigma rms, with the noiseless trip point off by half the memory and 20 µV. The same
simulation, run outside the test on 800 such comparators (seeds 800 to 1599), failed to
bracket once, and the spread of sigma exceeded 10 % three times, with a median of 7.9 %. With
two short S-curves and 224 decisions in the S-curve, the same 800 gave four failures and six
spreads over 10 %.

Memory and the integration rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks of commit 7ea0451 ran with ngspice's default truncation control and steps of up to
1 ns through the reset, and with them the extracted comparator seemed to remember its last
decision. Without noise at ss_m40 it decided one at −1.17 mV three times after a one, and
zero at +1.4 mV after a zero. At ff_m40 it leaned the other way, its trip point about 0.8 mV
higher after a one. The same decisions with steps of at most 10 ps, as in the decision bench,
showed no such shift: at ss_m40 the trip point lay between 50 and 100 µV after either decision,
in steps of 50 µV. So did the decks with trtol = 1, whose truncation control is seven times
tighter. Gear's method also removed the shift, but it held the latch at its balance point
through a whole CLK high phase at ff_m40. The bench runs with trtol = 1, at about 3 % more CPU
time on 40 decisions at tt_27.

The fit keeps the memory term, and memory_uv, the trip point after a zero less the trip point
after a one, stays in the bench as a check that the decks follow the comparator.

Solver and reset steps
~~~~~~~~~~~~~~~~~~~~~~

The decision decks solve with KLU and take steps of up to 5 ns through the reset. KLU had
once stopped on a time step too small at ff_85 and warns of a singular matrix at the internal
noise nodes of the device models, so every node carries a 1 TΩ shunt to ground (``rshunt``),
which draws 1 pA at 1 V. We reran one deck of 41 decisions at tt_27 from the clean-clone
.ci/run at 1c0552b four ways, which we stopped before it ended.

.. list-table:: One decision deck at tt_27, 41 decisions with the same noise sources
   :header-rows: 1

   * - solver and longest step
     - CPU seconds
     - decisions equal to the first row
   * - sparse, 1 ns
     - 48.1
     - 41
   * - sparse, 5 ns
     - 42.5
     - 41
   * - KLU, 5 ns
     - 23.5
     - 41
   * - KLU and rshunt, 5 ns
     - 24.2
     - 41

The whole bench with KLU, the shunt and 5 ns steps (``signoff sim`` at e966364) gave
0.128 ± 0.006 LSB at ff_85, 0.098 ± 0.005 at ff_m40, 0.130 ± 0.006 at ss_85 and
0.149 ± 0.007 at tt_85, against 0.141, 0.100, 0.134 and 0.141 LSB from the sparse solver with
1 ns steps and a fixed 45 ps noise step (clean-clone .ci/run at e684384). Each corner took 9
to 11 CPU minutes.

Kickback
~~~~~~~~

Each input of the extracted comparator sits on the 64 kit cap_cmim units of a side of
``design/sizes.json`` (capacitor.sampled_pf, 4.99 pF of 7.16 µm units since the CDAC's unit
was sized on the converter's differential mismatch, 9.27 pF before), top plate on the input. The top plates float as during a
conversion, set by ``.ic`` without uic. Ideal sources drive the bottom plates and step them
15 ns before each rising edge, in the reset, so that the differential input alternates
between +0.5 and −0.5 LSB. After one decision from the operating point, the bench takes the
change of the differential input from the start of each of eight decisions to the start of
the next, less its change across the bottom-plate step between them. kickback_lsb is the
largest of these in LSB.

kickback_lsb holds with ideal sources on the bottom plates. In the converter the drawn CDAC
drivers hold the plates, of opposite kind and unequal strength on the two sides, so the kick
during a decision differs between the two top plates with the code and moves the decision
level. The DNL rows of the pending list name this. No bench of the project measures it yet.

Static check of the sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``aubsize.benches.trnoise_static`` holds one unit of the drawn pair (two fingers) at the
terminal voltages that an input finger of the extracted comparator has halfway through the
integration of the noiseless decision, and compares two sources on it with ``.noise`` of the
same unit.

- trnoise_ratio: a trnoise current source, drain to source, with the rms of its samples from
  the 1 GHz density and a step of 45 ps, over 2.5 µs.
- window_ratio: the windowed source exactly as the noise bench writes it (the same function,
  window and step), with the same density at every point, over 36 runs of 100 periods, which
  hold about as many drawn points as 12 runs of the former window of 2.5 decision times.

Each ratio is the power of the drain current between 100 MHz and 1 GHz, from an FFT of the
record, over the integral of the ``.noise`` density across the same band, the latter times
the fraction of time that drawn samples cover for the windowed source. The band starts a
decade or more above the flicker corner, which the bench checks, and ends where the straight
lines lose under 2 % of the density. The spread of each ratio follows from the sample
variances for Gaussian samples (1/√K for K bins of a continuous record), and the bench fails
if it exceeds 0.025. The rows hold each ratio between 0.9 and 1.1, four spreads of 0.025. A
source at twice or half the power, which includes a one-sided density read as two-sided, lies
far outside (``tests/test_noise.py``).

The S-curve uses the windowed source, so window_ratio is the check that covers it.
trnoise_ratio checks trnoise, which the bench does not use.

Results
~~~~~~~

Both benches ran in the clean-clone ``.ci/run`` of commit fd414b5 with an empty HOME, held to
two cores by ``taskset -c 0,1``, with the drawn offset pair, 320 decisions a corner, the noise
step of each corner, KLU, and the window of 0.8 decision times with its guard corners. The
verdict was SIGNOFF OPEN, with only rows of the pending list open, and every row of the
comparator passed at every corner but the offset stretch row.

.. list-table:: Noise bench on the extracted comparator, clean-clone .ci/run at fd414b5
   :header-rows: 1

   * - corner
     - comparator_noise_lsb (max 0.35, stretch 0.25)
     - comparator_uv
     - noise_spread_ratio (max 10 %)
     - trip_uv
     - noiseless trip (µV)
     - memory_uv
     - kickback_lsb (stretch max 0.1)
     - integration_ns
     - noise step (ps)
     - latest decision / window (ns)
     - flicker corner (MHz)
   * - tt_27
     - 0.119 ± 0.009
     - 279
     - 7.6 %
     - −89
     - −92
     - −41 ± 58
     - 2.0 × 10⁻⁵
     - 0.52
     - 64
     - 2.96 / 1.60
     - 1.4
   * - tt_m40
     - 0.100 ± 0.008
     - 234
     - 8.3 %
     - −61
     - −55
     - −91 ± 42
     - 2.5 × 10⁻⁶
     - 0.45
     - 56
     - 2.90 / 1.57
     - 1.8
   * - tt_85
     - 0.120 ± 0.009
     - 282
     - 7.6 %
     - −108
     - −92
     - 110 ± 63
     - 2.0 × 10⁻⁵
     - 0.59
     - 73
     - 2.92 / 1.61
     - 1.2
   * - ss_m40
     - 0.091 ± 0.007
     - 213
     - 7.9 %
     - −27
     - −55
     - 25 ± 44
     - 5.4 × 10⁻⁶
     - 0.56
     - 69
     - 4.73 / 2.07
     - 1.6
   * - ss_85
     - 0.116 ± 0.009
     - 273
     - 7.6 %
     - −138
     - −92
     - 49 ± 54
     - 2.8 × 10⁻⁵
     - 0.70
     - 87
     - 4.04 / 2.09
     - 1.1
   * - ff_m40
     - 0.088 ± 0.007
     - 206
     - 7.6 %
     - −47
     - −55
     - −54 ± 45
     - 1.6 × 10⁻⁵
     - 0.38
     - 47
     - 2.07 / 1.18
     - 2.0
   * - ff_85
     - 0.118 ± 0.009
     - 276
     - 8.0 %
     - −84
     - −92
     - 14 ± 51
     - 2.4 × 10⁻⁵
     - 0.52
     - 64
     - 2.23 / 1.28
     - 1.3

The spread follows each figure after ±. The noise lies between 0.088 and 0.120 LSB, inside
both rows, and rises with temperature as kT does. The spread of sigma is 7.6 to 8.3 % of
sigma.

- The 800-decision bench with the window of 2.5 times (clean-clone .ci/run at e661df5) gave
  0.080 to 0.141 LSB with spreads near 4.7 %. The new figures are 6 % lower on average over
  the seven corners, about 1.7 spreads of that mean. The simulated search puts the estimator
  1 to 2 % low, and the paired runs put the cut window under 0.7 % of sigma.
- The trip point lies 27 to 138 µV below zero, within 46 µV of the noiseless trip point of the
  bisection, whose resolution is 37 µV. Both lie inside the ±1.17 mV that the decision bench
  holds.
- The memory stays within 2.2 spreads of zero, farthest at tt_m40.
- Kickback from the start of one decision to the next stays under 0.1 µV with ideal sources on
  the bottom plates (section Kickback).
- The slowest decision took 1.84 times the decision time at 0.5 LSB (ss_m40, 4.73 ns), inside
  the guard corners, which run to 2.5 times.

.. list-table:: Static check and minutes a corner, from the same run
   :header-rows: 1

   * - corner
     - trnoise_ratio (0.9 to 1.1)
     - window_ratio (0.9 to 1.1)
     - noise bench (min)
     - trnoise_static (min)
   * - tt_27
     - 0.988 ± 0.021
     - 0.971 ± 0.014
     - 1.78
     - 0.53
   * - tt_m40
     - 0.990 ± 0.021
     - 0.990 ± 0.014
     - 1.91
     - 0.55
   * - tt_85
     - 0.968 ± 0.020
     - 1.017 ± 0.015
     - 1.64
     - 0.49
   * - ss_m40
     - 1.001 ± 0.021
     - 1.006 ± 0.013
     - 1.93
     - 0.56
   * - ss_85
     - 1.001 ± 0.021
     - 0.999 ± 0.015
     - 1.76
     - 0.53
   * - ff_m40
     - 0.968 ± 0.020
     - 0.978 ± 0.014
     - 1.74
     - 0.54
   * - ff_85
     - 1.061 ± 0.022
     - 0.977 ± 0.015
     - 1.65
     - 0.49

Two commands ran at a time on the two cores, one thread each, so the minutes from the first to
the last file of each run folder are about its CPU time. The noise bench took 12.4 minutes over
the seven corners, against 66 at e661df5, and trnoise_static 3.7.

Predictions against ngspice
---------------------------

``aubsize compare`` (``make compare``, the last step of ``make signoff``) holds the sizing's
figures of the drawn comparator against a signoff run at every corner of the specification.

- comparator_uv of the noise bench against the noise of the input pair alone on the drawn
  integrator node, from the device table (below).
- decision_ns and energy_fj of the decision bench against the decision deck run on the
  schematic comparator with the drawn pair at the same corner, the time multiplied by
  wiring_time_ratio and the energy raised by wiring_energy_fj of ``design/sar_adc.toml``. The
  runs at ss_m40 and ff_85 are the two that chose the pair (the sizing note, section Offset
  pair and the drawn pair).
- offset_sigma_mv at tt_27, the estimate of ``python -m aubsize.sizing.offset`` against the
  sigma of the 200 samples of ``make mc`` (``doc/runs/offset_mc.csv``).
- offset_sigma_run_mv at tt_27, the run's 40-sample sigma, signoff's row offset_sigma_mv,
  against the band in which a sigma of 40 of those 200 samples lies (below).

A figure misses when it lies more than 20 % from ngspice, or outside its band. ``aubsize
compare`` then prints the worst corner with both figures, and fails unless ``signoff/pending``
holds a row aubsize:miss:prediction_FIGURE. ``aubsize compare --corner NAME BENCH`` compares
the named corners only, for a run that holds some corners, and fails on a named corner whose
figure is missing. This comparison replaced the band of 0.7 to 1.4 of ``make check-offset``,
which ``make signoff`` no longer runs.

.. list-table:: The drawn comparator, tool against ngspice. Tool figures of ``design/sizes.json`` at 22e4e1b, ngspice figures of the noise and decision benches from the clean-clone .ci/run at fd414b5
   :header-rows: 1

   * - corner
     - comparator_uv, tool
     - ngspice
     - deviation
     - decision_ns, tool
     - ngspice
     - deviation
     - energy_fj, tool
     - ngspice
     - deviation
   * - tt_27
     - 165
     - 279
     - −41 %
     - 1.97
     - 1.89
     - +4.4 %
     - 391
     - 368
     - +6.1 %
   * - tt_m40
     - 134
     - 234
     - −43 %
     - 1.90
     - 1.86
     - +2.1 %
     - 381
     - 364
     - +4.5 %
   * - tt_85
     - 193
     - 282
     - −32 %
     - 2.05
     - 1.92
     - +6.7 %
     - 402
     - 397
     - +1.3 %
   * - ss_m40
     - 136
     - 213
     - −36 %
     - 2.47
     - 2.53
     - −2.2 %
     - 366
     - 337
     - +8.6 %
   * - ss_85
     - 198
     - 273
     - −28 %
     - 2.61
     - 2.51
     - +4.2 %
     - 392
     - 377
     - +4.0 %
   * - ff_m40
     - 130
     - 206
     - −37 %
     - 1.49
     - 1.40
     - +6.5 %
     - 397
     - 382
     - +3.9 %
   * - ff_85
     - 188
     - 276
     - −32 %
     - 1.69
     - 1.50
     - +12.1 %
     - 424
     - 421
     - +0.5 %

The decision time and the energy hold within 13 % at every corner. The noise misses at every
corner, worst at tt_m40 with 134 against 234 µV, and stands in the pending list as
aubsize:miss:prediction_comparator_uv.

.. list-table:: Offset sigma at tt_27
   :header-rows: 1

   * - figure
     - tool
     - ngspice
     - deviation
   * - offset_sigma_mv
     - 2.46 mV, ``python -m aubsize.sizing.offset`` at 22e4e1b
     - 3.14 mV, 200 samples of ``make mc`` at 16fd279
     - −21.7 %, a miss
   * - offset_sigma_run_mv
     - 3.14 mV, the same 200 samples
     - 3.01 mV, 40 samples of ``signoff sim signoff/sar_adc.toml offset --corner tt_27 --samples 40`` at 22e4e1b
     - 0.958 times, inside 0.797 to 1.193

The drawn comparator has not changed since 16fd279. ``git diff 16fd279`` shows no change of
``netlist/comparator.spice``, ``aubsize.circuits.comparator`` or the drawn pair, and the layout
generator moved its size checks into ``aubsize.layout.tiles`` while the layout record of the
comparator stayed as it was. So we did not run ``make mc`` again. The 40 samples at 22e4e1b
gave 3.0108 mV, the sigma of the first 40 of the 200 to five digits.

The estimate lies 21.7 % under the 200-sample sigma, just past the 20 %, and stands in the
pending list as aubsize:miss:prediction_offset_sigma_mv. It counts the threshold mismatch of the
input and enable pairs only. The cross-coupled pairs add 1.06 and 0.98 mV at the input by gate
shift (section Drawn offset pair), which bring it to 2.86 mV, 9 % under.

Noise of the pair on the drawn node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``aubsize size`` estimates the noise of the drawn pair at each corner's process and temperature
with the formula of section Hand calculation, v\ :sub:`n`\ :sup:`2` = 4 k T γ / (C (VDD −
V\ :sub:`th`) gm/I), from the device table alone.

- C is the drawn integrator node, 31.6 to 32.0 fF. It holds 14.2 fF of wiring, the design input
  integrator_wiring_ff, which ``python -m aubsize.sizing.comparator`` read from the comparator
  extracted by ``signoff extract signoff/sar_adc.toml comparator`` at 22e4e1b (14.20 fF on
  stage1_p, 14.25 fF on stage1_n). The table adds the pair's drains, the precharge drain with
  the PMOS off, the enable gate with the PMOS off and the reset gate with the NMOS on, the
  states that these devices hold while the node falls.
- VDD − V\ :sub:`th` is the fall until the reset NMOS lets go, as in the sizing of the pair.
- The pair carries the current that takes this node through that fall in the design's
  integration_ns of 1 ns, 23 to 27 µA a side, as the sizing gives the noise pair its current.
  The table gives gm/I and γ at that current density, 15.6 to 22.6 /V and 0.74 to 0.77.

The estimate lies 28 to 43 % under the noise bench of fd414b5 (27 to 45 % under that of
e661df5). Two things that it leaves out account for this.

- The current. The drawn input stage carries 52 µA a side at tt_27 in the ngspice operating
  point that the offset estimate uses, twice the estimate's, and the bench's integration takes
  0.52 ns, not 1 ns. At that current density the table gives gm/I = 14.6 /V and γ = 0.78, and
  the same formula 189 µV instead of 165 µV.
- The latch. The bench places noise sources on the enable, latch, reset and latch tail devices
  as well as on the pair. With the pair at 189 µV, the rest of the 279 µV at tt_27 (fd414b5),
  205 µV in quadrature, comes from the latch stage. The architecture note (section Sign-off
  configuration) found the same from the planted fault comparator_min_size, whose pair at the
  kit's minimum size left the noise at 0.15 LSB.

We kept the formula and the design's integration time, and the miss stays listed.

Band of the 40-sample sigma
~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff runs the 40 samples of the row offset_sigma_mv with seeds 1 to 40, and ``make mc`` runs
seeds 1 to 200 on the same comparator, so the 40 are the first of the 200. We hold the 40-sample
sigma s\ :sub:`40` against the 200-sample sigma s\ :sub:`200` by its distribution given
s\ :sub:`200`.

- About their own means, the squares of the 40 offsets, of the other 160 and the one term
  between the two means add up to the squares of all 200. For Gaussian offsets the three are
  independent, σ\ :sup:`2` times chi-square of 39, 159 and 1 degrees of freedom.
- The share of the 40 in the whole is then Beta(19.5, 80) whatever σ, and
  s\ :sub:`40`\ :sup:`2` / s\ :sub:`200`\ :sup:`2` is that share times 199/39.
- Its 95 % band puts s\ :sub:`40` between 0.797 and 1.193 times s\ :sub:`200`, 2.51 to 3.75 mV
  about the 3.144 mV of ``make mc`` at 16fd279.

The chi-square band of a 40-sample sigma about a known σ, 0.779 to 1.221, and the F(39, 199)
band of 40 samples drawn apart from the 200, 0.767 to 1.253, are both wider, since the 40 share
their scatter with the 200. ``aubsize.compare.offset.subset_band`` computes the band from the
counts, and a second simulation in ``tests/test_compare.py``, 20 000 sets of 200 Gaussian
samples, puts 94.7 % of the ratios inside it, where it allows 95 ± 0.5 %.
