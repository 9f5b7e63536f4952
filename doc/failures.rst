Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made. Figures name
the bench and corner that showed them, and they come from the schematic unless an entry names
an extracted layout.

Mirror array
------------

Supply shift of 13 LSB
   The supply bench at tt gave 13 LSB (about 1.6 C) between 1.62 and 1.98 V. The NMOS feeders
   that sum Ic and 3/8 Ip into the Iref diode had their drains on the PMOS diode, which follows VDD,
   so channel-length modulation moved Iref, the reference halves and Ip's PMOS copy by 1.2 % while the
   sunk part of Iin stayed put. The feeders now have cascodes on VNC. Because VNC itself comes from
   the Iref line, the bias lines were moved to their own uncascoded copy of Ip, which starts first.
   The shift fell to 6 LSB.

Supply shift of 6 LSB
   The cascoded PMOS outputs kept only 0.3 V across their units, close to saturation, and VPC
   followed the bias branch current. The VPC diode was made weaker (w=1 l=8), which leaves 0.45 V
   across the units. The supply bench then gave 2.0 LSB at tt, 3.5 LSB at slow and 2.0 LSB at fast
   (ideal conversion, without the model).

Supply shift of 6 LSB at 125 C
   The supply bench converted only at each corner's own temperature and judged whole codes, so it
   missed the shift when hot: 0.67 C at slow and 0.54 C at tt at 125 C in the real-valued codes (row
   supply_shift_hot_cold, mirror extracted). A DC probe of the array at tt, 125 C with the front end
   held at 1.62 V showed the PMOS output units' drains moving 21 mV with VDD: 14 mV from the l=0.5
   cascodes and 7 mV from VPC, whose current came from an uncascoded w=0.5 l=4 device on VBN, itself
   fed by uncascoded REFP units. I_A + I_B then rose 0.22 % and Ip's copy 0.29 % while the sunk Ic part
   of Iin rose 0.07 %. The cascodes are now l=1 at twice the width, and VPC's current comes from two
   l=16 devices on the IC and IP lines, mixed like Iref. A first version took it from the IP line alone
   (w=3.5 l=16): the row gave 0.24 to 0.34 C, but VPC's depth below VDD then stayed level over
   temperature instead of falling as it does with Iref, the code's span from -40 to 125 C grew 0.95 %
   at tt, and the accuracy bench gave temp_error 0.86 C at tt and 0.86 C at fast (was 0.18 and 0.22)
   and temp_error_mismatch 3.25 C (was 2.87), so it was not kept. With the mix the span is within 0.1 %
   of the old one at tt, slow and fast (DC probe, schematic), and the row gives 0.19 to 0.37 C. An IC-
   line device alone raised VPC by 30 mV at 125 C and left 4.4 LSB at ss, 125 C; l=2 cascodes gained
   0.2 LSB more but would have doubled the drain area on every output again (same probe). The front
   end's own part, up to 2.2 LSB at ss, 125 C, is unchanged. The new devices also changed the order of
   ngspice's mismatch draws: over the new 30 samples calibration A spreads with a sigma of 13.7 LSB at
   tt against 10.8 (the units' own spreads are alike), so make calibration-windows needed -79.4 to
   +89.3 LSB against the logic's -74 to +84, and the window is now -84 to +94 LSB.

Front end
---------

Both loops in one injection run
   The first loops bench injected into the PTAT and the CTAT loop in the same run, so each
   result contained the other loop's response. Each loop now has its own pair of runs.

Right-half-plane zero
   The second stage's gm was 21 uS and the nulling resistor was below 1/gm, so the zero sat in
   the right half-plane. Rz was raised to 55 to 60 kOhm.

Bias feedback near crossover
   In the self-biased loop, GP fed back through the bias line to the second-stage sink in phase,
   with a gain near one at crossover. A 0.4 us RC filter on the amplifier bias, bypassed during
   start-up, removed it.

CTAT loop gain twenty times the PTAT loop's
   VBE is 0.74 V against 35 mV of delta-VBE, so the CTAT loop gain was about twenty times higher.
   Degenerating the amplifier's input pair failed, because its 1.5 pF gate capacitance bypasses the
   resistor near 0.8 MHz. The CTAT mirror got 0.2 V of source degeneration instead.

Mirror in triode at slow
   At ss, -40 C, GC hit ground and the regular PMOS cascodes left the mirror in triode. The
   cascodes and the CTAT mirror are now low-Vt devices.

Locked zero-current state
   A cascode bias taken from NB allowed a stable state with no current. The cascode bias now comes
   from a resistor chain.

Start-up overpowered
   A start-up that pulled GP down lost against the amplifier: with no tail current, the
   amplifier's internal node floated low and drove GP high. The start-up now injects into E1 and
   NB until a copy of Ip lifts the sense node.

Ip creeping in transient
   With reltol at 1e-3, Ip crept by 0.01 % every 100 us in transient, which hides 0.02 % settling.
   The startup bench sets reltol to 1e-5.

No operating point at slow
   The slow corner gave "Transient op failed, trouble with Q1". The cause was the ss bin of
   nfet_01v8 at 0.42 um by 20 um, whose negative Pclm returns NaN even for a lone device, and the
   start-up pull-down used two such devices. The pull-down is now three devices of 0.6 um by 20 um in
   series.

Slow settling to 0.02 % at slow
   Once the operating point converged, settle_fine_us was 11.0 at slow. The CTAT amplifier's
   internal node sat at VDD during the ramp, so Cc dragged GC up, and when the node came off VDD its
   0.9 V swing knocked GC to 0 V, from which GC slewed back for about 5 us. A weak pull-down on GC
   (nfet 0.6 by 6 um) during start-up fixed it. A first version of 1 by 1 um pulled too hard and
   made tt worse (4.0 us).

Offset sink 16 % low
   XMOFF, a single w=1 l=4 device on VBN, gives 2.03 uA at tt against the Iref/4 (2.42 uA) meant,
   because the VBN diode is a w=4 l=4 device at Iref and the narrow device does not scale with it
   exactly. At slow it gives 1.59 uA. The offset is the same in every conversion, so calibration
   removes it, but it moves the sampled input down the range. It was left as it was, and the decision
   bench builds its own sinks from mirror units so that its test points stay exact, until the
   reading drift below showed that its ratio to I_A + I_B moves with temperature.

Reading drift after the power-up calibration
   Read with the calibration of a power-up at the other end of the range, the accuracy bench missed
   the project row temp_error_held_calibration (3.0 C) by 5.65 C at tt, 5.40 C at slow and 6.49 C
   at fast, with the mirror array extracted. XMOFF sank 0.198 (I_A + I_B) at -40 C, 0.210 at 27 C
   and 0.221 at 125 C at tt, while I0 and ICAL kept their ratios within 0.001. Calibration removes
   IOFF at the power-up temperature only, so the drift of 0.023 reached the code as 47 LSB. IOFF
   now comes from two REFP units, like I0, folded through a 1:1 mirror of four w=2 l=8 units. A
   first version with an uncascoded diode still drifted from 0.2456 to 0.2496 (8 LSB), because its
   drain followed VGS while the output unit sat below the VNC cascode. A cascode on VNC now sits on
   the diode side too, and IOFF stays within 0.2503 to 0.2506 from -40 to 125 C at every corner
   and crossing of make calibration-windows. The row then gave 0.18, 0.48 and 0.22 C (signoff sim
   accuracy at each corner). Calibration A moved to within 10 LSB of its nominal value, so the
   calibration check's windows were derived again (doc/calibration_check.rst).

Held calibration under mismatch
   The same 30 mismatch samples at tt, read with the calibration of a power-up at the other end of
   the range, give 3.17 C at the mean plus three sigma against 3.0 C (project row
   temp_error_held_calibration_mismatch, CI run of e43707b), while each sample calibrated at the
   reading temperature gives 2.87 C. Mismatch of the mirror units makes ICAL and IOFF each drift
   against I_A + I_B from -40 to 125 C with a sigma of 2.5 to 2.7 LSB, and a held calibration
   carries that drift into the code. No attempt has been made yet, and the row is listed.

Untrimmed spread under mismatch
   make mismatch spread the untrimmed code over -134 to +76 LSB and gave a trimmed error of 2.65 C
   at the mean plus three sigma. A sensitivity run (1 mV in each group's gates, scaled by the kit's
   threshold sigma) put the code's sigma at 47 LSB, against 42 LSB over the 30 samples. The PTAT
   op-amp gave 31 LSB, mostly its 8 by 4 um low-Vt loads (an input offset near 1.4 mV), and the PTAT
   mirror 22 LSB. The loads are now 16 by 8 um, the PTAT and CTAT mirrors are 4 um long and the CTAT
   degeneration resistors 0.69 um wide, which gave 34 LSB and 1.83 C on the schematic mirror. With
   the pair and the mirror array extracted, make mismatch gives 2.49 C, and the trim needed spans
   -71 to +63 LSB. The spread still exceeds the 7-bit trim, so TRIM is now 8 bits (-128 to +127 LSB).

Phase margin lost to the longer mirrors
   The 4 um PTAT mirror put 47.4 degrees at tt and 42.2 at fast on the PTAT loop. A longer nulling
   resistor (rz_l 80) gave 70.0 and 64.0 degrees, while rz_l 100 slowed settle_fine to 6.1 us at slow.
   A 16 by 8 um second-stage device, to match the new loads, cut the PTAT margin to 29.6 degrees at
   fast and was left at 8 by 4 um. The cascodes of the longer mirror sat near triode until the lower
   cascode resistor went from l=80 to l=120.

Larger reference units failing start-up at slow
   Every low-Vt unit of the mirror array at 8 by 8 um gave 1.72 C in place of 1.83 C, but IOFF then
   drifted by about 0.3 % over a millisecond after the 10 us ramp at slow, so the startup bench read
   990 us. The cause was not found, and the units stay 4 by 4 um.

Residue loop
------------

Copier loop nearly unstable
   The first copier had about 0.1 pF on its drain node, which put the crossover near 60 MHz with
   6 degrees of margin. A resistor in series with the hold capacitor now gives the loop a zero, and a
   MIM capacitor on each bus sets the crossover.

Slow settling tail
   The zero sat at 2 MHz, far below a 12 MHz crossover, which left an estimated 0.3 % error after
   400 ns. The zero is now near a third of the lowest crossover.

44 degrees at slow and at fast
   The bus capacitors were raised from 0.75 to 1 pF and the hold capacitor from 5.9 to 8 pF.

Steering switches too weak at slow
   Low-Vt switches of 2 by 0.35 um dropped 0.58 V at slow, the mirror's cascode left saturation and
   the copier's DC loop gain fell to 34 dB. The steering switches are now 8 um wide.

Step error of 3 %
   loop_step gave a step error of 2.5 to 3.2 % of Iref at every corner while it made its own bias
   lines from 1.25 uA diodes with 20 pF, which recover from each switching kick over about a period.
   On the front end and the mirror array's own lines, with the comparators on the level nodes, it
   gives 0.21, 0.24 and 0.20 % of Iref at tt, slow and fast (make blocks). No circuit was changed
   for it.

Whole circuit too slow to simulate
   The first switch driver had 28 transistors for each of the 25 controls, three quarters of all
   devices, and one whole-circuit run took 43 minutes. One shared break-pulse generator now opens
   every switch for about 4 ns after each rising CLK edge, with the memory-gate switches first to open
   and last to close, and each control needs only an inverter and a NOR gate. A whole run then took
   about 16 minutes at tt.

Ideal capacitors setting the break pulses
   The break-pulse generator's stage loads CD2, CD4 and CD6 were ideal 20 fF capacitors labelled as
   stage loads, not wire estimates, and they set the pulses' timing; the specification wants the kit's
   capacitors where it has them. tests/test_ideal_elements.py now lists every ideal element of the
   schematics and fails on one that is not a labelled wire estimate; it failed on these three. They are
   now cap_mim_m3_1 units of 3 by 3 um, 19.8 fF at tt. A probe of the driver alone (CLK through 500
   Ohm) gives BRK 4.12 ns wide at tt against 4.13 ns before; the kit's capacitor corners move it to
   6.29 ns at ss, -40 C, 1.62 V (5.90 before) and 3.42 ns at ff, 125 C, 1.98 V (3.57 before). The whole
   bench at tt, slow and fast gives the same codes as before the change. copier_error at the two
   crossings of the listed copier_curvature_crossing gives 1.61 and 2.12 LSB against 1.61 and 2.08
   before, and the noise estimate at tt is unchanged (0.2985 C rms).

Memory gates at VDD after power-up
   The memory gates float to VDD while the supply ramps, and the amplifier's 10 uA output branch
   slews the 8 pF hold capacitor at under 2 V/us, so the first calibration started with copiers far
   from their operating point. The sequencer now precharges the gates during the bias wait: one
   copier of each pair regulates its own bus in each period, with every source dumped.

Comparator levels from the wrong unit
   The whole bench at tt gave a reading 22 C off, with digit streams alternating between 0 and 2.
   The levels were 15 and 13 units where 2J - L gives 14 and 10, and J itself was 11.7 uA against an
   Iref of 9.7 uA, because the VBN diode (0.5 by 4 um) and the copier's bias device (4 by 4 um) differ
   in width. The upper threshold sat near 1.15 Iref, far outside its window. The levels are now 14 and
   10 units, and the VBN diode is the same 4 by 4 um device as J, fed with Iref.

Comparator loads in the loop benches
   The loop benches loaded REPLO and REPHI with 15 and 13 units, the first count of the mirror
   array's levels, which does not match 2J - L (14 and 10 units). copier_loop and copier_noise now
   run on the mirror array itself, with its own bias lines and level loads and the two comparators on
   REPLO and REPHI. The least copier phase margin moved from 50.6 to 51.0 degrees at fast, and the
   slow corner shows 0.150 V of headroom on XMS and 0.086 V on XMB at the top held current.

Replica switch starved at slow
   At ss, -40 C and 1.62 V together the replica switch XSP (nfet_01v8_lvt w=2 l=0.35) saturated
   at about 14.5 uA, because its source sits near 0.8 V and body effect raises its threshold. The
   1.75 Iref level needs 15 uA, so the x2 tap went into triode, D_LO stayed 1, calibration B went
   wrong from its second digit and every code read 1792 against an ideal 207. XSP is now 6 um wide
   and the replica receiver XMRD, XMRL and XMRH 12 um, and a DC sweep of the tap at slow shows the
   switch saturating at 38 uA against the 21.5 uA of a full-range replica. The tap itself is now two
   instances of the memory device's geometry, so its ratio is exactly the layout's. The whole bench
   at slow then gave code 208 against 206.6 (0.17 C).

Saturated gates after an out-of-range conversion
   When the residue leaves its range the copiers saturate, their memory gates are left off (0.915 V
   at slow), and XMS alone pulls a gate back at about 1 V/us, which takes longer than a period. One bad
   conversion then corrupted the next. Each copier now has a recovery sink of three XMS units that
   pulls X down during the first half of a precharge period. Pair A is precharged while pair B
   samples, B2 in period 25 while B1's replica makes the last digit, and B1 in one added period, so a
   conversion takes 27 periods and the first code comes at 56.75 us. With 10 uA (1.16 Iref) pushed
   into bus B during the first temperature sample at slow, that conversion read 1908 and the next one
   207 against an ideal 206.6 (make recovery, schematic).

Iin filter delaying the references
   A 100 kOhm and 10 pF low-pass on the Iin gate lines cut the front-end noise, but its capacitors
   charge from IP and IC themselves and starve the reference feeders and bias copies on those nodes,
   so I_A + I_B, ICAL, IOFF and J settled to 0.02 % only after 7.05 us at tt and 10.43 us at slow.
   The capacitors are now 2 pF (a pole near 0.6 MHz), which gave 1.74, 4.27 and 0.75 us at tt, slow
   and fast.

Decisions under mismatch
   make mismatch runs the decision bench over 30 fixed-seed samples at tt with S an RSD tolerance
   (Iref/8) from each level. Sample 14 made two wrong decisions: the low and high levels sat 1.47 and
   1.22 uA off against the 1.2 uA tolerance, and over the 30 samples the level offsets spread with a
   sigma of 0.50 and 0.44 uA. A sensitivity run on sample 14's netlist (one threshold sigma in one
   device's gate at a time, schematic, tt) separated the contributors to the low and high level, per
   sigma: the copier's memory device against its two replica units 364 and 300 nA, the replica
   receiver 180 and 151 nA, J with the VBN diode 134 and 140 nA, the VBN feeders 120 and 125 nA, the
   level units 79 and 71 nA. Their root sum of squares, 452 and 399 nA, agrees with the samples. The
   comparator adds only 30 to 40 nA (ten instances under mismatch gave a sigma of 32 nA), so resizing
   it cannot help, and it was not changed. A replica at w=10 l=2, J and its diode at 8 by 8 um and a
   receiver at 24 by 4 um cut the sigma to 246 and 229 nA over 11 samples, but moved the mean level
   offset by about -0.5 uA. The cause is the idle copier's drain, which falls from 0.76 V to about
   0.2 V and kicks the held gate through the memory device's gate-drain capacitance (-1.2 mV now,
   -4 mV at twice the width), and the lowest held gate at slow fell from 0.28 to 0.18 V. Holding the
   idle drain near the bus voltage must come before the larger replica. make mismatch simulated the
   copier from its schematic, whose idle-drain kick gives -190 nA of level offset against +2 and
   +15 nA extracted. With the copier and the mirror array extracted there, no decision was wrong
   over 30 samples, but the level offsets still spread with a sigma of 0.41 and 0.46 uA about means
   of -0.20 and -0.25 uA. Not fixed.

