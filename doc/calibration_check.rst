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
     - -84 to +94 LSB
     - The runs and the model need -79.4 to +89.3 LSB. 4.6 LSB is left at the nearer end.
   * - B against A
     - V0 of B less V0 of A differs from one unit by more than the bound
     - 26 LSB
     - The runs and the model need 16.3 LSB. 9.8 LSB is left.
   * - Radix
     - the radix error (numerator over denominator) reaches the bound
     - 2^-6 (1.56 %)
     - The runs and the model need 1.03 %. 0.53 % is left, and 0.82 % over the largest radix error
       simulated (0.74 % at ss, 125 C, 1.62 V). The test is strict, so a zero denominator, which
       would saturate the divider, always fails.

Raw runs of 2 or of 0 are not a fault on their own. The residue can stay in range near its fixed
points S = 5/6 Iref (raw 2, 2, 2, ...) and S = 1/6 Iref (raw 0, 0, 0, ...). Calibration A of the
whole bench ended in 000000 at slow and in 22222 at fast before the mirror's l=1 cascodes, and both
converted correctly (206 against an ideal 204.82, and 1649 against 1648.00). A test on raw tails
would reject such runs, and their repeats would fail the same way. Such tails are left to the
windows. The stream 1212222222222 as calibration A decodes at -42.6 LSB, inside the calibration A
window, and is caught by B against A and by the radix (45.8 LSB and 2.67 % with the tt run's
calibration B).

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
IOFF sinks 0.2502 to 0.2505 (I_A + I_B) at every condition below, so calibration A decodes within
10 LSB of its nominal value in every whole run, and the mismatch of the calibration currents sets
most of the calibration A window.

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
(command.log of a whole run, or a copy of it) and decodes their streams with the first digits that
the sequencer forces. The runs below are the whole bench at tt, slow and fast with their 27 C runs
(signoff sim signoff/foytherm.toml whole on 099a632, whose codes the CI run of d09d5ca repeats), and
make crossings-whole, whose ss runs at -40 C and 27 C give the streams of the slow corner and its
27 C run. Every run's own first code is decoded exactly.

.. list-table::
   :header-rows: 1

   * - Whole run
     - Calibration A, B
     - Cal A (LSB)
     - B against A (LSB)
     - Radix
     - Run less model, cal A and radix
   * - tt, and its 27 C run
     - 0211112210111, 2011111012100
     - +5.00
     - -1.88
     - -0.123 %
     - +6.75 LSB, -0.171 %
   * - slow, ss -40 C 1.62 V
     - 1211111012111, 2011112210121
     - +3.00
     - +1.75
     - +0.113 %
     - +4.50 LSB, +0.073 %
   * - fast
     - 0211111110110, 2011111221121
     - +0.88
     - -3.12
     - -0.207 %
     - +2.88 LSB, -0.264 %
   * - slow at 27 C, ss 27 C 1.62 V
     - 1211112112221, 2011100121122
     - +7.25
     - +2.62
     - +0.170 %
     - +8.62 LSB, +0.162 %
   * - fast at 27 C
     - 0211111110111, 2011111111011
     - +1.00
     - -1.50
     - -0.099 %
     - +3.12 LSB, -0.180 %
   * - ss 125 C 1.62 V
     - 0211100121121, 2011222222210
     - +9.75
     - +11.62
     - +0.735 %
     - +11.12 LSB, +0.801 %
   * - ff -40 C 1.62 V
     - 1211111111121, 2011111111111
     - -0.25
     - +0.25
     - +0.016 %
     - +2.00 LSB, -0.073 %
   * - ff 27 C 1.62 V
     - 1211111111211, 2011111112221
     - +0.50
     - -1.25
     - -0.082 %
     - +2.50 LSB, -0.155 %
   * - ff 125 C 1.62 V
     - 0211111110012, 2011111221110
     - +0.62
     - -2.75
     - -0.182 %
     - +2.38 LSB, -0.230 %

The streams are the comparators' own decisions. The first digit of calibration A sits on the low
level, so it reads 0 or 1, and the sequencer forces it to 1.

