Design review
=============

The architecture (foytherm architecture, the plan of this design) was reviewed before design by
reading and hand arithmetic. The table keeps each finding with its failing case, its severity, the
fix and what covers it now. A second review of the architecture added the cases R1 to R3 below the
first twelve. Every run named here is a schematic run. The CI run is the
`signoff run signoff/foytherm.toml` that .ci/run makes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, now
   * - 1
     - With I_A = I_B = Iref/4 and levels on one copier, the pair sum diverges for every D above 0.25
       (0.434, -0.368, 0.736, -0.972 Iref and on).
     - serious
     - I_A = I_B = Iref/2 and I0 = Iref/4 into each receiving copier, so S' = d Iref + Iref/2 - 2S,
       with levels Iref/4 and 3 Iref/4 as window centres.
     - The whole bench converts both calibrations and the temperature input on transistors
       (whole bench in the CI run: code 781 against an ideal 781.64 at tt, 211 against 210.15 at slow, 1645 against 1643.95 at fast). The logic test bench converts 528 inputs from 0.12 to 0.88 through a behavioural
       loop with copier gain errors of +1.5 % and -1.5 % (make test). The loop_step bench checks the
       transistor step against the recursion on the mirror array's own lines (step error 0.21 % of
       Iref at tt, 0.24 % at slow, 0.20 % at fast, make blocks).
   * - 2
     - The idle copier holds half the pair sum, so the comparator margin was Iref/16.
     - serious
     - The idle copier drives the comparators through a x2 replica, so they see S at every digit.
     - The comparator bench gives the trip point of one comparator within 0.1 uA of zero input
       current (a 100 nA ramp step). The decision bench holds every decision with S at Iref/8 from each level at every
       corner (CI run). Under mismatch one sample of 30 at tt fails (case P5 below, listed).
   * - 3
     - Both B copiers regulate one node in one period and fight through their amplifier mismatch.
     - serious under mismatch
     - Sampling takes two periods, B1 then B2.
     - The sequencer samples B1 and B2 in separate periods, and the logic test bench flags any
       period with two copiers on one bus. The whole circuit under mismatch has no run yet (listed).
   * - 4
     - The first digit of a calibration had no input during sampling.
     - serious
     - The first digit comes from idle B1 through its replica in the second sampling period.
       Calibration conversions force their first digit.
     - The whole bench prints the digit streams of both calibrations (whole bench in the CI run: code 781 against an ideal 781.64 at tt, 211 against 210.15 at slow, 1645 against 1643.95 at fast).
   * - 5
     - Iref/4 and 3 Iref/4 leave the same residue, so the radix is not measured.
     - moderate
     - Two calibrations whose first-step residues are Iref and 0, so they take opposite paths.
     - The logic test bench recovers codes within 1 LSB with copier gain errors of 1.5 %; its two
       mutants (a swapped digit sign, a doubled weight) make it fail (make test).
   * - 6
     - Comparators read on their reset edge.
     - moderate
     - An SR latch behind each comparator holds the decision through reset.
     - ft_comparator has the latch. The flow's hold check is not built yet (listed).
   * - 7
     - A PMOS op-amp input pair cannot work at ss, -40 C, 1.62 V.
     - serious
     - nfet_01v8_lvt input pair.
     - The loops bench prints the op-amp's open-loop gain with its input common mode at 0.45 V and
       0.85 V: 82.5 and 84.2 dB at tt, 80.8 and 83.7 dB at slow, 80.4 and 81.7 dB at fast.
   * - 8
     - A transmission gate on a mid-supply memory gate has a dead band at ss.
     - serious at slow
     - PMOS memory device with an NMOS (low-Vt) sample switch, the gate near VDD - VSG.
     - copier_loop at the lowest and the highest held current, in the CI run: 58.1 degrees at tt, 61.3 at slow, 50.9 at fast.
   * - 9
     - A 30 uA front end cannot meet both start-up and noise.
     - serious
     - Ip of about 10 uA, one transfer branch each for Ip and Ic, a bias wait of ten periods.
     - startup in the CI run: 1.42 us to 0.1 % at tt, 3.85 us at slow, 0.63 us at fast. noise in the CI run: 0.30 C rms at tt (estimate), over the 0.2 C limit and listed in signoff/pending.
   * - 10
     - Supply current at the top of the Iref range.
     - moderate
     - Iref = 10 uA.
     - whole prints idd_ua: 253 uA at tt in the CI run.
   * - 11
     - kT/C was overstated and settling needs a faster amplifier.
     - moderate
     - C of 4 pF or more, amplifier output branch of at least 10 uA.
     - ft_copier has 8 pF and a 10 uA output branch. The noise bench takes the copier's sampled
       noise from .noise (an estimate).
   * - 12
     - The LSB is 0.115 C, not 0.17 C.
     - minor
     - Budgets corrected.
     - The nominal transfer gives 0.118 C per LSB at 27 C (benches/transfer.json).
   * - R1
     - The architecture's calibration takes the difference of the 5 Iref/8 and 3 Iref/8 inputs as exactly
       Iref/4, so 0.7 % unit mismatch gives a false radix error near 0.5 %, which shows as a jump of
       about 2.5 LSB where the first digit changes.
     - serious under mismatch
     - Both calibrations sample the same 3 Iref/8 input, and the second adds I_A and I_B during
       sampling. The two sums then differ by exactly I_A + I_B, the decoder's own scale.
     - The logic test bench gives every reference a few per mille of error and still meets 1 LSB.
       make mismatch converts the front end ideally over 30 samples (case M1 below). The whole
       circuit under mismatch has no run yet (listed).
   * - R2
     - A model that holds only copier gain and offset passes the INL row by construction, while
       switch injection bends the copier error with held current.
     - serious
     - The model must take the copier error as a curve against held current, from a transient copier
       bench at several held currents at each corner.
     - The copier_error bench prints the curve at every corner in the CI run, and the row
       copier_curvature holds its deviation from a line (0.24 LSB at fast). The model is not built yet
       (listed).
   * - R3
     - The start-up row allows 20 us, but calibration starts 5 us after reset.
     - serious
     - A project row holds the front-end currents within 0.02 % of final no later than 5 us after
       the end of both the 10 us and the 1 ms ramp, at every corner.
     - startup prints settle_fine_us, held by the row frontend_settle_fine in signoff/foytherm.toml.