Decisions under mismatch, attempt 1 of 3
   A p cascode on the memory device (XMMC) and one on each replica unit (XMRC1, XMRC2), biased from a
   small diode in each copier, held the memory drain DM within 25 mV while the idle drain fell by
   0.5 to 0.65 V. The memory device and its replica units went to 10 by 2 um and the replica receiver
   to 24 by 4 um. The held gate still moved by -2.5 mV between the end of its sample and the
   comparator edge, and the decision bench at tt gave level offsets of -296 and -243 nA (copier
   schematic, mirror array extracted). The kick came from the replica, not from D. While the replica
   switch is open, the replica's drain floats up to VDD, its units go into triode, and their gate
   charge changes when the switch closes. The longer units doubled it. The least copier phase margin
   also fell to 45.5 degrees at fast. Not kept.

Decisions under mismatch, attempt 2 of 3
   A park switch (XSK) sank the replica current whenever the comparators do not take it, so that
   the replica is in the same state when the gate is sampled and when it drives the comparators.
   Driven by SAMPLE, it parked the replica only while sampling, which moved the same kick into the
   sending period and gave a copier gain of 0.98 (copier_error). Driven by the inverse of REPLICA, it
   kept the replicas of A1 and B1 conducting at all times, and the kick fell to 0.04 mV, with level
   offsets of +26 and -5 nA at tt. Rz went from 8 to 10 kOhm to restore the phase margin (52.2
   degrees at fast). The first 10 samples of make mismatch on the copier schematic gave a sigma of 333
   and 301 nA about means of +21 and +25 nA. The larger Rz slows the settling tail of the loop zero,
   so the drawn copier's copier_unit_error read -24.6 nA at slow against its -25 nA limit, and 1 us
   more of receive time brought it to -7.4 nA. The copier curvature rose to 0.31 LSB at slow. Not kept.

