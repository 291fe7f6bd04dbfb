Converter model
===============

The converter model predicts the dynamic figures of an ADC from its INL curve, its thermal
noise and its sampling jitter, without simulating a record. It follows the thesis "Analogue
Network of Converters" (Chapter 2, II.3 and IV.2, and Chapter 3, II.1). The thesis text was
converted from a PDF, and several of its equations carry index or sign errors, so we derived
each formula again. The derivations below are the ones the code in ``aubsize.model`` uses.

We work in codes throughout. A code c is centred on the input x = c, an R-bit converter has
P = 2\ :sup:`R` codes, and an LSB is one code.

Normal operation
----------------

- ``aubsize.model.coherent`` gives the phases θ\ :sub:`n` = 2π (M/N) n of a coherent record.
- ``aubsize.model.converter.predict`` takes an INL curve, the amplitude in codes, N, M, the
  thermal noise and the jitter, and returns SNDR, SFDR, THD, SNR, ENOB and the level of
  harmonics 2 to 11.
- ``aubsize.model.spectrum.measure`` takes a record of codes and M and returns the same
  figures by FFT. The fft bench will use this function.
- ``aubsize predict INL_FILE`` prints the predicted figures as ``name = number`` lines. The
  file holds 2\ :sup:`R` numbers in LSB, one for each code. N, M, the amplitude and the sample
  rate default to the test tone of ``design/sar_adc.toml``, and ``--jitter-s`` and
  ``--noise-lsb`` add rms jitter and rms thermal noise.

.. list-table:: Inputs that are refused with an error
   :header-rows: 1

   * - input
     - refused when
   * - N, M
     - not whole numbers, N outside 32 to 2\ :sup:`20`, M outside 1 to N/2 (both excluded
       at N/2), or M and N with a common factor
   * - INL curve
     - a count that is not a power of two, a field that is not a number, a value that is
       not finite, an empty or missing file
   * - INL curve in a record
     - two transitions that do not rise, since a code would then be missing
   * - amplitude
     - zero, negative, above half the full scale (2\ :sup:`R-1` codes) or above 0 dBFS
   * - noise, jitter
     - negative or not finite

Record
------

The sampled input is

   x(n) = D + A cos(θ\ :sub:`n` + φ) − A sin(θ\ :sub:`n` + φ) J\ :sub:`n` + N\ :sub:`th`\ (n)

with D = P/2 − 1/2 at mid-scale, J\ :sub:`n` = 2π f\ :sub:`in` δ\ :sub:`n` the phase error of
a sampling instant that is δ\ :sub:`n` late, and N\ :sub:`th` Gaussian thermal noise. The
jitter term is the first-order Taylor expansion of A cos(θ\ :sub:`n` + φ + J\ :sub:`n`), as in
the thesis (eq. 2-31 and eq. 3-7). The neglected term is A J\ :sup:`2`/2.

The quantiser places the transition into code c at c − 1/2 + INL(c), for c = 1 to P − 1, so
INL is read as in eq. 2-7: a positive INL means that the transition lies above its ideal
level. The output is the number of transitions at or below x.

Output to first order in INL
----------------------------

Let f be the INL curve continued between codes and g(t) = f(t + 1/2). The transition into
code c lies at t + g(t) with t = c − 1/2, its ideal level. The output is the number of levels
t with t + g(t) ≤ x, which to first order in g is the number with t ≤ x − g(x). The output code
is therefore round(x − g(x)), and the converter adds −f(x + 1/2) to its input.

The thesis writes the output as x + INL(x) (eq. 2-38). That sense belongs to an INL defined as
the output error. With the transition-level INL of eq. 2-7, which is what a histogram or a
linearity bench measures, the sign is negative, and the code centres sit half a code from the
transitions, which gives the argument x + 1/2.

Fourier series of the INL
-------------------------

The curve is made periodic over P codes (eq. 2-35) and written as a one-sided discrete
Fourier series

   f(t) = a\ :sub:`0` + Σ\ :sub:`m=1..P/2` [a\ :sub:`m` cos(β\ :sub:`m` t) + b\ :sub:`m` sin(β\ :sub:`m` t)],
   β\ :sub:`m` = 2π m / P

