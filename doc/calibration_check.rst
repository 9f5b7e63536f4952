Calibration check
=================

A calibration whose residue left its range gives a radix and an offset that are wrong by
construction, and every later code inherits them. The decoder therefore checks both power-up
calibrations before READY rises. The check runs during the last period of calibration B (period
26), on the sums that include its last digit, so the sequencer can go straight on to a temperature
conversion or back to calibration A. A normal power-up keeps its timing, with the first code at
56.75 us after the start of a 10 us ramp in the whole bench, and 47.00 us after the release of
RST_N in the logic bench.

The rule
--------

A calibration pair is accepted only if it passes every test below. LSB here is the code's LSB, and
V0 has 8 counts to the LSB. The constants sit in rtl/ft_calibration_check.sv.

.. list-table::
   :header-rows: 1
   :widths: 18 32 12 38

   * - Test
     - Rejects when
     - Bound
     - Reason
   * - Tail of A and of B
     - the last four digits, with odd steps negated (the decoder's signed digits), are one sign
     - 4 digits
     - A residue out of range swings between the raw extremes 2 and 0, which is one sign after the
       negation. In-range conversions never end in more than two such digits, even with each level
       Iref/8 off and copier errors of 2 % (20,000 random conversions in the script below).
   * - Calibration A
     - A's value lies outside the window about its nominal r = -1/4 (code 768)
     - -24 to +216 LSB
     - The runs and the model need -10.8 to +207.7 LSB. 8.3 LSB is left at the nearer end.
   * - B against A
     - V0 of B less V0 of A differs from one unit by more than the bound
     - 32 LSB
     - The runs and the model need 23.0 LSB. 9.0 LSB is left.
   * - Radix
     - the radix error (numerator over denominator) reaches the bound
     - 2^-6 (1.56 %)
     - The runs and the model need 1.42 %. 0.14 % is left, and 0.45 % over the largest radix error
       simulated (1.11 % at ss, 125 C, 1.62 V). The test is strict, so a zero denominator, which
       would saturate the divider, always fails.

Raw runs of 2 or of 0 are not a fault on their own. The residue can stay in range near its fixed
points S = 5/6 Iref (raw 2, 2, 2, ...) and S = 1/6 Iref (raw 0, 0, 0, ...). With the bias wait
that ended before the replica line was defined, calibration A at ss, 27 C, 1.62 V converted
correctly (code 769 against an ideal 770.03) with a stream that ends in 22222. A test on raw tails
would reject that run, and its repeats would fail the same way. The logic bench still plays that
stream as a good case. Such
tails are left to the windows, which catch the stream 1212222222222 as calibration A by its value
(-42.6 LSB, and 73 to 183 LSB between B and A).

Repeats
-------

A failed check converts both calibrations again, which costs exactly their two conversions
(27 us), up to three repeats. A fault that survives three fresh calibration pairs is not a power-up
transient, and more repeats would only delay the first code.

.. list-table::
   :header-rows: 1

   * - Calibration pairs
     - First code after the start of a 10 us ramp
     - READY
   * - 1 (accepted)
     - 56.75 us
     - rises with the first code
   * - 2 or 3 (accepted)
     - 83.75 or 110.75 us
     - rises with the first code
   * - 4 (none accepted)
     - 137.75 us
     - stays low until the next reset

When the repeats run out, the sequencer goes on to temperature conversions with the last
calibration. VALID pulses and codes continue, and READY stays low until RST_N is asserted again.

Where the windows come from
---------------------------

The windows come from the offsets and gains that the built circuit has, not from the trim range.
XMOFF, a single narrow device, sinks 0.210 (I_A + I_B) at tt and 0.185 at slow instead of 0.25, so
calibration A decodes 90 LSB above its nominal value at tt and 138 LSB at slow. A window of the trim
range would reject every good calibration at slow.

``python3 scripts/calibration_windows.py`` runs two benches at each condition, with the pair, the
copiers and the mirror array extracted:

* benches/calibration_currents.py, the front end and mirror array at DC with their outputs at the
  bus voltage, gives I_A, I_B, I0, ICAL and IOFF, also over 30 fixed-seed mismatch samples at tt,
  slow and fast.
* benches/copier_error.sp gives the copier's gain and offset against held current.

The conditions are the three corners, the 27 C runs of slow and fast, the crossings ss -40 C
1.62 V, ff 125 C 1.62 V, ss 125 C 1.62 V, ff -40 C 1.98 V, the passives set against the
transistors (ff 125 C 1.98 V with res and cap high, ss -40 C 1.62 V with res and cap low), and the
conditions of make crossings-whole (ss and ff at -40, 27 and 125 C and 1.62 V, with the passives of
the slow and fast corners). A behavioural loop on the sequencer's schedule converts both
calibrations from those currents and copier figures, and the decoder's own arithmetic decodes them.

``python3 scripts/calibration_windows.py analyse LOG...`` then reads the whole bench's logs
(command.log of a whole run, or a copy of it) and decodes their streams. The runs below are the
whole bench at tt, fast and the 27 C run of fast, and make crossings-whole, all on the logic whose
bias wait ends as a conversion does. Every run's own first code is decoded exactly.

.. list-table::
   :header-rows: 1

   * - Whole run
     - Calibration A, B
     - Cal A (LSB)
     - B against A (LSB)
     - Radix
     - Run less model, cal A and radix
   * - tt (CI run, and its 27 C run)
     - 1222210121121, 2022210111110
     - +89.75
     - -1.88
     - -0.123 %
     - +8.25 LSB, -0.180 %
   * - slow, ss -40 C 1.62 V
     - 1101100001211, 2021101211221
     - +138.50
     - +1.75
     - +0.097 %
     - +6.12 LSB, +0.056 %
   * - fast
     - 1210011122112, 2011211100011
     - +33.12
     - -2.62
     - -0.166 %
     - +4.62 LSB, -0.223 %
   * - slow at 27 C, ss 27 C 1.62 V
     - 1221110121011, 2021111221012
     - +121.50
     - +4.12
     - +0.264 %
     - +11.25 LSB, +0.256 %
   * - fast at 27 C
     - 1210110122101, 2010122111000
     - +57.25
     - -1.62
     - -0.106 %
     - +4.00 LSB, -0.187 %
   * - ss 125 C 1.62 V
     - 1221012111000, 2021110122222
     - +103.62
     - +17.75
     - +1.109 %
     - +15.88 LSB, +1.183 %
   * - ff -40 C 1.62 V
     - 1222222211221, 2022222211111
     - +84.25
     - -0.25
     - -0.016 %
     - +2.62 LSB, -0.105 %
   * - ff 27 C 1.62 V
     - 1210111211112, 2010110001221
     - +60.12
     - -1.88
     - -0.123 %
     - +3.38 LSB, -0.196 %
   * - ff 125 C 1.62 V
     - 1210012211222, 2010011001112
     - +36.38
     - -2.25
     - -0.148 %
     - +3.88 LSB, -0.196 %

The model's copier gain errors are only -0.07 to +0.09 %, while the runs show radix errors of
-0.17 to +1.11 %, so most of the loop's radix error does not come from the copier's DC gain. At ss,
125 C and 1.62 V the run's radix error is 1.1 %, while the copier error bench there gives a gain
error of -0.07 %. The cause was not traced. The first window of 2^-7 (0.78 %) and 12 LSB, taken
before the whole circuit ran at that condition, rejected its good pair at every repeat, and the
windows were widened to the bounds below. Each bound is built as follows:

* Every condition with a whole run is expected at its run's figures. Every other condition is
  expected at its model figures moved by the largest model misses of the runs in either direction
  (+2.6 to +15.9 LSB of calibration A, -3.5 to +18.9 LSB of B against A, -0.223 to +1.183 % of
  radix).
* Copier mismatch moves every copier's offset by 13.5 nA and its gain by 0.14 % either way, the
  whole spread of the copier error over 30 samples in make mismatch (-1.6 to -15.1 nA). This moves
  calibration A by -8.5 to +8.5 LSB, B against A by -2.6 to +2.8 LSB and the radix by ±0.15 %.
* Mismatch of the currents moves calibration A with a sigma of 10.8 LSB at tt, 13.3 LSB at slow and
  8.9 LSB at fast (30 samples each), and each condition takes four sigma of the corner with its
  process. Mismatch moves B against A and the radix by less than 0.3 LSB and 0.01 %.

.. list-table::
   :header-rows: 1

   * - Bound
     - Set by
     - Needed
     - Window
   * - Calibration A, low
     - fast at 125 C (run +33.1 LSB), copier -8.5, four sigma -35.4
     - -10.8 LSB
     - -24 LSB
   * - Calibration A, high
     - ss -40 C 1.62 V with nominal passives (model +130.3, miss +15.9), copier +8.5, four sigma
       +53.1
     - +207.7 LSB
     - +216 LSB
   * - B against A
     - ff -40 C 1.98 V (model +1.4, miss +18.9), copier +2.8
     - 23.0 LSB
     - 32 LSB
   * - Radix
     - ff -40 C 1.98 V (model +0.091 %, miss +1.183 %), copier +0.146 %
     - 1.42 %
     - 2^-6 (1.56 %)

Every good calibration pair of the runs above is accepted. Each of the streams 1211120202020,
1212222222222 and 2202020202020, as calibration A with each run's calibration B and as calibration
B with each run's calibration A, is rejected, most by several tests.

What the check lets through
---------------------------

A stream that sticks at one extreme late in a conversion looks like a residue near a fixed point,
and the windows catch it only if it moves the value far enough. The script sticks each run's
calibration A or B at 0 or at 2 from every digit on. Over the nine distinct runs, 303 of the 413
pairs pass. 31 of them move the run's first code by more than 5 LSB, the worst by 25 LSB, all of
them calibration A stuck from its third to its sixth digit.

The copier mismatch spread comes from a make mismatch run on the copier schematic before the front
end was resized. The crossings at 1.98 V and with the passives set against the transistors have no
whole run, so their radix errors are the model's plus the largest miss seen in the runs.

Rerunning
---------

``make calibration-windows`` runs the benches (two at a time, an estimate of 70 CPU minutes that was not timed) and then the
analysis on the whole bench logs under build/signoff. ``python3 scripts/calibration_windows.py
cases LOG...`` writes tests/cases/calibration_streams.txt, which the logic bench plays: each run's
own streams, which must be accepted with the run's first code, each broken stream against them,
late alternations in the last four digits, the loops' own calibrations, stress loops with a 2 %
gain error and broken streams at every repeat.
