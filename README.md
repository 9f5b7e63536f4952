# foytherm

foytherm is an on-die thermal sensor for the throttling loop of a processor or accelerator on SKY130.
A pair of substrate PNP transistors biased 1:8 gives a PTAT current Ip and a CTAT current Ic. A cascode
mirror array forms a flat reference Iref from them and an input Iin whose ratio D = Iin / Iref rises with
temperature. A switched-current RSD cyclic converter of four current copiers digitizes D, calibrates its
own radix and offset at every power-up, and gives an 11-bit code every 13 us from a 2 MHz clock.

All analog blocks are hand-written SPICE at transistor level on the kit's devices. The sequencer and
decoder are synthesisable SystemVerilog, which runs in ngspice through d_cosim and Icarus Verilog and
goes through the stock OpenROAD flow (doc/flow.rst). A real-number model of the analog core
(model/ft_model.sv) takes its parameters from block runs at each corner and carries the records that
are too long for transistors. If you integrate the IP, read the datasheet (doc/datasheet.md) first.

```
                 +------------------- front end -------------------+
 pnp 1:8 pair -->| PTAT loop (op-amp, R1)   CTAT loop (op-amp, R2) |--> Ip, Ic
                 +-------------------------------------------------+
                                     |
                 +--------------- mirror array --------------------+
                 | Iref = Ic + 3/8 Ip, unit Iref/8, Iin = 7/8 Ip - 4/5 Ic |--> Iin, references, levels, biases
                 +-------------------------------------------------+
                                     |
   CLK --> sequencer <--> switch drivers --> residue loop (4 copiers, pairs A and B)
              ^                                   | idle copier, x2 replica
              +---- D_LO, D_HI <-- SR latches <-- 2 current comparators (Iref/4, 3 Iref/4)
   sequencer --> decoder and calibration --> CODE[10:0], VALID, READY
```

## Results

Each figure comes from a simulation on transistors in this repository, in the
`signoff run signoff/foytherm.toml` that `.ci/run` makes ("CI run"), unless the row says otherwise.
The 1:8 pair, the four copiers and the mirror array are simulated from their extracted layouts
(capacitance only), and the rest of the circuit from its schematic.

| Figure | Limit | Result | Run |
|---|---|---|---|
| First correct code after a 10 us ramp (within 0.5 C of the ideal converter), normal power-up | 60 us | 56.75 us at tt, slow and fast, and at 27 C on every corner | CI run, whole |
| Supply current, tt, 1.8 V | 350 uA | 253 uA | CI run, whole |
| Untrimmed reading at 27 C, tt | 3.0 C | code 781, 26.96 C (0.04 C) | CI run, whole |
| Calibrated code against an ideal converter | 0.5 C | 0.08 C at tt (781 against 781.64), 0.10 C at slow (211 against 210.15), 0.12 C at fast (1645 against 1643.95) | CI run, whole |
| The same at 27 C on every corner (project row) | 0.5 C | 0.08 C at tt, 0.06 C at slow (774 against 774.53), 0.03 C at fast (789 against 789.29) | CI run, whole |
| PTAT loop phase margin | 50 deg | 70.0 tt, 78.8 slow, 64.0 fast | CI run, loops |
| CTAT loop phase margin | 50 deg | 63.0 tt, 78.9 slow, 56.4 fast | CI run, loops |
| Copier phase margin, least of four at both current extremes | 50 deg | 58.1 tt, 61.3 slow, 50.9 fast | CI run, copier_loop |
| Front end within 0.1 % after the ramp, worse of 10 us and 1 ms | 20 us | 1.42 tt, 3.85 slow, 0.63 fast | CI run, startup |
| Front end and calibration currents within 0.02 % after the ramp (project row) | 5 us | 1.91 tt, 4.31 slow, 0.82 fast | CI run, startup |
| Wrong decisions with S at Iref/8 from each level (project row) | 0 | 0 at every corner, and at 1.62 V on every corner | CI run, decision |
| Copier error curvature over the held range (project row) | 0.5 LSB | 0.06 tt, 0.07 slow, 0.24 fast | CI run, copier_error |
| Noise per conversion at 27 C, estimate from .noise | 0.2 C rms | 0.30 tt, 0.30 slow, 0.30 fast (process corners at 27 C), not met | CI run, noise |
| Temperature error after the 27 C trim, -40 to 125 C, front end converted by the model | 3.0 C | 0.18 tt, 0.40 slow, 0.18 fast | CI run, accuracy |
| The same over 30 mismatch samples at tt, mean plus three sigma | 3.0 C | 2.61 C | CI run, accuracy |
| The same read with the calibration of a power-up at -40 C or 125 C (project row) | 3.0 C | 0.26 tt, 0.48 slow, 0.23 fast | CI run, accuracy |
| The same over the 30 mismatch samples (project row) | 3.0 C | 2.76 C | CI run, accuracy |
| Reading shift from 1.62 to 1.98 V, front end converted by the model, from its real-valued codes | 0.5 C | 0.13 tt, 0.23 slow, 0.36 fast | CI run, supply |
| The same at -40 and 125 C on typical, slow and fast transistors (project row) | 0.5 C | 0.20 and 0.34 tt, 0.23 and 0.37 slow, 0.19 and 0.36 fast | CI run, supply |
| INL after calibration, model | 1 LSB | 0.19 tt, 0.17 slow, 0.28 fast | CI run, linearity |
| Model against the transistor circuit at 27 C | 0.5 C | 0.12 at tt and slow (one LSB each), 0 at fast | CI run, whole |
| Logic against the model, codes checked and failures | 500 codes, 0 failures | 600 codes, 0 failures | CI run, logic |
| Routed logic, worst setup and hold slack at slow and fast with a 5 % derate, violations | 0 ns, 0 ns, 0 | 298.1 ns, 0.15 ns, 0 | CI run, flow |
| Logic reset, unknown outputs | 0 | 0 | CI run, reset |

