Sizing
======

``aubsize size`` sizes the CDAC unit capacitor, the sampling switch, the rest of the CDAC and
the comparator input pair from the design choices in ``design/sar_adc.toml``, the locked
specification and the device table. It writes ``design/sizes.json``, which sign-off holds equal to a rebuilt copy.
``make update`` rebuilds the device table and the sizes and copies both into ``design/``.

Every figure below comes from ``design/sizes.json`` as committed at ed00e88, unless a
paragraph, table or section names another run. The LSB is the specification's least full scale over 1024,
2.344 mV.

Device table
------------

``aubsize devices`` writes ``design/device_table.csv``. It measures sg13_lv_nmos and
sg13_lv_pmos in ngspice with the kit's models, at tt, ss and ff and at −40, 27 and 85 °C,
for L of 0.13, 0.2, 0.3, 0.5 and 1 µm. Each sweep runs |Vgs| from 0 to 1.2 V in 50 mV steps
at |Vds| = 0.6 V with the source on the bulk. The device is 10 µm wide in one finger, and
every figure is given per µm of width.

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - id, gm, gds
     - drain current, transconductance and output conductance
   * - cgg, cgd
     - gate and gate-drain capacitance with the overlaps
   * - cdd
     - drain capacitance with the overlap and the drain junction
   * - sid
     - one-sided drain-current thermal noise density
   * - vth
     - threshold voltage

PSP's own cgg, cgd and cdd leave out the overlap capacitances, and its cdd leaves out the
junction, so the generator adds cgsol, cgdol and cjd. ``tests/test_devices.py`` holds the
table against a separate ``.noise`` run (sid within 10 % in power, so a two-sided density
would fail) and against AC runs (cgg within 2 %, cdd within 5 %).

The 10 µm device stands for narrow fingers only roughly. At the same current density a
0.15 µm finger reaches a higher gm/id with a lower γ, and the pair check below shows it.

Unit capacitor
--------------

The kit's cap_cmim gives 1.5 fF/µm² of area and 0.04 fF/µm of perimeter at the typical
corner, 0.9 and 1.1 times the area term at bcs and wcs, and a mismatch of 1 % over the square
root of the area in µm². ``aubsize.sizing.capacitor`` reads each of these from the kit's
model files.

The mid-code DNL is the error of the 511/512 step. With a MSB bits and b = 10 − a LSB bits,
one side's step has the sigma

   σ\ :sub:`side` = σ\ :sub:`unit` √((2\ :sup:`a` − 1) 4\ :sup:`b` + 2\ :sup:`b` − 1) LSB,

or 127.06 σ\ :sub:`unit` for 6 + 4. The converter's weight of each bit is the mean of the two
sides' normalised weights, whose mismatch is independent, so the converter's step has
σ\ :sub:`side` / √2, 89.84 σ\ :sub:`unit`. The sizing holds this differential sigma to the
target of 0.13 LSB, which asks 47.8 µm² a unit. Before 9255bef it held the one-sided sigma and
drew 95.6 µm².

The kT/C target of 0.02 LSB asks 4.50 pF a side at ff_85, the smallest capacitors at the
highest temperature. It now binds for every partition, by a few percent over mismatch. The
side is the larger of the two, snapped up to the 5 nm grid, and ``design/sizes.json`` keeps
both DNL figures as ``dnl_sigma_one_side_lsb`` and ``dnl_sigma_differential_lsb``.

.. list-table:: Unit and array a side, kT/C of the differential sample at ff_85, ``design/sizes.json`` at 1780fa1
   :header-rows: 1

   * - partition
     - mismatch asks (µm²)
     - unit side (µm)
     - unit (fF)
     - units (MSB + LSB)
     - sampled (pF)
     - kT/C (µV)
     - DNL sigma, one side (LSB)
     - DNL sigma, converter (LSB)
   * - 5 + 5
     - 94.0
     - 10.150
     - 156.2
     - 31 + 32
     - 5.00
     - 46.9
     - 0.176
     - 0.124
   * - **6 + 4**
     - **47.8**
     - **7.160**
     - **78.0**
     - **63 + 16**
     - **4.99**
     - **46.9**
     - **0.177**
     - **0.125**
   * - 7 + 3
     - 24.1
     - 5.045
     - 39.0
     - 127 + 8
     - 4.99
     - 46.9
     - 0.179
     - 0.126