with a\ :sub:`m` = (2/P) Σ\ :sub:`c` INL(c) cos(β\ :sub:`m` c) and b\ :sub:`m` likewise with the
sine, for 0 < m < P/2. At m = P/2 the factor is 1/P and b is zero, and a\ :sub:`0` is the mean.
This series returns the curve exactly at every code.

Eq. 2-36 and eq. 2-37 of the thesis sum m up to P − 1 with a factor 1/P and mix the indices l,
m and Res. At whole codes that two-sided sum equals ours, since the terms m and P − m agree
there. Between codes it does not, because the term P − m then oscillates at nearly one period
a code. The Bessel expansion below evaluates the series at a continuous input, so the
one-sided form is the one that describes a smooth INL.

Harmonics through Bessel functions
----------------------------------

The Jacobi-Anger identity e\ :sup:`jz cos u` = Σ\ :sub:`k` j\ :sup:`k` J\ :sub:`k`\ (z) e\ :sup:`jku`,
with J\ :sub:`−k` = (−1)\ :sup:`k` J\ :sub:`k`, pairs the orders k and −k into

   cos(ψ + z cos u) = J\ :sub:`0`\ (z) cos ψ + 2 Σ\ :sub:`k≥1` J\ :sub:`k`\ (z) cos(ψ + kπ/2) cos(ku)

   sin(ψ + z cos u) = J\ :sub:`0`\ (z) sin ψ + 2 Σ\ :sub:`k≥1` J\ :sub:`k`\ (z) sin(ψ + kπ/2) cos(ku)

With x + 1/2 = D + 1/2 + A cos u, u = θ\ :sub:`n` + φ, each term of the series has
z = β\ :sub:`m` A and ψ = β\ :sub:`m` (D + 1/2). The output holds
X\ :sub:`k` cos(kθ\ :sub:`n`) in complex form, with

   X\ :sub:`k` = −2 e\ :sup:`jkφ` Σ\ :sub:`m` J\ :sub:`k`\ (β\ :sub:`m` A) [a\ :sub:`m` cos(ψ\ :sub:`m` + kπ/2) + b\ :sub:`m` sin(ψ\ :sub:`m` + kπ/2)]

for k ≥ 2. X\ :sub:`1` adds A e\ :sup:`jφ`, and X\ :sub:`0` is D − a\ :sub:`0` minus the J\ :sub:`0`
terms. For even k = 2h the bracket becomes (−1)\ :sup:`h` [a cos ψ + b sin ψ], and for odd
k = 2h + 1 it becomes (−1)\ :sup:`h` [b cos ψ − a sin ψ]. These are the two lines of eq. 2-43,
where the thesis sums over k in place of m and writes t α\ :sub:`2` in place of m α\ :sub:`2`
(its α\ :sub:`1` is β\ :sub:`1` A and its α\ :sub:`2` is β\ :sub:`1` D).

The phase of harmonic k is kφ, as the thesis states below eq. 2-44. The thesis adds a free phase
for each harmonic (eq. 2-45) to cover measured converters. The model needs none, because it
carries the sign of each bracket.

Harmonic k of a record of N samples lands in bin kM mod N, mirrored above N/2 with its
conjugate. The model sums every harmonic up to the order β\ :sub:`m` A + 40 of the highest term
into its bin, so folded harmonics are counted where they land.

Noise
-----

- Quantisation gives 1/12 LSB\ :sup:`2`.
- Thermal noise gives σ\ :sub:`th`\ :sup:`2`.
- Jitter gives A\ :sup:`2` ⟨sin\ :sup:`2`⟩ σ\ :sub:`J`\ :sup:`2` = A\ :sup:`2` σ\ :sub:`J`\ :sup:`2` / 2.
  Chapter 3, II.1.A of the thesis gives the power as σ\ :sub:`J`\ :sup:`2`, which holds for an
  amplitude of √2 only.

