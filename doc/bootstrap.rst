Bootstrapped sampling switch
============================

Each input of the converter reaches its top plate through one bootstrapped sg13_lv_nmos
switch. A boost capacitor, charged to VDD while the converter holds, is put between the
input and the switch gate while it tracks, so the gate stands about VDD above the input
whatever the input is. The cell ``bootstrap`` holds one switch, and the converter uses two,
one a side.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IN
     - input
     - the converter input of this side, 0 V to 1.2 V
   * - TOP
     - output
     - the top plate of the sampled capacitance of this side
   * - TRACK
     - input
     - high while tracking, at least 150 ns of each 1 µs at 1 MS/s
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Circuit
-------

Normal operation runs in two phases.

- Hold (TRACK low). discharge_bottom holds the boost capacitor's bottom plate at VSS, and
  charge_top fills its top plate, boost_top, to VDD. The gate pull-down holds the switch gate
  at VSS, and pass_off keeps pass open by holding its gate at boost_top.
- Track (TRACK high). pass_start pulls pass_gate down to the bottom plate, which
  discharge_bottom still holds at VSS, so pass joins the gate to boost_top and the gate rises
  to about VDD. track_delayed then releases the bottom plate, and the input device lifts it to
  IN. boost_top and the gate follow it, and pass_on holds pass_gate at the bottom plate for
  inputs above VDD less a threshold.
- End of tracking. The gate pull-down takes the gate down first, which opens the switch at
  the sampling instant. boost_top falls back to VDD through charge_top. The bottom plate is
  released to VSS only after track_delayed has fallen, so that it never pulls on IN through
  the input device while the gate is still high.

The boost capacitor charges only while TRACK is low, so TRACK must be low for a hold phase after
power-up before the first tracking. If TRACK is high through the supply ramp, the first
conversion is wrong.

Every device stays within 1.5 V between any two of gate, drain and source.

- The gate pull-down is a stack of three NMOS. relief_boost has its gate on boost_top,
  relief on VDD and discharge_gate on hold. With VDD alone on the relief device its drain to
  source would reach the input plus a threshold, about 1.65 V at an input of 1.2 V.
- After a full-scale step TOP starts at the other rail, and a gate that rose at once to
  2.3 V would stand that far above it. The input device is long and narrow, so the bottom
  plate and the gate rise over some 20 ns and TOP follows through the switch. Its ramp and the
  switch's charging of TOP both scale with the mobility, so the gate's lead over TOP holds
  across corners.
- The PMOS of the boost side sit in an n-well of their own tied to boost_top, which is the
  highest node of the cell while it tracks.

We first let a second, weaker device join the bottom plate to TOP as well, so that the bottom
plate followed the lower of IN and TOP. On the extracted cell that device kept taking charge
from TOP after the switch opened, while the bottom plate fell with boost_top, and the charge
it left depended on the input. The held samples then gave 68.1 dB at ff_85 against 93.0 dB
for the same samples read just before the switch opened (track bench at 6099ff7). The long
input device replaced it.

Devices
-------

The switch and the boost capacitor come from ``aubsize size`` in ``design/sizes.json``, and
the note on sizing derives them in its section Sampling switch. The drawn values are these.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - W / L (µm)
     - role
   * - switch
     - nmos
     - 1.025 / 0.13
     - IN to TOP
   * - boost
     - cap_cmim
     - 13.785 × 13.785, 287 fF
     - boost_top to boost_bottom
   * - input
     - nmos
     - 0.15 / 8
     - IN to boost_bottom, slow on purpose
   * - charge_top
     - pmos in the boost well
     - 0.3 / 0.13
     - VDD to boost_top in hold
   * - pass, pass_off
     - pmos in the boost well
     - 0.3 / 0.13, 0.15 / 0.5
     - boost_top to the gate, and its gate
   * - pass_start, pass_on
     - nmos
     - 1 / 0.13, 0.15 / 0.13
     - pass_gate to boost_bottom
   * - discharge_bottom
     - nmos
     - 0.5 / 0.13
     - boost_bottom to VSS, gated by hold_late
   * - relief_boost, relief, discharge_gate
     - nmos
     - 0.5 / 0.13 each
     - the gate pull-down stack
   * - hold, delay, late
     - inverters
     - 0.5 and 1 / 0.13, long delay devices
     - hold, track_delayed and hold_late from TRACK

The helper widths follow the switch width by rules in ``aubsize.circuits.bootstrap``. The
switch was drawn 1.67 µm wide on 9.27 pF a side, and 1.025 µm since the CDAC's unit was sized
on the converter's differential mismatch, 4.99 pF a side. Those two widths have been
simulated.

Layout
------

``aubsize layout bootstrap`` draws the cell with the kit's SG13_dev PCells in klayout.db.
Its outline is 31.175 µm × 24.23 µm in the record that ``aubsize.layout.record`` wrote at
2531d6b.

- One row of NMOS sits at the bottom, with the switch at its right end next to TOP, which it
  reaches through a Metal1 comb under its diffusion. TOP never leaves Metal1. The comb keeps
  the wide-line space of 0.22 µm from the VSS rail, as both are wider than 0.3 µm.