The split changes the unit count and not the capacitance that mismatch demands. The LSB
count includes the termination unit. The kT/C of 46.9 µV is 0.020 LSB.

``tests/test_capacitor.py`` draws the units of both sides apart in a Monte Carlo of 4000 fixed
samples, normalises each side's weights to its own total and takes the converter's weight as
their mean. The one-sided and the converter's mid-code sigma stand √2 apart and each on its
formula, within four standard errors of a 4000-sample sigma (4.5 %), for 6 + 4 and 7 + 3.

Two second simulations back these figures.

- kT/C. A 1.00 pF cap_cmim charged through an sg13_lv_nmos switch at tt and 85 °C holds 1.033
  times kT/C in ``.noise`` integrated from 1 kHz to 1 THz (``capacitor.simulate_ktc`` at
  ed00e88). The switch model's channel noise at zero drain bias lies 3.5 % above
  4kT g\ :sub:`ds`. The test bound is 0.95 to 1.10 in power.
- Mismatch. 200 pairs of the drawn 7.16 µm unit with the kit's cap_typ_mismatch library and
  seed 1 give σ\ :sub:`pair`/√2 = 1.331 × 10\ :sup:`−3`, against 1.397 × 10\ :sup:`−3` from
  the sizing (ratio 0.953, ``capacitor.simulate_mismatch`` at 1780fa1). The bound of 0.85 to
  1.15 is three standard errors of a 200-pair estimate and leaves out a factor of √2.

Sampling switch
---------------

The switch is an sg13_lv_nmos whose gate a boost capacitor lifts above the input while
tracking. Its figures come from an exact tracking model. ``aubsize.sizing.switch`` tabulates
the channel current against vin and the drop across the switch in one ngspice sweep a
corner, and solves C dv\ :sub:`C`/dt = i(vin, vin − v\ :sub:`C`) over one input period at
the N coherent instants. The differential held samples then give the SFDR.

The gate sits at s (vin + VDD), where s = C\ :sub:`B` / (C\ :sub:`B` + C\ :sub:`P`) is the
share of the boost that reaches the gate.

- C\ :sub:`P` is what the gate and boost nodes see to fixed nets: the n-well of the
  boost-side PMOS, junctions and wiring. The switch's own gate to channel capacitance moves
  with the input, so it takes no share.
- With s below 1 the gate drive falls by (1 − s) vin as the input rises, and the resistance
  grows across the input range. At s = 10/11 a 0.66 µm switch gives only 56 dB at ss_m40,
  against 77 dB with the full VDD, so the share decides the switch.
- The boost capacitor is the larger of ten times the switch's gate capacitance and
  s/(1 − s) C\ :sub:`P` for the design's boost_share of 0.95. C\ :sub:`P` is the design input
  boost_parasitic_ff, 15 fF, a hand estimate until the extracted cell calibrates it.

The architecture note sized the switch near 50 Ω from the first-order error
R(vin) C dvin/dt. The tool finds that a switch of about ten times that resistance meets the
77 dB design target once the gate follows the input. The two sides swing in opposite senses,
so the differential sample keeps only the even part of R about the common mode, and the
share's drop of drive bends R enough to give it one.

The least width that meets 77 dB at every corner is 1.025 µm at L = 0.13 µm. The switch is
sized against the wcs capacitors, 5.49 pF a side, at every corner. On the 9.27 pF of the
one-sided unit it was 1.67 µm (6179d00).

Tracking lasts from the first rising CLK edge to the falling edge of the last tracking cycle at
the shortest high phase, (3 − 1 + 0.4) / 16 MHz = 150 ns. ``design.tracking_s`` gives it from
the clock of ``design/sar_adc.toml`` to the sizing and to the track bench alike. Before 0eb1977
the sizing took three whole cycles, 187.5 ns.