The first-code row describes a normal power-up. A calibration that fails the decoder's check is
repeated, and each repeat adds 27 us (see Operation). The supply current is the transient average of
the VDD current over the conversion that ends at the first code. It leaves out the logic, which runs in d_cosim and draws nothing, and the bench's clock and
reset drivers. The noise figure is an estimate, because ngspice's devices are silent in transient. It
weights the .noise spectra of the front end, the mirror array and the copiers by the copier's own
simulated sampling transfer, counts the two input samples of a conversion as correlated, and adds
quantization. The mismatch samples are not those of earlier runs, because every new device changes
the order in which ngspice draws mismatch: before the mirror's l=1 cascodes and the switch driver's
kit capacitors the accuracy row gave 2.87 C, and the row read with a calibration held from the
other end of the range 3.17 C, against 2.61 and 2.76 C now. Mismatch of the mirror units still lets
ICAL and IOFF drift against I_A + I_B over temperature, which the held reading carries.

Runs outside CI. Each names the cells that it takes extracted, and the rest is schematic:

| Run | Result |
|---|---|
| `make recovery`: 10 uA (1.16 Iref at slow) pushed into the input for one conversion at slow, schematic, run before the calibration check, the present bias wait, the folded IOFF and the mirror's l=1 cascodes | that conversion reads 1908, the next one 207 against an ideal 206.6 |
| `make mismatch`: front end over 30 samples at tt, pair and mirror array extracted, trimmed at 27 C, ideal conversion, run before IOFF was folded from REFP units and before the mirror's l=1 cascodes | 2.49 C at the mean plus three sigma, trim needed -71 to +63 LSB |
| `make mismatch`: decisions over 30 samples at tt, copier and mirror array extracted, run before IOFF was folded from REFP units and before the mirror's l=1 cascodes | no wrong decision, but the level offsets spread with a sigma of 0.41 and 0.46 uA against the 1.2 uA tolerance (listed) |
| `make mismatch-loop`: whole circuit over 5 samples at tt, pair, copiers and mirror array extracted, run before the mirror's l=1 cascodes | calibrated code within 0.02 to 0.13 C of the ideal conversion of each sample's own currents, calibration A -9.4 to +22.1 LSB about its nominal value, first code at 56.75 us in every sample |
| `make mismatch`: copier error of one pair over 30 samples at tt, copier schematic, run before the front-end resizing and the drawn mirror array | curvature 0.04 to 0.09 LSB, error -1.6 to -15.1 nA across the held range |
| `make calibration-windows`: calibration currents and copier error at the corners, their 27 C runs, the crossings and the conditions of make crossings-whole, currents over 30 mismatch samples at tt, slow and fast, pair, copiers and mirror array extracted, against the calibration streams of the whole bench at tt, slow and fast with their 27 C runs and of make crossings-whole | windows needed: calibration A -79.4 to +89.3 LSB about its nominal value, B against A 16.3 LSB, radix 1.03 %, against -84 to +94 LSB, 26 LSB and 1.56 % in the logic (doc/calibration_check.rst). IOFF is 0.2502 to 0.2505 of I_A + I_B at every condition. copier_error's curve deviates 1.61 and 2.08 LSB from its line at 125 C with high passives (listed; rerun at those two conditions after the switch driver's stage loads became kit capacitors: 1.61 and 2.12 LSB) |
| `make starts`: whole circuit at slow and at ss, 27 C, 1.62 V from three starts, every memory gate held at ground with both latches low, every gate at VDD with both latches high (bench switches released with RST_N), and logic outputs unknown until the first clock edge (a test wrapper); pair, copiers and mirror array extracted, run before IOFF was folded from REFP units and before the mirror's l=1 cascodes | every start gives the ideal converter's code: 205 against 204.82 at slow and 769 against 770.03 at ss, 27 C (0.02 and 0.12 C), first code at 56.75 us. At the end of the bias wait the memory gates, drains, buses, replica line and latches agree to the millivolt in all three starts. At slow, calibration A's last digit differs after the start with the gates at VDD (0.12 LSB), with the same code |
| `make crossings`: each block's shortest bench at the crossings, pair, copiers and mirror array extracted | every block works at every crossing, least copier phase margin 51.02 degrees at ss, 125 C, 1.62 V (doc/crossings.rst) |
| `make crossings-whole`: whole circuit at ss and ff, -40, 27 and 125 C, 1.62 V, passives high at ss and low at ff, pair, copiers and mirror array extracted | ss: 211 against an ideal 210.15 at -40 C, 774 against 774.53 at 27 C, 1625 against 1626.08 at 125 C; ff: 226 against 226.99, 788 against 788.20, 1641 against 1640.74; within 0.13 C everywhere, first code at 56.75 us |

