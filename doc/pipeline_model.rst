Behavioural pipeline
====================

The behavioural pipeline is a 10-bit converter of eight 1.5-bit stages and a 2-bit flash with RSD correction, written in Python with numpy (``analysis/pipeline.py``). It does not depend on the transistor-level stage. The conversion bench of the stage will call it as its post script, with the first stage taken sample by sample from its run, and it runs alone on a coherent sine or a ramp for the figures below. SNDR, THD and SFDR come from ``analysis/spectrum.py`` and DNL and INL from ``analysis/histogram.py``. Both work on any record of output codes, so a record of another converter, simulated or measured, can be judged with the same code.

The model
---------

Each stage takes its input Vin, decides D and passes on the residue

    Vres = (1 - eg) (1 - es) [(1 + Cs/Cf) (Vin + n) - (Cs/Cf) Vdac(D)]

clipped to the stage's output range. D is +1 when Vin is at or above the upper threshold plus its comparator's offset, -1 when Vin is below the lower threshold plus its offset, and 0 otherwise.

.. list-table:: Stage parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Ideal value
   * - Cs/Cf
     - sets the gain 1 + Cs/Cf and the DAC step
     - ``cs_pf`` over ``cf_pf`` at the nominal corner, 1.0
   * - Vdac
     - sub-DAC levels for D = -1, 0 and +1
     - -Vref, 0 and +Vref, with Vref from ``reference_v`` (1.0 V)
   * - Thresholds
     - lower and upper comparator
     - ``threshold_low_v`` and ``threshold_high_v``, -0.25 V and +0.25 V
   * - Offsets
     - added to each threshold
     - 0
   * - eg
     - finite-gain error, 1 / (1 + f A)
     - 0
   * - es
     - part of the residue left unsettled
     - 0
   * - n
     - noise at the stage input, Gaussian with a fixed seed
     - 0
   * - Clip
     - output range of the residue
     - ``recovery_clip_v``, ±2.0 V

A stage can instead be given a measured residue table (input, decision, residue). Its decisions still come from the thresholds, and its residue is interpolated among the rows of the same decision and extended linearly past the first and last of them, so a region is never read across a threshold. Each decision that occurs needs two rows or more. The table carries the stage's own gain, settling and DAC errors, so only the clip is applied to it.

The flash compares the last residue with the levels -0.5, 0 and +0.5 Vref and gives F, the number of levels at or below it. The RSD sum overlaps each stage's decision with the next stage by one bit (Table 4-2 of the pipeline thesis):

    code = 512 + 256 D1 + 128 D2 + ... + 2 D8 + F - 2

With ideal stages this equals floor(512 + 512 Vin / Vref), limited to 0 to 1023, which a test checks on a ramp of 65,536 points.

The thresholds, the reference, Cs/Cf, the clip level and the RSD rows of the 1.5-bit stage and of the 2-bit flash are read from ``sizing/stage.tcl`` on every run, never written into the model (``analysis/stage_sizing.py``). The reader takes the file only in the form that ``sizing/size_stage.tcl`` writes. It stops on a missing file, a changed header, unbalanced braces, anything that Tcl would substitute, a key set twice, a value that is not a number, levels out of order, a row whose codes are not one more than its levels, and thresholds that are not the 1.5-bit levels times Vref.

First stage from a run
~~~~~~~~~~~~~~~~~~~~~~

The conversion bench writes its first stage into ``stage_samples.txt`` in its run folder. The format:

- lines that start with ``#`` and blank lines are skipped
- the first other line names the columns, ``decision residue_v``
- then one line per sample in sampling order, the decision D (-1, 0 or +1, written as an integer or as a number equal to one) and the differential residue in V read when the next stage samples
- a line with another number of fields, a value that can't be read or is not finite, or another decision stops the run

The seven stages behind it and the flash are ideal copies from the sizing. ``tests/cases/pipeline/stage_samples.txt`` holds the bench's record for an ideal stage (128 samples, 61 cycles), written by ``tests/cases/pipeline/make_cases.py``. A residue table has the same form with the columns ``input_v decision residue_v``.

Commands
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``analysis/pipeline.py conversion [FOLDER] --cycles 61``
     - first stage from ``FOLDER/stage_samples.txt`` (SIGNOFF_DIR when no folder is given), prints ``sndr_db``, ``thd_db`` and ``sfdr_db``
   * - ``analysis/pipeline.py sine --samples N --cycles J [--codes FILE]``
     - a coherent sine through the model, the same figures, and the codes if asked
   * - ``analysis/pipeline.py ramp --samples N --codes FILE``
     - a ramp through the model, codes one a line
   * - ``analysis/pipeline.py agreement``
     - sine histogram at the record of eq. 3-15 against a ramp histogram, fails when they differ by more than 0.1 LSB at any code
   * - ``analysis/histogram.py sine FILE [--bits 10] [--resolution 0.1]``
     - DNL and INL per code from a file of codes by the cumulative sine histogram, then the extremes
   * - ``analysis/histogram.py ramp FILE [--bits 10]``
     - the same by the ramp histogram
   * - ``make characterise``
     - the long records below, their figures in build/characterise/pipeline.txt and PNG plots beside them