.. list-table:: Sized switch, W = 1.025 µm, L = 0.13 µm, s = 0.950, 5.49 pF, 476.6 kHz at −0.5 dBFS, ``design/sizes.json`` at 1780fa1
   :header-rows: 1

   * - corner
     - Ron over the input (Ω)
     - SFDR, tracking model (dB)
     - SFDR, first order (dB)
   * - tt_27
     - 737 to 1150
     - 80.9
     - 81.1
   * - tt_m40
     - 682 to 1145
     - 79.3
     - 79.4
   * - tt_85
     - 817 to 1214
     - 81.9
     - 82.1
   * - ss_m40
     - 731 to 1282
     - 77.0
     - 77.2
   * - ss_85
     - 874 to 1357
     - 79.2
     - 79.4
   * - ff_m40
     - 648 to 1005
     - 82.7
     - 82.8
   * - ff_85
     - 792 to 1101
     - 85.3
     - 85.4

- The SFDR binds at ss_m40. Settling has 7.7 dB of resistance to spare (7.4 ns worst time
  constant against the 150 ns of tracking).
- The gate capacitance with overlaps is 2.05 fF. The share still sets the boost capacitor at
  287 fF, a cap_cmim of 13.785 µm side, 140 times the gate.

The drawn switch on the new sampled capacitance passes signoff's DRC, LVS and PEX, and the
track bench on the extracted cell meets every row at every corner. We ran
``signoff run signoff/sar_adc.toml --only drc,lvs,pex`` and
``signoff sim signoff/sar_adc.toml track --corner C`` at each corner on the bootstrap and
sampled units of b32907f (about 55 s a corner on one core).

.. list-table:: Track bench on the extracted bootstrap of b32907f, 64 units of 7.16 µm a side
   :header-rows: 1

   * - corner
     - switch_sfdr_db (at least 70, aim 75)
     - track_error_lsb (at most 0.25)
     - switch_stress_v (at most 1.5)
     - bootstrap_ua (aim 3)
   * - tt_27
     - 90.9
     - 5.7e-7
     - 1.407
     - 0.341
   * - tt_m40
     - 90.3
     - 2.2e-6
     - 1.407
     - 0.334
   * - tt_85
     - 88.8
     - 7.4e-6
     - 1.409
     - 0.377
   * - ss_m40
     - 85.3
     - 9.4e-7
     - 1.412
     - 0.342
   * - ss_85
     - 89.6
     - 9.7e-6
     - 1.411
     - 0.337
   * - ff_m40
     - 90.0
     - 1.5e-6
     - 1.405
     - 0.364
   * - ff_85
     - 81.3
     - 8.2e-5
     - 1.410
     - 0.453

Full-scale step
~~~~~~~~~~~~~~~

After a full-scale step the top plate starts at the other rail. A gate that rose at once to
s (vin + VDD) would stand up to 2.3 V over the top plate, so the cell holds its gate at most
gate_lead_v = 1.3 V above the top plate while the plate follows, under the 1.5 V device
limit. ``switch.step_error`` runs two switches with behavioural gates
min(s (vin + VDD), v\ :sub:`top` + 1.3 V) through the 150 ns of tracking. At 1.025 µm on
5.49 pF the error left is at most 1.6 × 10\ :sup:`−6` LSB (ss_85), near the floor of the
transient's tolerance (``design/sizes.json`` at 1780fa1). At 0.66 µm it would be 1.7 LSB at ss_85, far past
the 0.25 LSB target, and 0.28 LSB in 187.5 ns (``switch.step_error`` at 22e4e1b).

A transient of two sg13_lv_nmos switches with behavioural gate sources, tracking a plain
capacitor, agrees with the tracking model with the full VDD on the gate at the width of
0.66 µm (80.70 dB against 80.70 dB at tt_27) and at a quarter of it (58.92 dB against
58.92 dB). We ran it with ``switch.simulated_error`` at ed00e88. The test bound is 1 dB, and
a factor of 2 in a harmonic would move the figure by 6 dB.

CDAC
----

``aubsize size`` writes the section ``cdac`` of ``design/sizes.json``, which the netlist and the
layout of cdac_p and cdac_n read: the unit and bridge sides, the output stage of every bit's
driver, the three-state stages and input switches of the two range units, and the X reset. It
also states what the CDAC is predicted to do at every corner, the nominal full scale, the
settling of each step and the switching current, for the settle bench to hold against.
``aubsize.sizing.cdac`` holds the formulas and the RC model. Every figure of this section comes
from ``design/sizes.json`` at 721fca8.

The parasitics that the schematic lacks are design inputs in the ``[cdac]`` table of
``design/sar_adc.toml``, each with a comment naming the run that made it.

