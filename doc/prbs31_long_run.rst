PRBS31 long run on the link model
=================================

The lane bench sends 128 bits of PRBS7 through the transistor lane. That is enough to check
the eye and the bit order, but it says nothing about the error rate, and PRBS7 never holds a
level for more than seven bits. The long run sends 10^6 bits of PRBS31 through the link model
instead, at the trim code and the FFE codes that the model bench found at each corner, and
decides every bit at the statistical eye's centre with random jitter and noise added.

How the run works
-----------------

The model bench (``bench/lane.py model``) calibrates the trim on the transistor clock path,
runs the three tap-step decks at the calibrated code and trains the FFE codes on the
statistical eye. At the end it writes ``model_found.json`` into its run folder with what the
long run needs.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Entry
     - Meaning
   * - ``corner``, ``netlist``
     - the corner, and whether mux4 was simulated from its extraction
   * - ``trim_code``
     - the code that the skew loop loaded
   * - ``pre_code``, ``post_code``
     - the trained FFE codes
   * - ``edge_offsets_ps``
     - edge offset of each branch B0 to B3, rising and falling, from the alternating run at
       the loaded trim code, with the mean removed
   * - ``eye``
     - the statistical eye's centre (ps after the start of a bit's window at the pad), its
       random jitter (ps rms), noise (mV rms) and target rate
   * - ``steps``
     - the tap-step waveforms in the run folder (``clock/main_step.raw`` and so on) and the
       time of each step

``model/long_run.py`` reads one such folder. It turns the three pad steps into far-end steps
with ``link.far_steps`` and into pulse responses with ``link.pulse_responses``, exactly as the
model bench does, so the channel, the far-end load and the record lengths are the same as in
training. A missing or unreadable file or entry stops the run with a message that names it.

The bits are PRBS31 as ``rtl/prbs_gen.sv`` sends it (x^31 + x^28 + 1, all-ones seed, bit 0 of
the first word first). The first counted bit is the seed's first bit and goes out in branch
B0. The end of the previous period is sent before it and the next bits after the last counted
bit, so every counted bit sees PRBS31 over the model's whole memory of about 220 bits. Bits are
counted by number.

The far end is sampled once a bit, at k UI plus the eye centre plus that bit's own jitter
draw. The sample is the superposition of the taps' pulse responses at the trained codes,
worked out as a convolution, plus a correction for every edge that its branch offset moves.
This gives link.waveform's value at the same instant to within 1 uV (tests/test_long_run.py).
Jittered samples are interpolated between phases 1 ps apart, the time step of the model's
records. Gaussian noise is then added and each bit is decided against a zero threshold, with
the sign of the main tap's far-end step.

The run prints, for each corner:

* the bits counted and the bit errors among them,
* the worst margin, which is the distance of the closest sample (noise and jitter included)
  from the threshold, taken as negative when the sample is on the wrong side,
* Q and log10 of the error rate as a Gaussian estimate at the eye centre. Each bit's noiseless
  margin is divided by sqrt(noise^2 + (slope x jitter)^2), where slope is the waveform's slope
  at that bit. Q is the smallest of these, and the rate is the mean over the bits of their
  Gaussian tails. The logarithm comes from ``scipy.special.log_ndtr``, so it stays finite where
  the rate itself underflows.

The random jitter and noise are drawn from one numpy Generator with seed 31, so a run repeats
exactly.

Running it
----------

::

    make prbs31

This runs ``signoff sim signoff/spindle_tx.toml model`` at tt_25C_1v80, ss_105C_1v71 and
ff_n40C_1v89 into ``build/prbs31`` (PRBS31_JOBS corners at once, 3 by default), then
``python3 model/long_run.py`` on each corner's folder ``build/prbs31/spec/model/<corner>``, and
writes the results to ``build/prbs31/long_run.txt``. The model bench takes 4 to 7 CPU minutes a
corner and the long run about 20 CPU seconds. The target is not part of ``all`` or CI. One
folder can be run on its own, with ``--bits`` and ``--seed`` to change the count and the draw::

    python3 model/long_run.py build/prbs31/spec/model/ss_105C_1v71 --bits 1000000 --seed 31

Results
-------

The figures come from one ``make prbs31`` run. It ran the model bench at each corner, with the
main-tap multiplexer extracted as the bench uses it and the other blocks from schematics, and
then the long run with seed 31. The statistical eye's centre was +1246.3 ps (tt), +1250.6 ps (ss) and
+1246.7 ps (ff) after the start of the bit's window at the pad, which includes the channel's
delay.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 12 9 14 8 17

   * - Corner
     - Trim
     - Pre / post
     - Bits
     - Errors
     - Worst margin (mV)
     - Q
     - log10 rate, estimate
   * - tt_25C_1v80
     - 31
     - 1 / 31
     - 1 000 000
     - 0
     - 65.98
     - 53.5
     - -630.0
   * - ss_105C_1v71
     - 31
     - 1 / 31
     - 1 000 000
     - 0
     - 54.74
     - 49.3
     - -536.0
   * - ff_n40C_1v89
     - 31
     - 1 / 31
     - 1 000 000
     - 0
     - 64.69
     - 53.4
     - -627.5

For comparison, half the statistical eye's height at 1e-12 is 66.0, 56.3 and 64.2 mV. The two
are close but are not the same figure. The eye's height is the level that all bit patterns
together cross with a probability of 1e-12, while the worst margin is the closest of 10^6
samples of one PRBS31 stretch.

Assumptions and limits
----------------------

The noise is 1 mV rms at the far end and the random jitter 2 ps rms on the sampling phase,
both Gaussian and independent from bit to bit. These are the values the statistical eye uses
(``stateye.NOISE`` and ``stateye.JITTER``). The deterministic timing in the model is the
branch edge offsets measured on the alternating run at the loaded trim code.

The model leaves out the following:

* clock jitter other than the measured edge offsets, supply noise and crosstalk,
* the receiver, which is taken as an ideal sampler with a zero threshold at a fixed phase,
  with no clock recovery, offset or sensitivity,
* the channel's tail beyond the records, because every step is held at its last value 40 ns
  after the pad record ends,
* any nonlinearity of the driver, since the taps' steps are superposed,
* device mismatch, because the model bench runs nominal devices.

No error in 10^6 bits bounds the error rate below 3.0e-6 at 95 % confidence, and the count
proves no lower rate. The Q and log10 rate figures are a model estimate that holds only for the
Gaussian noise and jitter assumed above. A Q of 49 to 54 says that these two alone will not close
the eye, not that the link reaches such a rate, because any effect the model leaves out sets
the real one.