The model commands take first-stage options (``--ratio``, ``--offset-low``, ``--offset-high``, ``--gain-error``, ``--settling-error``, ``--noise-v``, ``--table``) and ``--sizing`` for another sizing file. Every command exits non-zero with a message on a missing or garbled input. The histogram commands print one line ``code dnl_lsb inl_lsb`` per code from 1 to 1022 and then the extremes, the missing codes and, for the sine, the amplitude, the offset and the record that eq. 3-15 asks for.

Formulas
--------

The equations of section 3 of the pipeline thesis are images that our text copy has lost, and so is its reference list, so the works behind its citations [5], [6] and [7] can't be named from it. We use the standard forms from the works that the embedded-test dissertation lists for the same methods:

- Doernberg, Full-speed testing of A/D converters (IEEE Journal of Solid-State Circuits, 1984) for the record length
- Burns and Roberts, An introduction to mixed-signal IC test and measurement (2001), whose ramp and sine histograms the embedded-test dissertation gives in sections 4.6.1.1 and 4.6.1.2
- Blair, Histogram measurement of ADC nonlinearities using sine waves (IEEE Transactions on Instrumentation and Measurement, 1994), and IEEE Std 1241, for the cumulative sine histogram and for SNDR, THD and SFDR

.. list-table::
   :header-rows: 1

   * - Quantity
     - Form used
     - Pipeline thesis, section 3
     - Source of the form
   * - SNDR
     - 10 log10 (P1 / sum of every other bin but DC)
     - SNR, THD, SNDR, ENOB, SFDR, eq. 3-37
     - IEEE Std 1241
   * - THD
     - 10 log10 (sum of P2 to P5 / P1), harmonic h of J cycles in M samples at bin hJ mod M, or M minus that when it lies above M/2
     - eq. 3-35 and 3-36
     - IEEE Std 1241
   * - SFDR
     - 10 log10 (P1 / largest other bin but DC), in dBc
     - eq. 3-42
     - IEEE Std 1241
   * - Record length
     - M >= pi 2^(N-1) Z^2 / beta^2, Z = 2.576 at 99 % confidence, beta the DNL resolution
     - Non-linearity errors, DNL and INL, eq. 3-15
     - Doernberg
   * - Amplitude
     - A = (2^N - 2) / (cos(pi H[0] / M) + cos(pi H[2^N-1] / M)) in LSB
     - Alternative histogram method, eq. 3-18
     - Burns and Roberts
   * - Offset
     - Vos = A sin(pi (Mp - Mn) / (2M)), Mp samples at or above code 2^(N-1)
     - eq. 3-19 and 3-20
     - from the sine's distribution
   * - Transitions
     - T[k] = Vos - A cos(pi CH[k-1] / M), CH the cumulative histogram
     - eq. 3-21
     - Blair, IEEE Std 1241
   * - LSB
     - (T[2^N-1] - T[1]) / (2^N - 2)
     - eq. 3-22
     - Blair, IEEE Std 1241
   * - DNL
     - (T[k+1] - T[k]) / LSB - 1, codes 1 to 2^N - 2
     - eq. 3-23
     - Blair, IEEE Std 1241
   * - INL
     - (T[k] - T[1]) / LSB - (k - 1), the sum of the DNL below code k
     - eq. 3-24
     - Blair, IEEE Std 1241, dissertation eq. 4.7
   * - Ramp histogram
     - DNL = H[k] / mean of H[1] to H[2^N-2] - 1, INL the sum of the DNL below code k
     - none
     - Burns and Roberts, dissertation eq. 4.4 to 4.7

Notes on the forms:

- The FFT is taken on the whole coherent record without a window, so each tone falls in one bin. The harmonics that THD sums are the second to the fifth, folded into the first Nyquist zone. Every other bin counts as noise and distortion in SNDR and can set SFDR. A record must hold 16 samples or more, the cycles must lie below Nyquist and share no factor with the samples, and then the five harmonics fall on distinct bins clear of DC.
- The amplitude scales the transitions and the offset shifts them, so neither reaches DNL or INL. Both are printed in LSB. A sine that does not reach code 0 and code 1023 is refused.
- Combining the dissertation's eq. 4.8 and 4.9 gives our amplitude only with the factor 2^(N-1) - 1 in eq. 4.8, which the derivation from the sine's distribution gives. The dissertation prints 2^N - 1 there.
- The dissertation's eq. 4.11 divides the sine histogram by the mean count, where its eq. 4.10 gives the ideal count that is meant. We use the cumulative form, which needs neither.
- The minimum record holds for a sine of random phase. The model's records are coherent, which spreads their phases evenly, so their errors sit far below the resolution.

Record length
~~~~~~~~~~~~~

For 0.1 LSB at 10 bits, eq. 3-15 asks for pi x 512 x 2.576^2 / 0.1^2 = 1,067,361.8, so 1,067,362 samples. At 12 bits the same form asks for 4,269,447, in line with the more than 4 million samples of the thesis's 12-bit run (section 6, Simulation results). ``analysis/histogram.py sine`` refuses a record shorter than the form asks for at the chosen bits and resolution.

Figures
-------

Every figure below comes from ``make characterise`` (``$PYTHON_EXE analysis/characterise.py build/characterise``) on 2026-12-21, unless it names another run. The sines are full scale (1.0 Vref) for the FFT and 1.01 Vref for the histograms, and the ramp runs over ±1.01 Vref in 1,048,576 samples.

Ideal stages
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Record
     - SNDR (dB)
     - THD (dB)
     - SFDR (dBc)
   * - 4096 samples, 1951 cycles
     - 61.877
     - -88.28
     - 81.42
   * - 16384 samples, 7919 cycles
     - 61.906
     - -86.86
     - 84.52
   * - 128 samples, 61 cycles (the conversion bench)
     - 61.18
     - -75.37
     - 70.28
   * - 128 samples, 61 cycles, 512 start phases
     - 60.40 to 63.53
     -
     -

The long records give 61.88 dB and 61.91 dB against 61.96 dB for an ideal 10-bit converter. In 128 samples the quantisation error is not white, and the ideal figure moves by 3.1 dB with the phase at which the record starts. The conversion bench must therefore fix its phase and keep the ideal figure of its own record beside the measured one, because 60.40 dB leaves only 2.4 dB of the 58 dB row to the stage.

The ideal model's sine histogram at 1,067,362 samples gives DNL within ±0.0015 LSB and INL within ±0.0008 LSB, and the ramp DNL within -0.0008 to +0.0001 LSB. The two differ by at most 0.0023 LSB in DNL (code 414) and 0.0013 LSB in INL (code 609), against the 0.1 LSB that they must agree to.

First stage perturbed
~~~~~~~~~~~~~~~~~~~~~

The other seven stages are ideal in every case but the last.

.. list-table:: 4096 samples, 1951 cycles
   :header-rows: 1

   * - First stage
     - SNDR (dB)
     - THD (dB)
     - SFDR (dBc)
     - Wrong codes on a ramp of 65,536 points
   * - Cs/Cf 1 % high
     - 53.43
     - -56.06
     - 56.35
     -
   * - Cs/Cf 1 % low
     - 53.25
     - -55.77
     - 55.98
     -
   * - upper comparator +0.2 V
     - 61.877
     - -88.28
     - 81.42
     - 0
   * - lower comparator -0.2 V
     - 61.877
     - -88.28
     - 81.42
     - 0
   * - upper comparator +0.3 V
     - 44.67
     - -57.98
     - 60.28
     - 1622
   * - lower comparator -0.3 V
     - 44.67
     - -57.98
     - 60.28
     - 1622
   * - noise of 1 LSB rms (1.95 mV)
     - 50.93
     - -74.95
     - 75.87
     -
   * - gain error of 0.2 % in all eight stages
     - 59.31 (60.25 on 128 samples)
     - -63.30
     - 63.47
     -

A comparator 0.2 V off leaves every code as it was, and 0.3 V off does not, because RSD holds offsets up to the sizing's tolerance of 0.25 V. The tests move the upper comparator to 5 mV inside and 5 mV past the tolerance read from the sizing, in both directions.