.. list-table:: Design inputs from make calibrate at 2531d6b
   :header-rows: 1

   * - input
     - value (fF)
     - source
   * - x_ff, X to everything but T
     - 80.94
     - mean of cdac_p and cdac_n
   * - tx_ff, X to T
     - 0.75
     - mean of cdac_p and cdac_n
   * - top_ff, the CDAC's own parasitic on T
     - 54.05
     - mean of cdac_p and cdac_n
   * - comparator_ff, tt, ss, ff
     - 34.23, 33.89, 34.54
     - the extracted comparator
   * - switch_top_ff
     - 1.51
     - the extracted bootstrap
   * - route_ff
     - 12
     - hand estimate until the top is drawn

Bridge
~~~~~~

The bridge is one MIM of its own size. The LSB array spans exactly one MSB unit when

   C\ :sub:`b` = (16 C\ :sub:`u` + C\ :sub:`X`) / 15 − C\ :sub:`TX`,

with 2\ :sup:`lsb_bits` in place of 16 for other partitions. C\ :sub:`X` is the capacitance
of X to everything but T, and C\ :sub:`TX` the coupling of X to T in parallel with the bridge.
With a unit of 78.04 fF the bridge asks 87.89 fF. Its side solves the area and perimeter terms
together and goes to the nearest even grid step, 7.60 µm, which draws 87.86 fF and leaves
0.006 LSB at each 16-code boundary at typical capacitors. C\ :sub:`X` is mostly wiring, which
does not follow the MIM corner, so the boundaries move to −0.062 LSB with wcs and 0.087 LSB with
bcs capacitors.

A drawn bridge whose parasitics move gives the code below each carry into the MSB array a DNL
of (15)(1 − 16 w), with w the weight of an LSB-array unit in MSB units
(``boundary_dnl_lsb``). At this unit a fF more of C\ :sub:`TX` moves it by −0.167 LSB and a
fF more of C\ :sub:`X` by +0.011 LSB. A test holds the formula against the code widths of an
ideal SAR loop on the bit weights.

Full scale
~~~~~~~~~~

The range units make the DAC span larger than the input span, and the converter's nominal
full scale is

   FS = 2 VDD C\ :sub:`DAC` / (C\ :sub:`DAC` − C\ :sub:`range` + C\ :sub:`T`),

with C\ :sub:`DAC` the 64 units of a side at the corner's MIM corner, C\ :sub:`range` two of
them and C\ :sub:`T` the whole T node: the CDAC's own parasitic, the comparator's input at the
process, the switch's TOP and the route. The sizes give FS and its LSB at every corner.

.. list-table:: Nominal full scale
   :header-rows: 1

   * - corners
     - unit (fF)
     - C\ :sub:`T` (fF)
     - full scale (Vpp)
     - LSB (µV)
   * - tt_27, tt_m40, tt_85
     - 78.04
     - 101.79
     - 2.4264
     - 2369.5
   * - ss_m40, ss_85 (wcs)
     - 85.73
     - 101.45
     - 2.4310
     - 2374.0
   * - ff_m40, ff_85 (bcs)
     - 70.35
     - 102.10
     - 2.4208
     - 2364.0

Leaving the comparator's 34.2 fF out of C\ :sub:`T` would state the full scale about 0.7 % high.

Drivers
~~~~~~~

Each step must settle to 0.25 LSB of T within 30 ns of the bit cycle. The time constant of one
driver on its own units is no figure for it, since the other drivers hold their plates through
their own resistance and change the settling several-fold. The sizing therefore solves the RC
network of one side as a whole.

- The nodes are T, X and every bottom-plate net. The units and the bridge join them as the
  netlist has them, C\ :sub:`T` and C\ :sub:`X` go to ground, and C\ :sub:`TX` joins T and X.
- Each plate returns to its driver's rail through a resistance from the kit's devices at the
  corner, from one ngspice sweep of the stages' current against their drop. A stage that moves
  its plate is the resistance that settles a lone capacitor from the full swing to a 2048th in
  the same time as the stage does, which holds the slow start in saturation. A stage that
  holds its plate is its on-resistance.
- T and X float. They follow the plates through the capacitance, and the generalised
  eigenvectors of the plates' conductance and capacitance give T as a sum of decaying
  exponentials. The settling time is when T last leaves 0.25 LSB of its final value, the LSB
  being the settled step of bit 9 over 512.