- The PMOS row above holds the VDD well on the left and the boost well on the right, 1.8 µm
  or more apart. The boost well is tied to boost_top.
- The boost capacitor sits above the boost well. Its top plate reaches the boost_top rail
  through a via stack under a TopMetal1 strap, and its bottom plate reaches the boost_bottom
  track through a Metal4 strap.
- A channel router joins the two rows, as in the comparator.

.. list-table::
   :header-rows: 1

   * - pin
     - metal
     - edge
   * - IN, TRACK
     - Metal3
     - left
   * - VDD, VSS
     - Metal1
     - left
   * - TOP
     - Metal1
     - right

``tests/cases/bootstrap_layout.json`` records the outline and the labels, and
``python -m aubsize.layout.record --cell bootstrap`` rewrites it after a deliberate change.

The wide-line space check ``python -m aubsize.layout.check --wide-space GDS``, which
``make check-layout`` runs on all four cells, fails where two lines of Metal1 to Metal5, both
wider than the width of the kit's rule e or f, run side by side over more than its run and
closer than its space. The kit's KLayout deck, which signoff runs, tests every line against the
wide parts of all lines with shielding on. A wide line's own edge then shields its wide part,
and the deck passes two wide lines at any space. The comb and the rail are such a pair.

- The planted fault comb_beside_rail puts the comb the plain Metal1 space of 0.18 µm above the
  rail, and the check fails on it.

Track bench
-----------

The ``track`` bench (``aubsize.benches.track``) runs ngspice on two extracted cells, one a
side, each TOP loaded with the sampled capacitance of ``design/sizes.json`` as 64 cap_cmim
units, 4.99 pF, whose top plates float in hold. Each corner runs three transients.

TRACK is high for 150 ns of each 1 µs with 100 ps edges, the shortest tracking that the clock
allows. The converter samples at the falling edge of the third CLK cycle, so tracking spans
two whole cycles of 62.5 ns and the high phase of the third, which may be as short as 40 % of
the cycle. The bench takes these from the clock of ``design/sar_adc.toml``.

- Sine record. A differential sine at −0.5 dBFS, 476.5625 kHz, 128 coherent samples over 61
  periods after four warm-up samples. The differential top plates read in the middle of each
  hold give switch_sfdr_db.
- Steps. VIP steps from 0 V to 1.2 V and VIN the reverse between two samples, then back.
  track_error_lsb is the top plates less the inputs at the end of tracking, before the switch
  opens, the worse of the two steps. The held samples less the inputs, which add the charge
  the switch leaves as it opens, are printed as held_error_lsb.
- Ron. ±10 µA into TOP while the cell tracks 0, 0.6 and 1.2 V, Ron = dV/dI.

switch_stress_v is the largest |Vgs|, |Vgd| or |Vds| of every device of both cells over the
sine record and the steps, from the terminal voltages of the extracted netlist. The bench
prints the device, its terminal pair and the time. bootstrap_ua is the average VDD current of
both cells over the record.

Each transient writes a table of every node of both cells, and the bench removes the table
once its figures are out, since the record's table alone takes 123 MB a corner. The run
folder keeps each deck as ``run.sp``, the printed figures and ``held.txt``, the 128 held
differential samples that ``make plots`` reads. A table whose reading fails stays, and
``ngspice -b run.sp`` in its folder writes it again.

``tests/cases/track_record.sp``, ``track_step.sp`` and ``track_ron.sp`` hold the three decks
at tt_27 on a small test netlist, and ``python -m aubsize.benches.track --cases`` rewrites
them after a deliberate change. The decks give their stimulus as ``.param`` lines.

The record has no noise source, so it is deterministic. Against tighter tolerances
(reltol 1e-6, vntol 1e-8, abstol 1e-14, trtol 1) the held samples moved by at most 3.4 µV at
tt_27, no bin of their difference but the fundamental rose above −130 dBc, and SFDR moved by
0.09 dB, for 2.4 times the CPU time. This ran as ``python -m aubsize.benches.track
--tolerances`` at af7fd1c on the header and cells of the tt_27 run below.

Results
~~~~~~~

.. list-table:: Extracted cells of the 1.025 µm switch on 4.99 pF, the track bench of a clean-clone ``.ci/run`` at cfa9714
   :header-rows: 1

   * - corner
     - switch_sfdr_db (dB)
     - track_error_lsb (LSB)
     - held_error_lsb (LSB)
     - switch_stress_v (V)
     - bootstrap_ua (µA)
     - Ron at 0, 0.6, 1.2 V (Ω)
   * - tt_27
     - 90.9
     - 5.5e-07
     - 0.045
     - 1.407
     - 0.34
     - 837, 1037, 1279
   * - tt_m40
     - 90.3
     - 2.3e-06
     - 0.045
     - 1.407
     - 0.33
     - 784, 1007, 1282
   * - tt_85
     - 88.8
     - 7.4e-06
     - 0.046
     - 1.409
     - 0.38
     - 918, 1114, 1344
   * - ss_m40
     - 85.3
     - 8.8e-07
     - 0.041
     - 1.412
     - 0.34
     - 827, 1072, 1376
   * - ss_85
     - 89.6
     - 1.0e-05
     - 0.041
     - 1.411
     - 0.34
     - 970, 1190, 1452
   * - ff_m40
     - 90.0
     - 1.7e-06
     - 0.051
     - 1.405
     - 0.36
     - 751, 939, 1166
   * - ff_85
     - 81.3
     - 8.3e-05
     - 0.053
     - 1.410
     - 0.45
     - 889, 1063, 1256