Noise of 1 LSB rms adds 12 times the quantisation power, so the hand figure is 61.96 - 10 log10(13) = 50.82 dB. The model gives 50.93 dB, inside the spread of one 4096-sample record. Twenty seeds at 0.9 of full scale averaged 49.905 dB against 49.905 dB by hand, with a spread of 0.087 dB (a scratch run with the model's own functions, 2026-12-21).

The design review's recomputed budgets give 60.0 dB for 2 mV of gain error in all eight stages. The model gives 59.31 dB for 0.2 % (2 mV at a 1 V residue). The review does not give its record or the form of its error, so we can't tell where the 0.7 dB comes from.

Cs/Cf 1 % high at the decision codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Cs/Cf = 1.01 the first stage has a gain of 2.01, which gives 1.005 codes per LSB of input, and each DAC step takes 258.56 codes against the digital weight of 256. So 2.56 codes repeat at each threshold, and the three codes there are wider. Above +Vref/4 (128 LSB from midscale) code 640 is 128 - 128 / 1.005 = 0.637 LSB wide below the threshold and 0.995 LSB above it, code 639 is twice 0.995 LSB, and code 638 is 0.995 LSB below and 129.56 / 1.005 - 128 = 0.915 LSB above. The mean width of codes 1 to 1022 is 1022.0099 / 1022 LSB, so every other code reads -0.00499 LSB.

.. list-table:: DNL at the decision codes (LSB)
   :header-rows: 1

   * - Code
     - Hand calculation
     - Sine histogram, 1,067,362 samples
     - Ramp histogram, 1,048,576 samples
   * - 383 and 640
     - 0.6318
     - 0.6292
     - 0.6314
   * - 384 and 639
     - 0.9900
     - 0.9920
     - 0.9904
   * - 385 and 638
     - 0.9104
     - 0.9113
     - 0.9105

INL reaches ±1.904 LSB (codes 383 and 641), no code is missing, and sine and ramp differ by at most 0.0021 LSB in DNL and INL. With Cs/Cf 1 % low the same codes are narrower instead. Codes 383 and 640 go missing (DNL -1), INL reaches ±1.918 LSB, and sine and ramp differ by at most 0.0021 LSB.

The same sine histogram comes from the command line on a file of codes, 0.992 LSB at codes 384 and 639 and 0.629 LSB at codes 383 and 640 (``analysis/pipeline.py sine --samples 1067362 --cycles 10667 --amplitude 1.01 --ratio 1.01 --codes build/ratio_high_codes.txt``, then ``analysis/histogram.py sine build/ratio_high_codes.txt``, 2026-12-21).

Plots
~~~~~

``make characterise`` writes ``spectrum_ideal.png`` and ``spectrum_ratio_high.png`` (4096 samples, dBFS against bin) and ``dnl_inl_ideal.png`` and ``dnl_inl_ratio_high.png`` (sine in blue, ramp in red) into build/characterise. ``$PYTHON_EXE`` has no matplotlib, so ``analysis/plot.py`` draws them with numpy and writes the PNG itself.

Tests
-----

``tests/test_pipeline.py``, ``tests/test_pipeline_spectrum.py`` and ``tests/test_pipeline_histogram.py`` run in ``make test``, 112 cases in 14.2 s of processor time (13.4 s wall). Each figure is compared once with a hand calculation:

- a sine with added tones at known levels gives THD, SFDR and SNDR to 0.01 dB, with the larger of two harmonics setting SFDR in both orders, a sixth harmonic left out of THD and a spur off the harmonics counted in SNDR and SFDR
- a transfer curve with one code 0.5 LSB wide and its neighbour 0.5 LSB narrow, in both orders, gives those DNL values and the INL step by both histograms, and a 3-bit ramp by hand gives its DNL and INL on the command line
- the record length at 10 and 12 bits, the amplitude and offset of a sine 3.3 LSB above and below midscale, and the stage's residue with every parameter set
- Cs/Cf 1 % high gives the hand DNL at the six decision codes, the comparator offsets hold every code within the tolerance and lose codes past it, and 1 LSB of noise gives its hand SNDR
- an ideal residue table at the residue bench's 41 levels gives the ideal codes, and the bench's 128 samples of an ideal stage give the model's own figures

Each limit has a case just past it: a sine record one sample short, an agreement 1e-6 LSB past and inside 0.1 LSB in both orders for DNL and INL, and offsets 5 mV past and inside the tolerance. Missing and garbled sizing files, sample files, residue tables and code files each stop the run with a message.

Not done
--------

- The conversion bench does not exist yet, so the first stage has been read only from the ideal case file.
- The back-end copies take the sizing's Cs/Cf and the ideal residue. The architecture of the stage asks for the extracted Cs/Cf and a residue shape fitted to the conversion run, which wait on the stage layout and its Cs/Cf check (plan:proof:behavioural_pipeline in signoff/pending).
- The flash has no comparator offsets, the settling error is a fixed part of the residue rather than slewing that depends on the step, and sampling jitter is left out because it belongs to the pipeline tile.
- The ramp histogram has no record-length rule of its own.
- The design review's 60.0 dB for 2 mV of gain error is not reproduced (59.31 dB above).