- The steps are bit 9 from its preset to the other rail and back, all LSB-array bits at once
  both ways, and the range units from IN to their presets with IN at either rail, on both
  sides.

Every output stage is a fixed width a unit moved, NMOS at the scale and PMOS at 2.66 times it,
the ratio of step resistances a µm at tt_27, with the kit's 0.15 µm as the floor. A three-state
stage has two devices in series and takes twice the width. The sizing searches the least scale
whose every step settles within the aim of 20 ns at every corner (``settle_aim_ns``, 10 ns
under the budget for the extracted wiring and the drivers' junctions), on stages scaled from a
2 µm reference, and then checks the drawn stages' own sweeps. The scale is 0.0254 µm of NMOS a
unit. Tests hold the model against a single RC in closed form and a two-driver network against
the matrix exponential, and the drivers at 0.9 of the scale miss the aim.

.. list-table:: Output stages, W in µm, NMOS / PMOS
   :header-rows: 1

   * - bit
     - units moved
     - W
   * - 9
     - 31
     - 0.79 / 2.095
   * - 8
     - 16
     - 0.41 / 1.085
   * - 7
     - 8
     - 0.205 / 0.545
   * - 6
     - 4
     - 0.15 / 0.275
   * - 5
     - 2
     - 0.15 / 0.15
   * - 3
     - 8
     - 0.205 / 0.545
   * - 2
     - 4
     - 0.15 / 0.275
   * - 1, 0
     - 2, 1
     - 0.15 / 0.15
   * - range units of bits 9 and 4, three-state
     - 1 each
     - 0.15 / 0.15, two in series

.. list-table:: Predicted settling to 0.25 LSB (ns), the worse side
   :header-rows: 1

   * - corner
     - bit 9 from preset
     - bit 9 back
     - LSB bits
     - range units
   * - tt_27
     - 14.5
     - 14.6
     - 3.0
     - 5.4
   * - tt_m40
     - 13.6
     - 13.7
     - 2.8
     - 4.9
   * - tt_85
     - 15.7
     - 16.0
     - 3.2
     - 5.8
   * - ss_m40
     - 17.0
     - 17.1
     - 3.5
     - 6.2
   * - **ss_85**
     - **19.7**
     - **19.9**
     - **4.0**
     - **7.2**
   * - ff_m40
     - 11.0
     - 11.2
     - 2.2
     - 3.8
   * - ff_85
     - 12.9
     - 13.3
     - 2.6
     - 4.7

The hot slow corner binds, 16 % slower than ss_m40, so we size against every corner rather
than ss_m40 alone. The bit-9 steps dominate, and on either side the one that falls through the
NMOS takes 1.4 to 4.5 ns longer than the one that rises.

Range switches and X reset
~~~~~~~~~~~~~~~~~~~~~~~~~~

- A range unit's bottom plate follows IN through a transmission gate while T follows it through
  the sampling switch. The gate's largest resistance over the input, times the unit, is held to
  the sampling switch's worst time constant of 7.45 ns, so both plates of the unit hold the same
  lag at the sampling edge. At mid-rail the gate is weakest, and ss_m40 binds with 7.42 ns at
  0.33 / 0.88 µm, PMOS at the drivers' ratio.
- X is reset through a PMOS to VDD on the P side and an NMOS to VSS on the N side, each with
  its gate swinging the full supply. The reset closes through tracking, so the sizing holds
  X's settling from its farthest excursion to 0.01 LSB referred to T within a quarter of the
  150 ns of tracking. A charge count over the conversions of all 1024 codes puts X at most
  1.034 V from its rail. 0.845 µm at L = 0.13 µm meets it, the P side binding at ss_85 with
  37.35 ns against 37.5 ns.

Each of the three is the least width on the grid that meets its rule, and a test shows one grid
step less missing it.

Charge count
~~~~~~~~~~~~

The switching current comes from the capacitor network of both sides over whole conversions of
an ideal SAR at codes 1, 511 and 1022, the inputs at the code centres of the corner's nominal
full scale. The P plates follow the register and the N plates its complement, the preset
0111111111, and each decision writes its bit and clears the next. A high input must lower T_P,
so the register of a conversion to code D ends at 1023 − D. While tracking T sits at the
input, X at its rail and the range plates at the input. At sampling T and X float, then the
plates follow the decisions and the reset returns to tracking. A node held at VDD after a change
draws its change of charge from VDD, and the sum over a conversion at 1 MS/s is the current.

.. list-table:: CDAC current from VDD, both sides, 1 MS/s (µA)
   :header-rows: 1

   * - capacitors
     - code 1
     - code 511
     - code 1022
   * - typ (tt corners)
     - 12.22
     - 12.43
     - 5.22
   * - wcs (ss corners)
     - 13.41
     - 13.64
     - 5.72
   * - bcs (ff corners)
     - 11.02
     - 11.21
     - 4.72

The worst, 13.6 µA, stays under the architecture's 20 µA. The codes differ because the input
source, not VDD, charges T during tracking, so the supply's share depends on where the
conversion leaves each side. A test checks the first decision of a code above mid scale against
the hand count of 4 C\ :sub:`u` VDD, and the X range over all codes against the architecture's
−0.04 to 1.24 V. An earlier count let the P plates follow the code itself, which drove T away
from balance, and gave 5.1 to 12.2 µA at typical capacitors.

Calibration
~~~~~~~~~~~

``make calibrate`` runs outside CI. It runs
``signoff extract signoff/sar_adc.toml cdac_p cdac_n comparator bootstrap`` and
``python -m aubsize.benches.calibrate build/extracted``, which rewrites the inputs of the
``[cdac]`` table with a comment naming the commit it ran on. ``make update`` then sizes on them.

- ``sizing.cdac.parasitics`` reads C\ :sub:`X`, C\ :sub:`TX` and the CDAC's parasitic on T from
  the capacitors of each extracted side, pieces of a net joined. A capacitor from T to a bottom
  plate moves with that bit and counts in its weight, not in C\ :sub:`T`. The inputs are the
  mean of cdac_p and cdac_n.
- A short deck on the extracted comparator holds CLK low and takes INP and INN apart from the
  rails to 0.6 V and back, and the charge each input takes from either end, over the span,
  is its large-signal capacitance. The input is the mean of both inputs over the corners of
  each process.
- The same deck on the extracted bootstrap holds TRACK low and IN at 0.6 V and moves TOP.

At 2531d6b ``make calibrate`` ran on all four drawn cells. The comparator's inputs take 34.23,
33.89 and 34.54 fF at tt, ss and ff, and the held switch's TOP 1.51 fF. The sizes on these
inputs draw the same four layouts, so a further round would extract the same cells. From hand
estimates, two earlier rounds of calibration and resizing had brought the bridge to 7.60 µm.
A missing or garbled netlist fails the run and leaves the design file as it was.

Comparator input pair
---------------------

The integrating stage discharges each node of capacitance C by dV = VDD − V\ :sub:`th` of the
latch's reset device, at the current I of its half of the pair. Its input-referred
differential noise is

   v\ :sub:`n`\ :sup:`2` = 4 k T γ / (C dV g\ :sub:`m`/I),

as the comparator note derives in its section Hand calculation. The target is the
comparator's 0.25 LSB (586 µV) at 85 °C. At
the chosen L = 0.2 µm and g\ :sub:`m`/I\ :sub:`D` = 15 /V the table gives γ and the operating
point, and the noise then sets the least node capacitance C\ :sub:`min`. The integration time
of 1 ns sets I = C\ :sub:`min` dV / 1 ns, and the current density sets W. The width is split
into 4 units of 2 fingers a side, each finger on the grid and at least the kit's minimum.

.. list-table:: Pair at 85 °C
   :header-rows: 1

   * - process
     - Vgs (V)
     - tail node (V)
     - γ
     - dV (V)
     - C\ :sub:`min` (fF)
     - I a side (µA)
     - W needed (µm)
   * - tt
     - 0.331
     - 0.269
     - 0.79
     - 0.808
     - 3.75
     - 3.03
     - 0.795
   * - ss
     - 0.393
     - 0.207
     - 0.80
     - 0.759
     - 4.06
     - 3.09
     - 0.760
   * - ff
     - 0.280
     - 0.320
     - 0.78
     - 0.860
     - 3.49
     - 3.00
     - 0.771

The noise pair is 8 fingers of 0.15 µm, 1.2 µm a side, since the kit's minimum finger width
rounds every corner up. Its estimated noise is 0.230 LSB at the worst corner, and its own drain
capacitance is 1.1 fF, well below C\ :sub:`min`.

The hand-sized pair that the comparator was first drawn with, 16 µm a side at L = 0.2 µm, is
kept for comparison. On the same node and current it would run in weak inversion at
g\ :sub:`m`/I\ :sub:`D` of about 24 /V, with an estimated 0.17 LSB.

``.noise`` of the sized pair with a tail current of 2I gives 0.90, 0.89 and 0.90 times the
table's input-referred density in power at tt, ss and ff, from ``pair.simulated_density`` at
ed00e88. The narrow fingers make the pair quieter than the 10 µm table. The test bound of 0.8
to 1.1 leaves out a factor of 2 in power.

Offset pair and the drawn pair
------------------------------

The noise pair has 0.24 µm² of gate a side and an offset sigma of 11.3 mV. The
specification's stretch row offset_sigma_mv aims at 2.0 mV, so ``aubsize size`` sizes a second
pair for that aim and draws one of the two. The figures in this section come from
``design/sizes.json`` as made by ``aubsize size`` at b861d42.

- The aim and the kit's Pelgrom coefficient of sg13_lv_nmos, read from its mismatch model
  file, give the gate area a side from σ = √2 A\ :sub:`VT` / √(WL), 7.605 µm².
- The length is a design choice, L = 0.5 µm. The area is fixed by the aim, so a longer device
  is narrower and puts less drain capacitance on the integrator nodes.
- The width is split into the design's 4 units of 2 fingers a side. Each finger is rounded up to
  a multiple of 0.01 µm, since the kit's PCell draws no contacts on a narrow finger off that
  step.

We estimate what each pair costs from the decision bench's own deck, run on the schematic
comparator with that pair. The time comes from the slow-cold corner and the energy from the
fast-hot one, ss_m40 and ff_85 in the specification. Extraction adds wiring that the schematic
lacks. For the hand pair at 3192056, signoff's extracted decision bench gave 2.599 ns and
375.4 fJ, and the schematic with the same deck 1.049 ns and 179.6 fJ, so the design file adds
196 fJ to the energy and multiplies the time by 2.48.

The larger pair by gate area is drawn if its estimates hold the comparator's own rows
decision_ns (20 ns) and energy_fj (436 fJ) in ``signoff/sar_adc.toml``, and the other pair if
they don't. The offset pair holds both and is drawn.

.. list-table:: The two pairs and the hand pair, noise at the worst process at 85 °C, time at ss_m40, energy at ff_85
   :header-rows: 1

   * - pair
     - W a side (µm)
     - L (µm)
     - area (µm²)
     - noise (LSB)
     - offset σ (mV)
     - time (ns)
     - energy (fJ)
   * - noise
     - 1.2, 8 × 0.15
     - 0.2
     - 0.24
     - 0.230
     - 11.26
     - 2.65
     - 314.1
   * - **offset, drawn**
     - **15.28, 8 × 1.91**
     - **0.5**
     - **7.64**
     - **0.178**
     - **1.995**
     - **2.47**
     - **423.6**
   * - hand
     - 16.0, 8 × 2.0
     - 0.2
     - 3.2
     - 0.175
     - 3.08
     - 2.60
     - 375.4

The hand pair's time and energy are the extracted figures that set the wiring inputs. The offset
pair's noise estimate lies below the noise pair's, because at the same node current it runs in
weak inversion at a higher g\ :sub:`m`/I\ :sub:`D`.

The output latch of the schematic comparator starts balanced at the operating point and falls
to one side in the first nanoseconds, and numerical noise picks the side. Whether the first
decision flips it, and with that a little of the time and energy, can therefore change with the
text of the deck alone. Writing the deck's input levels as ``.param`` lines moved the noise
pair's time at ss_m40 from 2.67 to 2.65 ns and left the other figures of the table as they were
(``make update`` at commit 2c87315 against its parent).

The offset pair's estimate leaves 12.4 fJ of the energy row. signoff's decision bench on the
drawn comparator, laid out by the layout generator at b861d42 and extracted, gave 431.8 fJ at
ff_85 and 2.622 ns at ss_m40 (``signoff sim`` at each of the seven corners). Its wiring adds
204 fJ, 8 fJ more than the hand pair's, and the energy row keeps 4.2 fJ. ff_85 and ss_m40 were
also the worst corners of that run.

``aubsize size`` estimates the chosen length only, which keeps it near 30 s on one core. We ran
``pair.estimate`` on the studied lengths by hand at b861d42.

.. list-table:: Offset pair against its length, 4 units of 2 fingers a side
   :header-rows: 1

   * - L (µm)
     - finger (µm)
     - W a side (µm)
     - offset σ (mV)
     - schematic time (ns)
     - schematic energy (fJ)
     - estimated energy (fJ)
   * - 0.2
     - 4.76
     - 38.08
     - 1.999
     - 1.30
     - 273.9
     - 469.9
   * - **0.5**
     - **1.91**
     - **15.28**
     - **1.995**
     - **1.00**
     - **227.6**
     - **423.6**
   * - 0.8
     - 1.19
     - 9.52
     - 1.999
     - 1.00
     - 217.7
     - 413.7

At L = 0.2 µm the pair is 2.5 times as wide and misses the energy row. L = 0.8 µm saves another
10 fJ at the same time.

Drawn comparator at every corner
--------------------------------

``aubsize size`` also gives the drawn comparator's noise, decision time and energy at each of
the seven corners of the specification, in ``comparator_pair.drawn.corners`` of
``design/sizes.json``. ``aubsize compare`` holds them against the benches (the comparator note,
section Predictions against ngspice).

- Time and energy come from the decision deck on the schematic comparator with the drawn pair
  at each corner, the time multiplied by wiring_time_ratio and the energy raised by
  wiring_energy_fj. The runs at ss_m40 and ff_85 that chose the pair serve again, so five more
  runs of about 5 s each join ``aubsize size``.
- The noise is that of the drawn pair alone on the drawn integrator node, by the formula of the
  section above. The node holds its wiring, the design input integrator_wiring_ff of 14.2 fF
  from the comparator extracted at 22e4e1b, and the device capacitances of the table. The pair
  carries the current that takes the node through VDD − V\ :sub:`th` in integration_ns, 1 ns.

.. list-table:: Drawn comparator of ``design/sizes.json`` at 22e4e1b
   :header-rows: 1

   * - corner
     - node (fF)
     - I a side (µA)
     - g\ :sub:`m`/I\ :sub:`D` (/V)
     - γ
     - noise (µV)
     - time (ns)
     - energy (fJ)
   * - tt_27
     - 31.8
     - 24.9
     - 18.4
     - 0.75
     - 165
     - 1.97
     - 391
   * - tt_m40
     - 31.8
     - 24.1
     - 22.2
     - 0.74
     - 134
     - 1.90
     - 381
   * - tt_85
     - 31.8
     - 25.7
     - 15.8
     - 0.76
     - 193
     - 2.05
     - 402
   * - ss_m40
     - 32.0
     - 22.8
     - 22.6
     - 0.74
     - 136
     - 2.47
     - 366
   * - ss_85
     - 32.0
     - 24.3
     - 15.9
     - 0.76
     - 198
     - 2.61
     - 392
   * - ff_m40
     - 31.6
     - 25.6
     - 22.1
     - 0.74
     - 130
     - 1.49
     - 397
   * - ff_85
     - 31.6
     - 27.2
     - 15.6
     - 0.76
     - 188
     - 1.69
     - 424

The noise leaves the latch out, and the drawn tail passes about twice the current taken here.
It lies 27 to 45 % under the noise bench, which the comparator note explains.

Noise budget
------------

.. list-table:: Noise budget of ``design/sizes.json`` at 1780fa1
   :header-rows: 1

   * - source
     - rms (LSB)
   * - kT/C, ff_85
     - 0.020
   * - comparator integrating stage, drawn pair, worst process at 85 °C
     - 0.178
   * - total
     - 0.180
   * - specification limit
     - 0.35

The comparator figure covers the integrating stage only. The latch, the sampling network as
drawn and the comparator as drawn have no noise bench yet.

Not sized yet
-------------

- the power and timing budgets of the converter as a whole, beyond the CDAC's own current and
  settling above
- the CDAC's parasitics from its own extraction, which wait for the drawn CDAC
