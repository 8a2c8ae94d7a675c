.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings and the tests that cover them
.. ---------------------------------------------------------------------------

=========================
ratwake design review
=========================

1. Findings
===========

The plan was read by reviewers who had no part in it, working concrete cases
by hand from the kit's data. No circuit was simulated for the review. Each
finding is listed below with its failing case, its severity, the fix taken and
the test or run that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A ladder of 32 diodes in series has a baseband pole near 0.5 kHz
       against a 61 us chip, so rx_typical never wakes, and capacitors sized
       for 433 MHz lose 28 dB at 500 kHz.
     - serious
     - Four diodes in series a ladder (rds 80 kOhm, replica 1 to 32), about
       4 pF a node. The 500 kHz substitution loss is printed and stated.
     - frontend bench (substitution loss, ladder pole, pin capacitance),
       rx_typical, rx_corners
   * - 2
     - The start bit's high chip ends before VOAMP crosses the idle threshold
       back, so DIN stays high for 1.5 chips and the start bit decodes as a
       violation.
     - serious
     - Baseband time constant at most 4 us, delay element about 0.05 chip,
       threshold time constant 6 to 16 chips.
     - rx_typical and rx_corners from silence with first bits 1 and 0, and
       the printed width of the first DIN chip
   * - 3
     - An R times C oscillator period spans 0.78 to 1.23 of nominal over the
       resistor and capacitor corners, so the second of two equal chips is
       sampled outside its middle half.
     - serious
     - Four-bit period trim CTRIM set at 27 C, MOS gate capacitance as the
       timing load and a supply-ratiometric bias.
     - cdr rows with the trim procedure, crossing runs
   * - 4
     - With one gate bias for the whole ladder, Rin falls to about 0.4 of its
       nominal value at -40 dBm and the conversion compresses.
     - serious
     - Shallow ladder, and the front-end bench reports Rin and conversion at
       -45 and -40 dBm for the model to use.
     - frontend bench, model_agreement (model not built yet)
   * - 5
     - A planted fault that cuts one trim unit opens a gap that no sample of
       30 reaches, so the fault is never caught.
     - serious
     - Plant the trim's sign switches driven from one phase instead.
     - the planted fault on offset_trimmed (not built yet)
   * - 6
     - The crossing runs skipped fast and hot at low supply, the case with the
       most leakage and the fastest oscillator.
     - serious
     - Crossings are slow and cold at 1.98 V, fast and hot at 1.62 V, and each
       process with the opposite passives.
     - crossing runs (not run yet)
   * - 7
     - Trim currents on the input pair give a step that grows to 6.6 mV at the
       range ends and drifts with temperature.
     - minor
     - Trim currents act on a linear element, with the idle margin stated in
       millivolts across the sign bit.
     - trim bench step error
   * - 8
     - A 4 to 16 ms threshold filter needs hundreds of megohms as a passive RC.
     - minor
     - Subthreshold transconductor into MIM, rate-switched.
     - threshold bench at every corner
   * - 9
     - A comparator input wired to the virtual ground leaves VOAMP unchanged,
       so a model fault planted there moves no model figure.
     - serious
     - Plant Cin and Cf exchanged in the bba instead.
     - the planted fault on sensitivity (not built yet)

2. Second reading
=================

A second reading of the plan and the specification found three more cases,
again without simulation. Each was then checked with the shortest
simulation that shows it, or recorded as a part not built yet. They are
listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Trim currents from the PTAT bias give a correction proportional to
       absolute temperature while the mismatch it cancels stays constant. A
       part trimmed by 36 mV at 27 C keeps only 28 mV at -40 C and loses its
       6 mV idle margin, so DIN rests high.
     - serious
     - Not fixed yet. The trim is still a PTAT current through res_high_po.
       A part with 30 mV of offset added at the comparator input, trimmed at
       27 C and held, keeps 7.9 mV of margin at 27 C but 3.6 mV at -40 C,
       and the drop grows with the trim code. Trim currents from a
       temperature-independent voltage across res_high_po are the fix to
       build.
     - trim bench rows trim_margin_cold and trim_margin_hot (30 samples,
       met), and the open item in the pending list
   * - 11
     - Trimming again at each corner's supply removes the oscillator's supply
       error, which a part trimmed once at 1.8 V keeps.
     - serious
     - Both trims are found once at 27 C and 1.8 V for the corner's process
       and passives, then held while supply and temperature move. With the
       codes held, the cdr rows are met at every corner at both rates.
     - rx_typical, rx_corners, idle and cdr benches
   * - 12
     - The agreement row compares a 500 kHz conversion that the sensitivity
       runs never use, so an error in the 433 MHz table goes unseen.
     - serious
     - Compare VOAMP at 433 MHz and -40 dBm with the model's parameters as
       in the sensitivity run.
     - model_agreement (model not built yet)

