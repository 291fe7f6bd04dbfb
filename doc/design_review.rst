Design review findings
======================

We size, draw and extract a 10-bit 1 MS/s differential SAR ADC on IHP SG13G2,
and three reviews of the converter plan looked for ways in which it could fail.
This note holds their findings, and one found on the joined front end. Each
finding comes with its failing case, its severity, the fix, and the test or run
that covers it. We wrote the note from the architecture note, the design review
of the plan and the pending list of the sign-off. The numbers in the failing
cases are those of the reviews. The covered-by column names the rows, tests and
runs that show each fix.

Severity follows one scale in all four tables.

- **high** means a limit of the specification would be missed silently.
- **medium** means a limit could be missed, but a bench would show it.
- **low** marks a matter of process or budget.

A finding is covered now where a row or run exists. Every other finding comes
with a block that is not built yet, and the "covered by" column then names the
rows of the pending list that stand for that block.

First design review
-------------------

The first design review found nine failing cases, and the fixes are part of
the architecture note. Findings 2 and 8 are covered now, finding 5 by the
bootstrap's own row, and finding 7 in its noise part.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the LSB-array node X reset to the common mode, a charge count over
       all codes puts X between -0.46 V and 1.69 V. A reset junction then
       conducts below 0 V and a device sees more than 1.5 V.
     - high
     - Reset each X to the rail at which its own LSB bottom plates are preset,
       X_P to VDD and X_N to VSS. X then stays within -0.04 V to 1.24 V.
     - ``aubsize:bench:carry`` (prints x_min_v and x_max_v) and
       ``sar_adc:spec:stress_v`` for the reset devices.
   * - 2
     - With the bits set on the falling CLK edge, the DAC has 21 ns at ss_m40
       and keeps 0.71 LSB of residue. DNL then reaches 0.71 LSB at 255/256 and
       767/768.
     - high
     - The comparator's valid signal clocks the bit register, so the DAC
       settles in the rest of the cycle. The CLK duty cycle is specified at
       40 % to 60 %, and a decision still missing at the falling edge is forced
       and counted.
     - Covered now by the decision bench row decision_ns, at most 20 ns at the
       seven corners on the extracted comparator, together with reset_ns, at
       most 25 ns.
   * - 3
     - DC inputs half an LSB either side of mid code, judged within 1 LSB,
       pass with a wrong MSB weight or with a DAC that settles only to
       0.7 LSB.
     - high
     - A carry bench joins the transistor front end to the SAR RTL through
       d_cosim and bisects the transitions at the three major carries and at
       both ends. The convert bench starts from power-up and judges the code
       centres 341, 682 and 1.
     - ``sar_adc:spec:carry_dnl_lsb``, ``aubsize:bench:carry`` and
       ``aubsize:bench:convert``. The fault row
       ``sar_adc:faults:msb_array_short`` must fail carry_dnl_lsb as well as
       dnl_lsb.
   * - 4
     - The top-plate parasitic C_T attenuates the DAC against the sampled
       input. With C_T from 50 fF to 200 fF the span is 2.38 to 2.33 Vpp,
       short of the 2.4 Vpp full scale.
     - high
     - The two units of bit 5 become range units that track the input, which
       widens the span by C_DAC / (C_DAC - C_range + C_T). A charge count
       gives 2.42 to 2.48 Vpp for C_T up to 1.4 units.
     - ``sar_adc:spec:full_scale_vpp`` from ``aubsize:bench:carry`` at the
       seven corners.
   * - 5
     - A bootstrap relief device gated from VDD still sees at least 1.6 V from
       drain to source at VIP = 1.2 V, above the 1.5 V maximum of the lv
       devices. No row judged device voltages.
     - high
     - Bias the relief device from the boosted node, or stack a third device.
       The largest device voltage over the bootstrap and CDAC cells becomes
       the locked row stress_v.
     - The bootstrap's own row switch_stress_v from the track bench, at every
       corner on the extracted cell, over a sine record and full-scale steps
       both ways. The gate pull-down stacks three devices, the upper one gated
       from the boosted node. The locked row ``sar_adc:spec:stress_v`` from
       ``aubsize:bench:carry`` stands for the bootstrap and CDAC together.
   * - 6
     - The bridge capacitor is sized with the X parasitic, but extraction
       output is never committed and the flow runs one way. An error of 5 fF
       in that parasitic moves the LSB-array gain by 0.3 %, which gives
       0.05 LSB of DNL at every 16-code boundary.
     - medium
     - The X parasitic is a design input, rewritten by ``make calibrate`` from
       an extraction together with the run that made it. CI does not
       recalibrate.
     - ``aubsize:bench:linearity`` (DNL at the 16-code boundaries) and
       ``aubsize:cell:cdac``. ``make calibrate`` is not built yet, and no row
       of the pending list stands for it.
   * - 7
     - A record of N = 128 moves SFDR and THD by 1.3 to 2 dB, trnoise does not
       repeat from run to run, and an S-curve of 2 × 200 decisions gives sigma
       only within 7.7 %. A prediction check at 1.5 dB or 20 % would pass or
       fail by chance.
     - medium
     - Compare THD and SFDR on the held samples, and only for harmonics at
       least 10 dB above the noise floor. Run the S-curve with 2 × 400
       decisions at ±1.5 sigma, and print each noise figure with the spread
       of its estimator.
     - The own rows trnoise_ratio and window_ratio of the trnoise_static
       bench, each held between 0.9 and 1.1, four spreads of its estimator.
       The noise bench prints comparator_uv and comparator_noise_lsb with
       their spreads from a search and an S-curve of 320 decisions fitted
       together, and the own row noise_spread_ratio holds the spread of sigma
       at 10 % of sigma.
       ``aubsize:bench:fft`` and ``aubsize:check:prediction`` stand for the
       rest.
   * - 8
     - The first count of CI came to 118 to 121 CPU minutes, more than 60
       minutes of wall time on two cores.
     - low
     - Fold the switch and kickback benches into the fft and noise benches,
       start the convert bench from power-up only, and hold the budget at
       100 CPU minutes with measured times in place of estimates.
     - Covered now by ``.ci/run``, which prints the minutes of each stage. The
       measured minutes stand in the README.
   * - 9
     - With sigma of DNL at 0.15 LSB, a fixed set of 40 Monte Carlo samples
       fails ±0.5 LSB with 4 % to 6 % odds.
     - medium
     - A unit of 96 µm² brings sigma of DNL to 0.13 LSB, and the CDAC current
       of 18 to 20 µA still fits the supply budget. Finding 17 then showed
       that the converter's sigma is one side's over sqrt(2), and the unit is
       now sized on that, 51.3 µm² with kT/C binding.
     - ``sar_adc:spec:dnl_mc_lsb`` and ``sar_adc:spec:inl_mc_lsb`` on 40
       samples in CI, with ``aubsize:bench:linearity``, which is not built
       yet.