Second round
------------

The first cut was reviewed as landed, by reading its netlists, benches, logic and CI, and by short
runs of single blocks and of the whole circuit at the slow corner. Its repair plan was reviewed once
more. The table keeps those findings with the run that now covers each of them. Runs named "CI run"
are the `signoff run signoff/foytherm.toml` of .ci/run; the others are make targets or single
`signoff sim` runs, all on the schematic unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 28 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, now
   * - S1
     - At ss, -40 C and 1.62 V together the replica switch XSP saturates at 14.5 uA, below the
       1.75 Iref level, D_LO stays 1 and every code reads 1792.
     - serious
     - XSP 6 um wide and the replica receiver 12 um, so the switch saturates at 38 uA at that
       corner (DC sweep) against 21.5 uA for a full-range replica.
     - whole at slow in the CI run: code 211 against an ideal 210.15 (0.10 C). The rows decisions and
       decisions_low_supply (decision bench, every corner and 1.62 V) hold at zero wrong decisions.
   * - S2
     - first_code took the first VALID, so counters alone set it (55.75 us at slow with a code 175 C
       off).
     - serious
     - whole.py times the first code within 0.5 C of the ideal converter and exits non-zero when
       there is none.
     - whole at every corner: 56.75 us. tests/test_measure.py checks the picking in both orders.
   * - S3
     - The start-up and loops benches loaded the front end with one diode and judged Ip and Ic only.
     - moderate
     - Both benches load the front end with ft_mirror and copier-like buses. The settle figures
       judge Ip, Ic, I_A + I_B, ICAL, IOFF, J and the lines REFB, VNC, REFP, VBN and VPC.
     - startup in the CI run: 0.02 % within 1.91, 4.31 and 0.82 us at tt, slow and fast. loops: 70.0,
       78.8 and 64.0 degrees (PTAT), 63.0, 78.9 and 56.4 degrees (CTAT).
   * - S4
     - copier_loop ran on ideal bias lines with 20 pF, regular PMOS sources and stale level loads.
     - moderate
     - copier_loop and copier_noise run on the front end, ft_mirror's own lines and level loads,
       and both comparators.
     - copier_loop in the CI run, on the extracted copiers: 58.1, 61.3 and 50.9 degrees at tt, slow
       and fast. make blocks prints the headroom at the top
       held current: 0.150 V on XMS and 0.086 V on XMB at slow.
   * - S5
     - Matched units written with m= take one mismatch draw.
     - moderate
     - Every matched unit in ft_mirror is its own instance.
     - spice/ft_mirror.spice has no m=. make mismatch uses it: the copier error of one pair keeps
       its curvature between 0.04 and 0.09 LSB over 30 samples at tt. make mismatch-loop: the whole
       circuit over 5 samples at tt converts within 0.02 to 0.13 C of each sample's ideal code.
   * - S6, P4
     - Noise integrated to a 10 MHz brick wall, ICAL counted per conversion, the two samples
       counted as independent, noiseless bias lines.
     - moderate
     - The noise bench weights by the copier's simulated sampling transfer, correlates the two
       samples one period apart, keeps ICAL as a frozen error and takes every line from ft_mirror.
     - noise in the CI run: 0.30 C rms at tt with the extracted copiers and mirror array, not met (doc/failures.rst has the
       attempts, signoff/pending the row).
   * - P1
     - A bypassed filter on the reference lines cannot settle before calibration.
     - serious
     - Only the Iin gate lines are filtered. 10 pF there still starved the references through the
       capacitors' charging current (7.05 us to 0.02 % at tt), so the capacitors are 2 pF.
     - startup, as in S3.
   * - P2
     - A lower gm/Id memory device has no headroom at the top of the range.
     - serious
     - XMM is kept. The headroom at the top held current is printed.
     - make blocks CORNER=slow (copier_headroom).
   * - P3
     - A saturated memory gate slews back through XMS alone in 0.6 us, longer than a period, so one
       out-of-range conversion corrupts the next.
     - serious
     - A recovery sink of three XMS units, switched in for the first half of a precharge period.
       Pair A is precharged while pair B samples, B2 in period 25 and B1 in one added period.
     - make recovery at slow: the forced conversion reads 1908 and the next one 207 against an
       ideal 206.6. The logic test bench checks the new schedule (make test).
   * - P5
     - Replica tests a full Iref/4 from a level, and the x2 tap was one wide device (ratio 1.90 to
       1.95).
     - moderate
     - The tap is two instances of XMM's geometry. The decision bench tests S at Iref/8 on either
       side of each level with the idle gate floating.
     - decision at tt, slow, fast and ff 125 C 1.62 V: no wrong decision, least margin 0.46 of
       Iref/8. make mismatch at tt with the copier and mirror array extracted: no wrong decision
       over 30 samples, but the level offsets spread with a sigma of 0.41 and 0.46 uA, so matching
       is not closed (listed).
   * - 7
     - A test accepted almost any scale error.
     - minor
     - It asserts 1075.2 exactly.
     - make test.
   * - 8
     - The supply ramp had no source impedance, and CI stopped on tools that Debian serves.
     - minor
     - 10 ohm in series with the ramp. .ci/run installs Icarus Verilog and the venv module with
       apt-get where they are missing.
     - CI run.
   * - M1
     - The front end's untrimmed code spread from -134 to +76 LSB over 30 mismatch samples at tt,
       and TRIM[6:0] spanned only -64 to +63 LSB.
     - serious
     - The PTAT op-amp's loads are 16 by 8 um, the PTAT and CTAT mirrors 4 um long, and TRIM is
       8 bits (-128 to +127 LSB). The op-amp loads, not its input pair, set most of the offset.
     - make mismatch (front end with the pair and mirror array extracted, ideal conversion, run
       before IOFF was folded): the trim needed spreads from -71 to +63 LSB (sigma 37 LSB), trimmed
       error 2.49 C at the mean plus three sigma. With the schematic pair and mirror: -85 to +49 LSB,
       1.93 C. temp_error_mismatch in the CI run: 2.61 C.