One whole-circuit run (57 us, about 600 devices and the logic) took 5.1 CPU minutes at tt on an
otherwise idle machine, measured with `/usr/bin/time` on `make main` in a fresh clone of e43707b, which also builds
the logic and the drawn cells and extracts them. That includes the copier error and decision benches
that the whole bench runs for the model beside its transient. The whole bench relaxes reltol to 3e-4
in its own deck, which gave the same digits in every conversion as the configuration's 1e-4 at tt,
slow and fast (doc/failures.rst). The `.ci/run` of d09d5ca on a clean clone with an empty HOME took
22.9 minutes on 8 cores and 143 CPU minutes (user and system), measured with `/usr/bin/time`, against
the 30 minutes and 160 CPU minutes aimed at. Earlier measurements of nearly the same decks, on the
machine of those runs, gave 13.5 CPU minutes for one whole run and 348 CPU minutes for `.ci/run`
(doc/failures.rst).

## Layout

The drawn cells are Magic Tcl scripts under layout/ that place the kit's devices and wire them. `make
layout` writes them into build/layout, and each has its own configuration of kind analog in signoff/,
which checks DRC in KLayout and Magic, LVS with netgen, and one row on the extracted cell.

| Cell | Area | Own row | Picture |
|---|---|---|---|
| ft_pnp_pair | 383 um2 | delta-VBE at equal currents, scaled to 27 C: 54.8 mV at tt | doc/ft_pnp_pair.png |
| ft_copier | 6,164 um2 | held-current error of one copy: -10.2 nA at tt | doc/ft_copier.png |
| ft_mirror | 39,739 um2 | Iin/Iref against its unit-count value, each output into a receiving copier: -0.64 % at tt, -1.19 % at slow, -0.77 % at fast | doc/ft_mirror.png |

The pair is a 3x3 common centroid with the single unit in the centre. In the copier the memory device
sits between the two units of its x2 replica, and the hold capacitor and the memory gate are kept away
from the switch drive lines. The mirror array places each unit as its own device in five
common-centroid arrays (the REFP units, the PIP units, the units on IP and IPF, those on IC and ICF,
and the IOFF diode and output units as a cross-quad above the IC array), each row with a dummy at
both ends. Its schematic carries no wire estimates, because the
extraction now gives the wiring and LVS refuses ideal capacitors.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 2 MHz, 50 % duty |
| RST_N | input | system reset, released after the supply is up |
| TRIM[7:0] | input | one-point trim, a signed number of LSB (-128 to +127) added to every code |
| CODE[10:0] | output | calibrated temperature code |
| VALID | output | high for one CLK period when CODE is new |
| READY | output | high once a power-up calibration has passed its check |

The temperature is read from a code through the nominal transfer T(code), a cubic fitted at typical
from the transistor front end. It is kept in benches/transfer.json, which scripts/fit_transfer.py writes
from an ideal conversion over temperature (`make transfer`). The benches and this page read it from there.

## Operation

While RST_N is low, the logic holds every current source on its dump and CODE, VALID and READY low,
from the level of RST_N alone, so its outputs are defined from the first instant of power-up. After
RST_N is released, the sequencer waits ten periods for the bias, then converts two calibration
inputs and starts temperature conversions, 27 periods each. Both calibrations sample the 3 Iref/8 input,
and the second adds the reference halves I_A and I_B during sampling, so the two sampled sums differ by
exactly I_A + I_B. That difference is the decoder's scale, so unit mismatch in the calibration input
cannot enter the radix estimate. The first digit of each calibration is forced. The decoder accumulates
the radix-2 value V0 and its first-order radix term V1 as the digits arrive, and every temperature code
is r0 = V0 - delta V1 + kappa, with delta and kappa from the two calibrations.

Every sample, the calibrations' included, also sinks the offset IOFF = Iref/4, which kappa removes.
IOFF comes from two reference units folded through a cascoded 1:1 unit mirror, so it keeps its ratio
to I_A + I_B from -40 to 125 C, and the calibration of one power-up holds while the die heats or
cools.

The decoder checks both calibrations in the last period of calibration B, before READY can rise. A
pair is converted again if either stream ends in four signed digits of one sign, the mark of a residue
that left its range, or if calibration A, B against A or the radix error falls outside windows taken
from the circuit's own offsets and gains. Each repeat costs the two calibration conversions (27 us),
and there are at most three. If no pair passes, temperature conversions start with the last
calibration, and READY stays low until the next reset. doc/calibration_check.rst gives the rule and
where each window comes from.

Every copier starts each conversion from its bias point. Pair A is precharged while pair B samples
the input, B2 in period 25 while B1's replica makes the last digit, and B1 in period 26. The bias wait
precharges both pairs in turn with every source dumped, runs B1's replica while B2 regulates, and
ends with the two periods of a conversion's end, so calibration A starts from the same memory gates,
replica line and comparator states as every later conversion, whatever the power-up left behind. During the
first half of a precharge period a recovery sink of three more output-sink units pulls a gate that an
out-of-range residue left off back at four times the output sink's slew rate, so one conversion out of
range does not corrupt the next.

## Tools

The project needs these on the PATH:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and its `ivlng` library | every bench, and the logic in d_cosim through the wrapper benches/ft_logic_cosim.sv, whose outputs read unknown for the first nanosecond so that d_cosim posts each of them once (doc/failures.rst, "No code at ss, 27 C, 1.62 V in a third CI run") |
| Icarus Verilog (`iverilog`, `vvp`) | the logic image for d_cosim and the logic test benches |
| Yosys with read_slang | the logic's synthesis check |
| Python 3 with pytest | measurement scripts and their tests |
| Magic, netgen and KLayout | the drawn cells, their DRC, LVS and extraction |
| OpenROAD and the OpenROAD flow scripts in `$FLOW_HOME` | the logic's flow on sky130hd |
| matplotlib, from PyPI into build/plot-venv by `make plots` | the datasheet's plots |

The process kit is sky130A under `$PDK_ROOT`. `.ci/run` installs Icarus Verilog and Python's venv
module with apt-get where they are missing, and stops with a message if a tool that no registry serves
is missing.

## Commands

Run the whole circuit at typical (tt, 27 C, 1.8 V), which prints the calibrated codes and their
temperatures:

    make main

Run the tests:

    .ci/run

`.ci/run` builds the logic and the drawn cells from source, prints the open items in signoff/pending,
runs `signoff run` on every configuration in signoff/ on all cores, and then the project's own tests
(`make test`).

Longer runs are make targets whose results are recorded above: `make recovery`, `make mismatch`,
`make mismatch-loop`, `make starts`, `make crossings`, `make crossings-whole` and
`make calibration-windows`. Their configurations are in runs/, which CI does not take, except
those of make crossings and make calibration-windows, whose scripts write them into build/.
`make blocks CORNER=slow` runs the block benches outside sign-off, with the copier headroom on the
schematic. `make flow` runs the logic's OpenROAD flow into build/flow, and `make plots` draws the
datasheet's plots into doc/plots from a signoff run folder (`RUN=`, by default build/signoff/foytherm).

## Sign-off and open items

`signoff run signoff/foytherm.toml` judges every row of the specification at the tt, slow and fast
corners, and signoff/ft_pnp_pair.toml, signoff/ft_copier.toml and signoff/ft_mirror.toml judge the
drawn cells. Rows that are not met yet, and every cell layout and fault that is not built yet, are listed
with their reasons in signoff/pending, which CI prints. Such a run ends in `SIGNOFF OPEN`, which is
not a sign-off.

The design review of the architecture, with what covers each finding, is in doc/design_review.rst. Design
failures met on the way are in doc/failures.rst.