Second review of the converter plan
-----------------------------------

The second review of the converter plan found four cases, numbered 10 to 13 as in the
design review, by reading the
architecture note and the specification, in its sections Conversion,
Budgets, Blocks and Benches. Nothing was simulated for them here,
because the CDAC, carry and convert benches do not exist yet. Cases 10 and 13
concern the range units that the fix to finding 4 added.

None of the parts involved is built yet. The fix column therefore gives the
rule that the later block must keep, then the way the second review suggests.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The range units of bit 5 track the input and then go to the preset, VDD
       on P and VSS on N. At VIP = VIN = 0.6 V this moves T_P up and T_N down
       by 0.6 × 2/64 = 19 mV each, 16 LSB differential, so zero input reads
       528 instead of 512. With C_T at 1 % the last transition lies at
       +1.185 V and +1.2 V clips, while full_scale_vpp still passes and the
       DNL, INL and SFDR rows do not see an offset.
     - high
     - **Rule.** The presets of the range units cancel at mid scale, so that
       equal inputs read the mid code.

       **Suggested way.** Use one unit of bit 9 and the unit of bit 4 as range
       units, since their presets are opposite.
     - The drawn CDAC takes one unit of bit 9 and the unit of bit 4 as its range units
       (``aubsize.circuits.cdac.range_bits``), with the P side's presets at VSS and VDD, and
       the settle bench steps both from IN to their presets. ``sar_adc:spec:code_error_lsb``
       and the behavioural loop's mid-scale case stand for the rest.
   * - 11
     - With a full-scale input near Nyquist, VIP is 0 V at one sample and
       1.2 V at the next. The boosted gate reaches about 2.3 V in a few hundred
       ps, while T_P charges 9.3 pF through at least 50 Ω with a time constant
       of at least 0.47 ns, so the switch sees about 1.7 V to 2.1 V from gate
       to T_P. The carry runs
       bisect near a constant input, so stress_v never sees this, and nor does
       a static check at VIP = 1.2 V.
     - high
     - **Rule.** The carry runs include conversions whose VIP and VIN swap
       between 0 V and 1.2 V from one sample to the next, and stress_v takes
       them in.

       **Suggested way.** Slow the rise of the boosted gate so that T can
       follow.
     - The track bench's step case, VIP from 0 V to 1.2 V and VIN the
       reverse between two samples and then back, gives track_error_lsb and
       enters switch_stress_v at every corner. The cell lets the boost
       capacitor's bottom plate follow the lower of the input and T, so the
       gate rises with T. ``aubsize:bench:carry`` stands for the conversions
       in stress_v.
   * - 12
     - The carry bench finds the transitions 511/512 and 512/513, which lie at
       w9 and w9 + w0 and so are always w0 apart. With bit 9 effectively 0.8 LSB
       too heavy at real edge times both move by 0.8 LSB and the bench reports a DNL of
       0, while code 511 is 1.8 LSB wide. The same holds at 256 and 768, and
       five conversions a region bisect only one transition.
     - high
     - **Rule.** The carry bench bisects the transitions on both sides of
       codes 255, 511 and 767 and judges the width of those codes.

       **Suggested way.** Raise the count of conversions a region to match.
     - ``aubsize:bench:carry``.
   * - 13
     - The range units are whole units that also carry bit weight, so the tool
       cannot resize them to suit C_T. With C_T at 1 % (0.64 unit) the full
       scale is 2.4 V × 64/62.64 = 2.452 V and the LSB 2.395 mV, not
       2.344 mV. Code centres from the stated LSB then read 12 for code 1 and
       345 for code 341, against the 1 LSB of code_error_lsb, yet a bench that
       takes its centres from the measured ends passes.
     - high
     - **Rule.** One nominal full scale, computed from the drawn range units
       and C_T, stands in the design file and the datasheet. The convert bench
       takes its code centres from it at every corner, never from measured
       ends.
     - ``aubsize:bench:convert``.