Third round
-----------

The drawn core was reviewed as landed, by reading its netlists, benches, logic and CI, by a
clean-clone CI run, by reruns of single whole-circuit decks and of their first 2 us, and by an audit
of the noise bench. Its next plan was then reviewed by reading and arithmetic, with a behavioural
model of the sequencer's schedule. The rows T5, T6 and T9 belong to the noise work and are not
covered yet. Runs are named as in the second round, with the pair, the copiers and the mirror array
extracted unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 28 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, now
   * - T1
     - In one CI run the whole circuit at ss, 27 C, 1.62 V gave no code: calibration A streamed
       2202020202020 from its first digit, while reruns of the same deck converted.
     - serious
     - The logic forces its switches to their dumps and CODE, VALID and READY low from the level of
       RST_N, so its outputs are defined from time zero. B1's replica runs during the bias wait, so
       the replica line is defined before calibration A (doc/failures.rst, Power-up).
     - reset_tb checks every output before the first clock edge with RST_N low from time zero (make
       test). make starts: the whole circuit at slow and at ss, 27 C, 1.62 V with every memory gate
       held at either rail, both latches forced either way, and logic outputs unknown until the
       first clock edge gives 205 and 769 from every start, against ideal codes of 204.82 and
       770.03 (README). The CI stream itself was not reproduced.
   * - T2
     - The main figure was held at tt, slow and fast only, and the 27 C runs fed a listed row.
     - serious
     - The project row main_room holds conversion_error_c within 0.5 C at 27 C on every corner, on
       the runs that model_agreement makes.
     - CI run (main_room). make crossings-whole: the whole circuit at ss and ff, at -40, 27 and
       125 C and 1.62 V, within 0.13 C of the ideal converter at all six (README).
   * - T3
     - A calibration whose residue left its range gives a wrong radix and offset, and nothing
       checked them.
     - moderate
     - The decoder checks both calibrations in the last period of calibration B and repeats both,
       up to three times. When the repeats run out, codes go on and READY stays low.
     - The logic bench plays each whole run's calibration streams and broken streams against them
       (make test, doc/calibration_check.rst).
   * - T4
     - make main failed on a fresh clone, because it built the logic but not the drawn cells.
     - moderate
     - make main builds the layout first.
     - make main on a fresh clone (README).
   * - T7
     - XMOFF gave 0.21 (I_A + I_B) at tt and 0.185 at slow instead of 0.25, so a calibration A
       window of the trim range would have rejected every good calibration at slow.
     - serious
     - Windows from the circuit's own currents, copier figures and whole runs over the corners,
       their 27 C runs, the crossings and mismatch: calibration A -84 to +94 LSB, B against A
       26 LSB, radix 2^-6. A first radix window of 2^-7 rejected a good calibration at ss, 125 C,
       1.62 V (1.1 %, doc/failures.rst).
     - make calibration-windows: -79.4 to +89.3 LSB, 16.3 LSB and 1.03 % needed. The logic bench
       accepts the calibration pair of every whole run at the corners, their 27 C runs and make
       crossings-whole, each with its run's own first code.
   * - T8
     - Calibration A streams 1211120202020 and 1212222222222 with a good calibration B pass a 5 %
       radix window and a trim-range window.
     - moderate
     - The last four digits with odd steps negated must not be one sign. Raw runs of 2 or 0 are left
       to the windows, because good calibrations A at slow and fast end in 000000 and 22222.
     - The logic bench rejects 1211120202020, 1212222222222 and 2202020202020 as either calibration
       against every whole run, and late alternations in the last four digits. A stream stuck at one
       extreme from its fourth to eighth digit on can still pass and move the code by up to 31 LSB
       (doc/calibration_check.rst).
   * - T9
     - Calibrated at -40 C and read at 125 C, or the reverse, the code was 5.4 to 6.5 C off,
       because IOFF drifted against I_A + I_B.
     - serious
     - IOFF from two REFP units through a cascoded 1:1 mirror.
     - temp_error_held_calibration in the CI run.
   * - T10
     - From 1.62 to 1.98 V the reading moved 0.67 C at ss, 125 C: the PMOS output drains followed
       VDD.
     - serious
     - l=1 PMOS cascodes; VPC's current from the IC and IP lines like Iref.
     - supply_shift_hot_cold in the CI run.
   * - T11
     - Three ideal 20 fF capacitors set the switch driver's break pulses.
     - minor
     - cap_mim_m3_1 units of 3 by 3 um.
     - tests/test_ideal_elements.py fails on any ideal element that is not a wire estimate.