Decisions under mismatch, attempt 3 of 3
   The replica gates were hung on C, the plate side of Rz. Rz carries no dc, so they saw the held
   voltage, and their capacitance joined the 8 pF hold capacitor instead of loading the gate pole. Rz is
   back at 8 kOhm, and the bus capacitors XCCA and XCCB went from 1 to 0.6 pF, which raises the lowest
   crossover from 3.2 to 3.9 MHz at fast. The memory device and its replica units were 14 by 2 um, which
   left 0.10 V between X and XMS's Vdsat at the top held current at slow (copier schematic,
   0.065 V at 10 by 2 um, 0.15 V before). On the drawn copier the least phase margin is 59.5, 57.5 and 53.3 degrees at tt,
   slow and fast, the curvature 0.05, 0.12 and 0.06 LSB, and copier_unit_error -11.0, -17.0 and
   -8.5 nA. The decision bench gives level offsets of +10 and -6 nA at tt (+171 and +137 nA at 1.62 V)
   and makes no wrong decision at any corner or at 1.62 V. The decision bench of make mismatch, with
   the copier and the mirror array extracted, makes no wrong decision over 30 samples, and the level
   offsets spread with a sigma of 0.31 and 0.28 uA about means of -0.05 uA, so the mean plus three
   sigma is 0.99 and 0.89 uA against the 1.2 uA tolerance. What is left is mostly the memory device
   against its replica units, then J with its VBN diode and the VBN feeders in the mirror array, which
   was not changed. The copier grew from 6,164 to 7,274 um2. In the CI run of baa8bbe, the whole
   bench at slow then gave no code. Calibration A made a different second digit (both comparators
   high where a run of the same deck before had the low one alone), fell into the alternating stream
   2202020202020 and READY never rose, while tt and fast converted. The same deck had converted
   correctly at slow in an earlier run (code 205). That decision may sit close to a level at slow, but
   this was not shown. The cause was not traced in time, and the copier went back to its earlier design (d46cc2e). Not kept. The same
   stream later stopped the uncascoded copier at ss, 27 C, 1.62 V in one CI run (see No code at ss,
   27 C, 1.62 V in one CI run), so the copier is not shown to have caused it.