The model's copier gain errors are only -0.07 to +0.09 %, while the runs show radix errors of
-0.21 to +0.74 %, so most of the loop's radix error does not come from the copier's DC gain. At ss,
125 C and 1.62 V the run's radix error is 0.74 %, while the copier error bench there gives a gain
error of -0.07 %. The cause was not traced. A first radix window of 2^-7 (0.78 %), taken before the
whole circuit ran at that condition, rejected the good pair of an earlier version of the circuit
there at every repeat (1.11 %). Each bound is built as follows:

* Every condition with a whole run is expected at its run's figures. Every other condition is
  expected at its model figures moved by the largest model misses of the runs in either direction
  (+2.0 to +11.1 LSB of calibration A, -4.0 to +12.6 LSB of B against A, -0.264 to +0.800 % of
  radix).
* Copier mismatch moves every copier's offset by 13.5 nA and its gain by 0.14 % either way, the
  whole spread of the copier error over 30 samples in make mismatch (-1.6 to -15.1 nA). This moves
  calibration A by -8.4 to +8.3 LSB, B against A by -2.3 to +2.4 LSB and the radix by ±0.15 %.
* Mismatch of the currents moves calibration A with a sigma of 13.7 LSB at tt, 17.8 LSB at slow
  and 10.7 LSB at fast (30 samples each), and each condition takes four sigma of the corner with its
  process. Mismatch moves B against A and the radix by less than 0.2 LSB and 0.01 %. The array
  before its l=1 cascodes gave 10.8, 14.2 and 8.4 LSB on other mismatch draws, because new devices
  change the order of ngspice's draws; the units' own spreads are alike in both sets (0.44 to
  0.52 % for I_A, 1.25 to 1.27 % for ICAL, 1.6 to 1.9 % for IOFF at tt), and the windows were
  widened by 10 LSB at each end to keep four sigma of the present set.

.. list-table::
   :header-rows: 1

   * - Bound
     - Set by
     - Needed
     - Window
   * - Calibration A, low
     - ss -40 C 1.62 V (model -1.75, miss +2.0), copier -8.4, four sigma -71.3
     - -79.4 LSB
     - -84 LSB
   * - Calibration A, high
     - ss 125 C 1.62 V (run +9.75 LSB), copier +8.25, four sigma +71.3
     - +89.3 LSB
     - +94 LSB
   * - B against A
     - ff -40 C 1.98 V (model +1.25, miss +12.6), copier +2.4
     - 16.3 LSB
     - 26 LSB
   * - Radix
     - ff -40 C 1.98 V (model +0.081 %, miss +0.800 %), copier +0.152 %
     - 1.03 %
     - 2^-6 (1.56 %)

Every good calibration pair of the runs above is accepted. Each of the streams 1211120202020,
1212222222222 and 2202020202020, as calibration A with each run's calibration B and as calibration
B with each run's calibration A, is rejected, most by several tests.

What the check lets through
---------------------------

A stream that sticks at one extreme late in a conversion looks like a residue near a fixed point,
and the windows catch it only if it moves the value far enough. The script sticks each run's
calibration A or B at 0 or at 2 from every digit on. Over the nine distinct runs, 305 of the 424
pairs pass. 45 of them move the run's first code by more than 5 LSB, the worst by 31 LSB. Each of
these is calibration A stuck from its fourth to its eighth digit or calibration B stuck from its
fifth to its seventh.

The copier mismatch spread comes from a make mismatch run on the copier schematic before the front
end was resized. The crossings at 1.98 V and with the passives set against the transistors have no
whole run, so their radix errors are the model's plus the largest miss seen in the runs.

Rerunning
---------

``make calibration-windows`` runs the benches, two at a time, and then the analysis on the whole
bench logs under build/signoff. The benches took about 15 CPU minutes (3 for the currents and 12
for the copier error, measured with ``time``). ``python3 scripts/calibration_windows.py
cases LOG...`` writes tests/cases/calibration_streams.txt, which the logic bench plays: each run's
own streams, which must be accepted with the run's first code, each broken stream against them,
late alternations in the last four digits, the loops' own calibrations, stress loops with a 2 %
gain error, broken streams at every repeat, and a good pair of the circuit before IOFF was folded
from REFP units, whose calibration A (+121.4 LSB) the present window rejects.