Third review of the CDAC, linearity and CI budget plans
-------------------------------------------------------

The third review read the plan and the work orders of the CDAC, the linearity bench and the CI
budget, with charge counts and RC models of its own, and simulated nothing on the extracted
cells. Its fixes are part of the architecture note. Findings 14, 15, 17 and 18 are covered
now in their CDAC part. The linearity bench, the carry bench and the convert bench stand for
the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The LSB block and the bridge face T's plates along some 16 unit edges, 5 to 12 fF of
       X-to-T coupling in parallel with the bridge. Each fF moves the DNL at every 16-code
       boundary by about 0.09 LSB, and a bridge calibrated on X to ground alone does not see
       it.
     - high
     - C_b = (16 C_u + C_X) / 15 − C_TX, with C_X and C_TX design inputs from
       ``make calibrate``. A VSS TopMetal1 guard parts the LSB block from the T units, and the
       settle bench turns the drift of both inputs into boundary DNL.
     - The own row bridge_drift_lsb, at most 0.05 LSB, at every corner on the extracted
       sides. The drawn layout extracts to C_TX of 0.75 fF. ``aubsize:bench:linearity``
       stands for the DNL at the 16-code boundaries.
   * - 15
     - The comparator's gates, its wiring, the switch and the route add 0.35 to 0.55 unit to
       T that the CDAC's own extraction does not hold, so the stated full scale lies about
       0.7 % high and codes 341 and 682 miss their centres by 1 to 1.5 LSB.
     - high
     - C_T is the whole T node, with the comparator's large-signal gate charge and the
       switch from their extracted cells and a route estimate, and the nominal full scale is
       given at each corner.
     - ``make calibrate`` measures the comparator's charge on its extracted cell (34.2, 33.9
       and 34.5 fF at tt, ss and ff) and the switch's parasitic. The settle bench prints
       full_scale_nominal_vpp at every corner. ``aubsize:bench:carry`` and
       ``sar_adc:spec:code_error_lsb`` stand for the check against the measured span.
   * - 16
     - A decision on the edge that ends tracking draws gate charge through a switch still
       conducting and decides bit 9 on an input about 1 ns before it is held.
     - high
     - Sample at the falling edge of the third cycle, so the low phase holds the sample and
       lets the range step settle, with at least 150 ns of tracking.
     - The track bench at 150 ns of tracking, every row met at seven corners. The settle
       bench's range-unit step settles well inside the 25 ns low phase. ``aubsize:bench:carry``
       stands for real edge timing.
   * - 17
     - The converter's weight is the mean of two independently mismatched sides, so its
       mid-code DNL sigma is the one-sided figure over sqrt(2), and a unit sized on one side
       has twice the area needed.
     - medium
     - Size the unit on the differential sigma, and judge a 40-sample sigma against its
       chi-square interval.
     - ``tests/test_capacitor.py``, whose fixed-seed Monte Carlo of both sides holds the
       one-sided and the differential sigma sqrt(2) apart. The unit is now 51.3 µm², where
       kT/C binds. ``aubsize:bench:linearity`` stands for the Monte Carlo of the redrawn CDAC.
   * - 18
     - Weights within 0.2 % allow 1 LSB of error on bit 9, and the bit-9 time constant alone
       is no hand figure for the settling, which the other drivers change several-fold.
     - medium
     - Each weight to 0.05 LSB against the extracted capacitances, and the settling against
       an RC model of the whole network.
     - ``aubsize compare`` holds the settle bench's bit-9 steps against the RC model of the
       whole extracted network within 0.667 to 1.5 times. ``aubsize:bench:linearity``
       stands for the weights.

Joined front end
----------------

A simulation outside the repository joined the extracted bootstraps, CDAC sides and
comparator as the converter joins them. No bench of the project runs this yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The comparator's kickback differs between the two top plates with the code, since the
       drawn drivers hold each bit's plates through opposite device kinds, so DNL misses its
       row at the major carries.
     - high
     - None yet.
     - ``sar_adc:spec:carry_dnl_lsb`` and ``aubsize:bench:carry``.