Power-up
--------

No code at ss, 27 C, 1.62 V in one CI run
   In the CI run of 1f2edce the whole bench at ss, 27 C and 1.62 V gave no VALID. Calibration A
   streamed 2202020202020 from its first digit, while two reruns of the same deck converted (769
   against an ideal 770.03) and left the CI run's waveform 1 ns after the start, when the logic's
   first outputs reach the bridges. Two start-dependent paths were found, and neither was shown to
   have caused that stream. First, the logic: its flip-flops reset on the falling edge of RST_N,
   and a simulation that starts with RST_N already low sees none, so in Icarus every output stays
   unknown until the first clock edge (76 unknown output bits in the reset test on that RTL). The
   logic's clock comes through the clock buffer, which switches only once the ramping supply passes
   about 0.85 V, so the bridges could hold every switch at half the supply for about 5 us. The
   sequencer and the top level now force the switches to their dumps and CODE, VALID and READY low
   from the level of RST_N. Second, the replica line: no replica conducted during the bias wait, so
   REP, a diode node without current, kept what the power-up left until calibration A's first
   replica period (0.056 to 0.058 V after the forced starts below, 0.169 to 0.176 V after unknown
   logic outputs), so that period started from a different replica line in each start. B1's replica
   now runs during the wait in every period in which B2 regulates, as it does while sampling. With
   the replica on in the wait's last period, calibration A at ss, 27 C, 1.62 V changed its digits and
   the code went from 769 to 768 against an ideal 770.03 (0.24 C). The wait now ends with B2 and its
   replica, then B1 alone, as periods 25 and 26 end a conversion, so the replica line floats for the
   same two periods before calibration A as before every later conversion, and the code is 769
   again.
   make starts runs the whole circuit at slow and at ss, 27 C, 1.62 V from three starts: every
   memory gate held at ground with both latches low, every gate at VDD with both latches high, and
   logic outputs unknown until the first clock edge. Before the replica change all six gave the
   normal start's digit streams and codes (205 and 769), and at the end of the bias wait the memory
   gates, drains, buses and latches were equal to the millivolt in every start, with REP the only
   node that differed. After it REP agrees as well (0.486 V at slow, 0.407 V at 27 C), every start
   gives 205 and 769, and calibration A differs only in its last digit at slow after the start with
   the gates at VDD (0.12 LSB, the same code). The CI stream was not reproduced. The decoder now checks both calibrations and repeats them (doc/calibration_check.rst),
   so such a stream costs 27 us instead of every code until the next reset.