The noise spreads evenly over the N bins of the two-sided spectrum.

Figures
-------

The figures follow Chapter 2, II.3.B of the thesis, on the one-sided spectrum without its DC
bin.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - SNR
     - the fundamental against every bin that is neither DC, the fundamental nor harmonics 2 to 11
   * - THD
     - harmonics 2 to 11 against the fundamental, in dB below it (a negative number)
   * - SINAD (printed as sndr_db)
     - the fundamental against all bins but DC and itself
   * - SFDR
     - the fundamental against the largest other bin
   * - ENOB
     - (SINAD − 1.76) / 6.02

A measured record shows its largest noise bin, while a prediction holds the mean power of each
bin. For SFDR the prediction therefore sets a floor at the expected largest of the n noise bins,
the mean bin power times 1 + 1/2 + ... + 1/n, which is 6.6 dB above the mean for N = 128.

Proof
-----

``tests/test_model_proof.py`` builds INL curves of one Fourier term of 0.75 LSB, cosine and
sine, of orders 1, 2, 3, 5, 8 and 16, and runs a coherent record (N = 4096, M = 1001) at
−0.5 dBFS and −6 dBFS, with the input phase at 0 and 0.7 rad, through the quantiser above. For
each harmonic 2 to 11 that the model puts at 0.05 LSB or more, the complex harmonic of the
record must lie within 10 % of the prediction plus 0.02 LSB, so magnitude and phase are judged
together.

- Quantisation leaves about 0.01 LSB rms on each harmonic of a 4096-sample record, and the first
  order in INL leaves a little more at the higher orders. Over the 48 cases, 172 harmonics were
  judged, and the largest distance was 0.026 LSB, in a run of these cases at ed00e88.
- A harmonic of half or twice its size, or of the opposite sign, misses by its own size, which
  is 0.05 LSB or more and so above the bound.
- One test flips the sign of one Fourier coefficient of the prediction and one halves another.
  Both must be reported as misses.
- The planted fault model_sign_swapped flips the sign of the sine terms in the model code, and
  ``make test-model`` must then fail.

A split CDAC leaves an INL that repeats every 16 codes, order 64 of the series. There a model
that centred each term a quarter code off would turn its weights by 0.1 rad, and one record
can't show that, since the quantiser's steps and the second-order term of the INL leave as
much on each harmonic. A second proof therefore runs a term of order 64 at −20 dBFS through the
quantiser with +INL and with −INL and takes half the difference, in which the steps and the
even-order terms cancel. It averages 16 such records at offsets a sixteenth of a code apart,
against the mean of the model's predictions at the same offsets.

- Every harmonic that the record or the model puts at 0.02 LSB or more must lie within 10 % of
  the prediction plus 0.005 LSB in magnitude, and within 0.1 rad in phase.
- With each term centred a quarter code in place of half a code, all four cases (cosine and
  sine, input phase 0 and 0.7 rad) fail, in ``make test-model`` at commit 2c87315 with that one
  change to the model code.
- A prediction with the sign of its order-64 coefficient flipped must miss in phase at every
  harmonic judged.

Second calculations
-------------------

Each of these is a test in ``tests/test_model.py``. The figures come from a run of the same
cases at ed00e88.

.. list-table::
   :header-rows: 1

   * - quantity
     - model
     - second calculation
     - bound
   * - SNDR of an ideal 10-bit quantiser, full scale, N = 4096
     - 61.96 dB
     - 6.02 R + 1.76 = 61.96 dB, and 62.01 dB measured on the record
     - 0.3 dB
   * - jitter of 10\ :sup:`−3` rad rms, −0.5 dBFS, N = 16384
     - SNR 60.00 dB
     - 59.91 dB on a record sampled at the jittered instants, which also agrees with the model
       sample by sample within 0.01 LSB
     - 0.3 dB
   * - thermal noise of 0.5 LSB rms, −6 dBFS, N = 16384
     - SNR 51.20 dB
     - 51.32 dB on the record, whose noise has 0.493 LSB rms
     - 0.3 dB and 3 %