- Every row is met at every corner. switch_sfdr_db is at least 70 dB and meets the 75 dB aim
  too, track_error_lsb is at most 0.25 LSB, switch_stress_v at most 1.5 V, and bootstrap_ua
  is under the 3 µA budget.
- The narrower switch has a higher Ron than the 1.67 µm switch on 9.27 pF (459 to 856 Ω in
  the run at af7fd1c), and a time constant on its smaller capacitance of about the same size.
- On the 1.67 µm switch, 150 ns of tracking in the run at af7fd1c against 187.5 ns in the run
  at d8b0b93 moved SFDR and Ron by at most one in their last digit. The error at the end of
  tracking grew at four corners, most at ss_85 from 5.8 × 10\ :sup:`−7` to
  5.6 × 10\ :sup:`−5` LSB, and stayed far under the row.
- ff_85 is the lowest in SFDR. In the run at d8b0b93 the held samples there lagged the samples
  read just before the switch opens by a fixed 0.75 ns, and the third harmonic of that
  difference was the largest.
- The highest device voltage comes from late_n, gate to source, when track_delayed
  overshoots as hold rises at the end of tracking. In the run at d8b0b93 the switch itself
  reached 1.26 V to 1.33 V from gate to TOP after the step up.
- The held error, 0.041 to 0.053 LSB after a step of 1024 LSB, is the charge that the switch
  leaves on TOP as it opens. It follows the input like a gain error of about 4 × 10\ :sup:`−5`.
- The fault bootstrap_cap_removed, which leaves the boost capacitor out of netlist and layout,
  gave switch_sfdr_db of 9.2 to 30.0 dB in the clean-clone ``.ci/run`` of e661df5 at 187.5 ns
  of tracking. Signoff caught it again in the clean-clone ``.ci/run`` at 231caab, on the
  1.025 µm switch at 150 ns; we did not read its figures there.

``make plots`` draws the spectrum of the held record at ff_85 as ``doc/held_spectrum.png``
(``python -m aubsize.plots spectrum`` reads the record that the track bench writes in its run
folder). The figure below is of the ff_85 run at af7fd1c, on the 1.67 µm switch.

.. image:: held_spectrum.png

Predictions against ngspice
---------------------------

``aubsize compare`` prints the switch sizing's figures of ``design/sizes.json`` beside those of
the track bench at every corner, and fails for a miss beyond 1.5 dB or 20 % that has no row in
``signoff/pending``. On the seven corners above it passed, with the misses below listed.

- The tool's Ron lies 6 % to 14 % under the extracted cell's at every corner and every input,
  inside the 20 % band, in the run at 6cc0aea.
  This is the hand calculation of the switch: a factor of 2 in the model or a swapped input
  end would leave the band. The cell's gate stands about 66 mV under the tool's s (vin + VDD)
  at tt_27, since the long input device's gate takes boost charge.
- SFDR misses. The tool gives 77.0 to 85.3 dB from its tracking model, the held samples 81.3 to
  90.9 dB, in the run at 6cc0aea, and at ff_85 the model lies 4.0 dB above the bench. The model
  leaves out the sampling edge, which sets the figure at ff_85, and takes the design's boost
  share of 0.95 where the extracted 1.67 µm cell gave 0.962 at tt_27 and 0.949 at ff_85. The
  pending list holds aubsize:miss:prediction_switch_sfdr_db.
- The tracking error after a step misses as well. On the 1.025 µm switch the tool's step model
  leaves 8.6 × 10\ :sup:`−8` to 1.6 × 10\ :sup:`−6` LSB after 150 ns and the extracted cell
  5.7 × 10\ :sup:`−7` to 8.2 × 10\ :sup:`−5` LSB, in the run at 6cc0aea. Both lie near the
  tolerance of their transients, so they agree only in being far under the row. ff_85 lies
  farthest, with 8.7 × 10\ :sup:`−7` against 8.2 × 10\ :sup:`−5` LSB. The pending list holds
  aubsize:miss:prediction_track_error_lsb.

The share of the extracted cell comes from the gate less IN while it tracks 0, 0.6 and 1.2 V
(1.0891, 1.0654 and 1.0435 V at tt_27, 1.0849, 1.0445 and 1.0202 V at ff_85), read in a
tuning run at 446f177 outside the committed benches. Its slope gives a parasitic of 11.3 fF at
tt_27 and 15.6 fF at ff_85 against the 15 fF design input.
