Sizing
======

``aubsize size`` sizes the CDAC unit capacitor, the sampling switch and the comparator input
pair from the design choices in ``design/sar_adc.toml``, the locked specification and the
device table. It writes ``design/sizes.json``, which sign-off holds equal to a rebuilt copy.
``make update`` rebuilds the device table and the sizes and copies both into ``design/``.

Every figure below comes from ``design/sizes.json`` as committed at ed00e88, unless a
paragraph names another run. The LSB is the specification's least full scale over 1024,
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
its sigma is

   σ\ :sub:`DNL` = σ\ :sub:`unit` √((2\ :sup:`a` − 1) 4\ :sup:`b` + 2\ :sup:`b` − 1) LSB,

or 127.06 σ\ :sub:`unit` for 6 + 4. The target of 0.13 LSB sets σ\ :sub:`unit`, the kit's
coefficient sets the area, and the side is snapped up to the 5 nm grid. The kT/C target of
0.02 LSB needs only 4.50 pF a side, so mismatch binds for every partition.

.. list-table:: Unit and array a side, kT/C of the differential sample at ff_85 (the smallest capacitors at the highest temperature)
   :header-rows: 1

   * - partition
     - unit side (µm)
     - unit (fF)
     - units (MSB + LSB)
     - sampled (pF)
     - kT/C (µV)
     - DNL sigma (LSB)
   * - 5 + 5
     - 13.715
     - 284.3
     - 31 + 32
     - 9.10
     - 34.7
     - 0.1300
   * - **6 + 4**
     - **9.775**
     - **144.9**
     - **63 + 16**
     - **9.27**
     - **34.4**
     - **0.1300**
   * - 7 + 3
     - 6.940
     - 73.4
     - 127 + 8
     - 9.39
     - 34.2
     - 0.1300

The split changes the unit count and not the capacitance that mismatch demands. The LSB
count includes the termination unit. The kT/C of 34.4 µV is 0.015 LSB.

Two second simulations back these figures. We ran them with
``capacitor.simulate_ktc`` and ``capacitor.simulate_mismatch`` at ed00e88.

- kT/C. A 1.00 pF cap_cmim charged through an sg13_lv_nmos switch at tt and 85 °C holds 1.033
  times kT/C in ``.noise`` integrated from 1 kHz to 1 THz. The switch model's channel noise at
  zero drain bias lies 3.5 % above 4kT g\ :sub:`ds`. The test bound is 0.95 to 1.10 in power.
- Mismatch. 200 pairs of the drawn unit with the kit's cap_typ_mismatch library and seed 1
  give σ\ :sub:`pair`/√2 = 0.975 × 10\ :sup:`−3`, against 1.023 × 10\ :sup:`−3` from the
  sizing (ratio 0.953). The bound of 0.85 to 1.15 is three standard errors of a 200-pair
  estimate and leaves out a factor of √2.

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

The least width that meets 77 dB at every corner is 1.67 µm at L = 0.13 µm. The switch is
sized against the wcs capacitors, 10.19 pF a side, at every corner.

Tracking lasts from the first rising CLK edge to the falling edge of the last tracking cycle at
the shortest high phase, (3 − 1 + 0.4) / 16 MHz = 150 ns. ``design.tracking_s`` gives it from
the clock of ``design/sar_adc.toml`` to the sizing and to the track bench alike. Before 0eb1977
the sizing took three whole cycles, 187.5 ns. The shorter tracking left the width, Ron and SFDR
as they were and moved the settling and step figures below.

.. list-table:: Sized switch, W = 1.67 µm, L = 0.13 µm, s = 0.950, 10.19 pF, 476.6 kHz at −0.5 dBFS, at 6179d00
   :header-rows: 1

   * - corner
     - Ron over the input (Ω)
     - SFDR, tracking model (dB)
     - SFDR, first order (dB)
   * - tt_27
     - 433 to 662
     - 80.8
     - 81.0
   * - tt_m40
     - 399 to 656
     - 79.2
     - 79.4
   * - tt_85
     - 481 to 701
     - 81.8
     - 81.9
   * - ss_m40
     - 425 to 727
     - 77.0
     - 77.2
   * - ss_85
     - 511 to 777
     - 79.2
     - 79.3
   * - ff_m40
     - 383 to 582
     - 82.5
     - 82.6
   * - ff_85
     - 470 to 642
     - 85.0
     - 85.2

- The SFDR binds at ss_m40. Settling has 7.1 dB of resistance to spare (7.9 ns worst time
  constant against the 150 ns of tracking, ``design/sizes.json`` at 0eb1977).
- The gate capacitance with overlaps is 3.34 fF. The share sets the boost capacitor at
  287 fF, a cap_cmim of 13.785 µm side, 86 times the gate.

Full-scale step
~~~~~~~~~~~~~~~

After a full-scale step the top plate starts at the other rail. A gate that rose at once to
s (vin + VDD) would stand up to 2.3 V over the top plate, so the cell holds its gate at most
gate_lead_v = 1.3 V above the top plate while the plate follows, under the 1.5 V device
limit. ``switch.step_error`` runs two switches with behavioural gates
min(s (vin + VDD), v\ :sub:`top` + 1.3 V) through the 150 ns of tracking. At 1.67 µm the
error left is at most 5.8 × 10\ :sup:`−6` LSB (ss_85), near the floor of the transient's
tolerance (``design/sizes.json`` at 0eb1977). At 0.66 µm it would be 1.7 LSB at ss_85, far past
the 0.25 LSB target, and 0.28 LSB in 187.5 ns (``switch.step_error`` at 22e4e1b).

A transient of two sg13_lv_nmos switches with behavioural gate sources, tracking a plain
capacitor, agrees with the tracking model with the full VDD on the gate at the width of
0.66 µm (80.70 dB against 80.70 dB at tt_27) and at a quarter of it (58.92 dB against
58.92 dB). We ran it with ``switch.simulated_error`` at ed00e88. The test bound is 1 dB, and
a factor of 2 in a harmonic would move the figure by 6 dB.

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

.. list-table:: Noise budget of ``design/sizes.json`` at b861d42
   :header-rows: 1

   * - source
     - rms (LSB)
   * - kT/C, ff_85
     - 0.015
   * - comparator integrating stage, drawn pair, worst process at 85 °C
     - 0.178
   * - total
     - 0.179
   * - specification limit
     - 0.35

The comparator figure covers the integrating stage only. The latch, the sampling network as
drawn and the comparator as drawn have no noise bench yet.

Not sized yet
-------------

- the bridge capacitor, which needs the extracted X-node parasitic
- the range units and the nominal full scale, which need the extracted top-plate parasitic
- the power and timing budgets

These stand in the pending list as aubsize:model:sizing.