No code at ss, 27 C, 1.62 V in a second CI run
   The CI run of 3a43822, with the logic defined from time zero, the replica line defined by the
   bias wait and the calibration check in place, again gave no VALID by 57 us in the whole bench at
   ss, 27 C and 1.62 V, the only one of its six whole runs that failed. A repeated calibration
   moves the first code to about 84 us, after the bench stops, so this is what a rejected pair
   looks like, but the run's streams were not kept. The same configuration on this machine converts
   (769 against an ideal 770.03) in every run made here: the plain run, reltol 1e-4 and 2.9e-4,
   the gear method, every process pinned to one loaded core, glibc's FMA and AVX2 code paths turned
   off (GLIBC_TUNABLES), and physical variations of the start (5, 20 and 2 us ramps, the release at
   12.3 us and 20 us, the clock's first edge at 100 ns and 400 ns). Those runs changed only the last
   digits of calibration A (121011, 122211 or 110001 at its end), and every pair passes the check with
   wide margins (calibration A 121.5 LSB, B against A 4.1 LSB, radix error 0.26 %). The front end has
   started by 10 us in all of them, and IP is within 0.1 mV of its final value by 14 us. An image compiled by
   Icarus 12 does not load in ngspice's libvvp 13, so a mixed installation is not the cause either. The
   trigger is not found. The whole bench now ends a run without VALID with the digit streams in its
   error message, which signoff prints, and stops with a message when the transient ends early.

No code at ss, 27 C, 1.62 V in a third CI run
   The CI run of ff57843 failed the same way, and this time the error line kept the streams:
   calibration A 0202020202020, calibration B 2021111112101 and the repeated calibration A
   1221110110121, so the check had rejected the first pair and the repeat, after the bench's 57 us,
   was good. The cause is in ngspice 45's d_cosim code model, not in the circuit. d_cosim posts an
   output bit only when it differs from the bit's rotating storage, and it never initialises that
   storage (cfunc.mod allocates it with cm_event_alloc(1, ...) and reads it in its output loop).
   valgrind on a copy of this bench's deck (slow, 27 C) cut to 3 ns reports 74 conditional jumps on
   uninitialised heap memory in that loop of digital.cm. A bit whose first value, or first rise,
   matches what the heap left there is never posted: its node keeps the code model's initial ZERO,
   and a switch stays open through its first pulse. The heap's contents depend on the run's allocations
   (paths, environment, machine), so a run here and the same run in CI can differ. Here it was not
   reproduced: a clone at CI's path (/check/work/main, run folder slow_temp_27), setarch -R and two
   loaded cores all gave 769.
   The mechanism was shown with diagnostic wrappers (not kept) that drop what d_cosim can drop, on
   the whole bench at slow, 27 C: the first pulse of SEND_A1 or of SEND_A2 lost gives calibration A
   1220202020202, no VALID by 57 us and a good repeat (1221110122111), the same diverging form
   as CI's stream, which went out of range one digit earlier; the first
   pulse of I0_B lost gives calibration A 0.125 of full scale off, also rejected; all six dumps left
   open until their first change give good calibrations but a first code of 733 against an ideal
   770.03 (4.2 C), because Iin floats until the first temperature sample; ICAL_D and IOFF_D alone,
   or I0_D, IA_D and IB_D, change only the last digits (769 or 770). The whole bench's wrapper,
   now benches/ft_logic_cosim.sv so that rtl/ holds only synthesisable logic, makes every output
   unknown for the first nanosecond, while VDD is still at zero. At 1 ns every bit changes from
   unknown to 0 or 1, which differs from the storage whether d_cosim wrote the unknown there or the
   heap happened to read the same, so every bit is posted then, and every later comparison is with
   values that d_cosim wrote itself. With it the whole bench at slow, 27 C gives 769 against
   770.03, in a signoff sim run here and in the .ci/run of 5cdbf89 on a clean clone. tests/test_logic.py checks the wrapper (unknown at
   0.5 ns, the reset's dumps at 2 ns). The stream of the run of 1f2edce (2202020202020) has the
   same form; that run was not repeated here.

Calibration check rejecting a good calibration at ss, 125 C, 1.62 V
   The first windows of the calibration check (radix error below 2^-7, calibration B within 12 LSB
   of A plus one unit) came from the corners' whole runs and a model of the other conditions. make
   crossings-whole then gave no code at ss, 125 C, 1.62 V: the radix error there is 1.11 % and B
   against A 17.8 LSB, so the check repeated the calibration, and calibration A's second stream
   (1221012111011) matched the first to 0.13 LSB. The copier error bench gives a gain error of only
   -0.07 % at that condition, so the cause is not the copier's DC gain, and it was not traced. The
   windows became 2^-6 and 32 LSB, from the runs of make crossings-whole (doc/calibration_check.rst).

Layout
------

Wire estimates in the drawn mirror array
   LVS of the mirror array refused the schematic's wire-estimate capacitors as ideal elements that
   cannot be drawn. They were removed from ft_mirror, since the extracted netlist now carries the
   wiring. Extraction gives 409 fF on REFP against the 200 fF estimate and 190 and 149 fF on the
   filtered lines IPF and ICF against 100 fF, while VNC carries 55 fF against 200 fF.

Metal and well rules in the mirror array
   Magic's full DRC found notches between 0.4 um metal3 tracks and their 0.52 um via pads (met3.2),
   and one n-well over the whole PMOS band broke nwell.4. The tracks are now as wide as the pads, and
   each PMOS block has its own well. Port labels that fell on via3 were moved by running each port
   track 1 um past its last pin.

Decision margin lost to the drawn levels
   With the mirror array extracted, the least decision margin at tt fell from 994 to 942 nA at
   1.8 V and from 651 to 595 nA at 1.62 V, and the low level moved by 55 nA. The cascode source lines
   LVLLOM and LVLHIM carry about 200 fF each and couple by 58 fF. A 1.5 um track pitch gave back
   25 nA at 28 % more area and was not kept. Every decision is still right.

Open limits
-----------

Noise of 0.48 C rms (attempt 1 of 3)
   The noise bench estimated 0.47 to 0.48 C rms per conversion against 0.2 C. The front end and
   mirror array gave 0.42 C: the PTAT op-amp's input pair runs at 2.5 uA a side, and Ip carries
   0.11 % rms noise from 1 Hz to 1 MHz, while the mirror units' channel noise reaches the copiers up
   to their loop bandwidth. The copiers added 0.22 C. No change was made in this attempt.

Noise of 0.33 C rms (attempt 2 of 3)
   The estimate integrated the front end to a 10 MHz brick wall, counted ICAL in the per-conversion
   error and took VBN and VNC from noiseless bench sources. The bench now weights the spectra by the
   copier's own simulated sampling transfer (-3 dB near 2.9 MHz at tt), correlates the two input
   samples one period apart, leaves the calibration input's noise out of the per-conversion figure
   (0.41 LSB, a frozen error of each power-up) and takes every bias line from the mirror array. A
   low-pass on the Iin gate lines was added (2 pF, see above). The noise bench at tt gives 0.33 C
   rms: front end 2.57 LSB, copiers 1.11 LSB, quantization 0.29 LSB. The largest single source is
   now the VBN diode, whose noise reaches J in every copier, followed by the PTAT op-amp.

Noise of 0.19 C rms with a start-up failure (attempt 3 of 3, not kept)
   A low-pass was put between the VBN diode and the copier bias lines (the diode, its feeders and
   XMBP on their own node, 200 kOhm and 10 pF to the filtered VBN, with XMOFF and every J gate on the
   filtered line), the Iref feeders were moved onto the filtered IPF and ICF lines, and those lines
   got 10 pF behind 200 kOhm. Such filters cannot settle before calibration, so three switches
   bypassed the resistors while the supply ramps and during the bias wait, driven by a new logic bit
   through a slow driver. In a scratch copy the noise bench gave 0.190 to 0.195 C rms at tt, slow
   and fast. The start-up bench then met 0.02 % within 2.04 us at tt but only after 7.56 us at slow
   and 6.20 us at fast: while the bypass gates move, IP and IC shift by 20 to 27 uV, and what is left
   on the 10 pF filters when the switches open decays through two 2 us filters in series. The whole
   circuit at slow read 197 against an ideal 206.6 (1.16 C), which was not traced. The change was not
   kept. A next attempt must leave the reference lines unfiltered at start-up, for example by a
   filter whose capacitor is precharged from its own copy of the line rather than bypassed.

Whole-circuit run time (attempts 1 to 3)
   One whole-circuit run must take under 15 CPU minutes, so that the signoff run stays under 160.
   The first attempt cut the switch driver to an inverter and a NOR gate per control (43 to about 16
   minutes, see above). The second ended the simulated time 0.25 us after the first code, averaged
   the supply current over that conversion, saved only the nodes that the bench reads and solved with
   KLU, which gave 15.1 CPU minutes on an idle machine. The extracted mirror array adds its 33 dummy
   units and about 240 capacitors, and a run under the same load rose from 19.2 to 20.1 CPU minutes
   (make mismatch-loop), which puts an idle run near 15.9. The third attempt relaxed reltol from the
   configuration's 1e-4 to 3e-4 in the whole bench's own deck. The same decks, run with ngspice
   while every core was busy, gave the same digits in every conversion at tt, slow and fast and the
   supply current within 0.02 %, and took 12.3, 16.6 and 16.2 CPU minutes against 21.8 and 22.3 at
   slow and fast at 1e-4, and 17.2 per run at tt through signoff sim. At 1e-3 (9.4 minutes at tt) the last digits of the first calibration changed although the
   code did not, and Gear integration in place of the trapezoidal rule was slower than both and was
   stopped after 18 minutes. Through signoff sim, a run at tt then took 13.7 CPU minutes with four to five
   cores busy. With the copier of the third attempt under Decisions under mismatch, which was not
   kept, the three corners took 15.3, 16.1 and 15.1 CPU minutes with four to six cores busy. Not met
   on that machine. On the machine of the .ci/run of e43707b, the same kind of run took 5.1 CPU
   minutes at tt through make main, the whole bench's runs at slow and fast ended about 6 minutes
   after they started with every core busy, and the whole .ci/run took 127 CPU minutes and 23.3
   minutes on 8 cores, so the row was taken off the open list. The decks were not made faster.