3. First transistor cut
=======================

The landed first cut was read as netlists and waveforms, with fixed-seed
mismatch runs and power-up transients from VDD = 0, and the revised plan was
read by one reviewer who had no part in it. The cases below come from those
runs. They are listed in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - One minimum replica unit puts its threshold error on VG. Over 30
       samples the Rin drift reaches 37.5 % at ff and Rin at 27 C spans 6.5
       to 31 kOhm.
     - serious
     - Replica of six strings of six ladder units, interleaved with the
       ladder in the drawn array, common-centroid.
     - rin_drift_mismatch (30 samples at every corner on the extracted
       core), rin_spread (reported), ladder configuration
   * - 14
     - The coupled ladder gates and the bba inputs are held only by leakage
       near 1e-18 to 1e-15 S, so their level and the bba's high-pass corner
       are the solver's gmin, and readiness after power-up takes seconds at
       the default gmin and never comes at the models' own leakage.
     - serious
     - Each coupled gate returns to VG through pfets that are twins of a
       reference diode, each bba input through nfets one reference Vgs
       above its DC level, VTHR's tail is raised for about 7 ms after the
       supply ramp, and every sign-off run sets gmin to 1e-15.
     - readiness row of the power-up bench at every corner, bba_highpass
       (reported), the whole sign-off at gmin 1e-15
   * - 15
     - A -20 dBm burst moves the floating coupled gates by about +51 mV,
       and they keep the shift for seconds, so the next packet sees another
       Rin and conversion.
     - serious
     - The defined gate bias of case 14, about 40 MOhm, recovers in a few
       microseconds. The bba's XN path takes its gate from VOAMP, so it no
       longer keeps the charge that the burst moved.
     - burst_detected at tt and ss, burst_gate_offset (reported)
   * - 16
     - At -40 dBm the linear VOAMP step would be 1.14 V, so the agreement
       row at that power checks only the bba's clipping.
     - serious
     - The model carries the bba's output swing, and the agreement figure
       is the worse of the found sensitivity power and -40 dBm.
     - model_agreement (model not built yet)
   * - 17
     - The single W=1 L=4 pair that copies the PTAT current into IREP
       spreads IREP by 9 to 12 %, so Rin spreads by as much.
     - minor
     - The mirror and its copies have sixteen units' area.
     - rin_spread (reported, goal 10 % of the mean)
   * - 18
     - The bench budgets with the planted faults add up to about 350
       core-minutes, over 43 minutes of CI on 8 cores.
     - minor
     - The trim step error moves to its own short bench, the trim fault is
       aimed at the short trim bench, and the drawn core is simulated with
       its parallel fingers merged.
     - wall time of each CI run, reported with it
   * - 19
     - The threshold transconductor is a unity-feedback amplifier into 20 pF
       whose stability no bench shows.
     - minor
     - None needed in the circuit.
     - threshold_phase_margin at every corner and both rates
   * - 20
     - At ss and 8.192 kb/s the ladder level of -40 dBm at 433 MHz clips the
       bba, VTHR stays near idle, and DIN falls up to 0.53 chip late, so a
       packet at the threshold does not wake.
     - serious
     - Pfet threshold boosters with a low-Vt floor, and a six-unit delay
       element.
     - wake_ladder_level and reject_ladder_level (rx_level) at every corner
   * - 21
     - At ss and 8.192 kb/s a packet 1.5 dB above -40 dBm fails to wake, and
       RATE high triples listening power and moves the trim, which the
       documents did not state.
     - minor
     - Stated in the datasheet.
     - by-hand runs only
