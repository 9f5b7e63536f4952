# foytherm datasheet

foytherm is an on-die temperature sensor for SKY130 (sky130A). It gives an 11-bit code every 13.5 us
from a 2 MHz clock, over -40 to 125 C and a 1.62 to 1.98 V supply, and calibrates its own converter at
every power-up. You apply one offset trim, read at 27 C, through the TRIM pins.

A pair of substrate PNP transistors biased 1:8 gives a PTAT current Ip and a CTAT current Ic. A cascode
mirror array forms the reference Iref = Ic + 3/8 Ip, which is flat at typical, and the input
Iin = 7/8 Ip - 4/5 Ic. A switched-current RSD cyclic converter of four current copiers and two current
comparators digitizes D = Iin / Iref. Because Iin and Iref flow through the same resistor type, the
resistor's spread and temperature coefficient cancel in D. A SystemVerilog sequencer and decoder run
the converter and correct every code with the radix and offset that two calibration conversions
measure after reset.

```
                 +------------------- front end -------------------+
 pnp 1:8 pair -->| PTAT loop (op-amp, R1)   CTAT loop (op-amp, R2) |--> Ip, Ic
                 +-------------------------------------------------+
                                     |
                 +--------------- mirror array -----------------------+
                 | Iref = Ic + 3/8 Ip, unit Iref/8, Iin = 7/8 Ip - 4/5 Ic |--> Iin, references, levels
                 +----------------------------------------------------+
                                     |
   CLK --> sequencer <--> switch drivers --> residue loop (4 copiers, pairs A and B)
              ^                                   | idle copier, x2 replica
              +---- D_LO, D_HI <-- SR latches <-- 2 current comparators (Iref/4, 3 Iref/4)
   sequencer --> decoder and calibration check --> CODE[10:0], VALID, READY
```

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VSS | supply | 0 V | ground and substrate |
| CLK | input | CMOS, VDD | 2 MHz, 50 % duty |
| RST_N | input | CMOS, VDD | reset, active low; release it once VDD is up |
| TRIM[7:0] | input | CMOS, VDD | one-point trim, two's complement LSB (-128 to +127), added to every code |
| CODE[10:0] | output | CMOS, VDD | temperature code, 0 to 2047 |
| VALID | output | CMOS, VDD | high for one CLK period when CODE is new |
| READY | output | CMOS, VDD | high once a power-up calibration has passed its check |

While RST_N is low, every current source of the converter is parked on its dump and CODE, VALID and
READY are held low, from the level of RST_N alone.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | | 125 | C |
| Clock frequency | | 2 | | MHz |
| Clock duty cycle | | 50 | | % |
| Supply ramp before RST_N is released | 10 | | 1000 | us |

A faster ramp, at power-up or after a dip, can leave the front end oscillating at -40 C and 1.98 V,
so that no code comes.

The clock and reset were simulated through 100 ohm source impedances with 2 ns edges.

## Electrical characteristics

Each figure names the run that made it and whether it comes from the model, the schematic or the
extracted layout. "CI run" is `signoff run signoff/foytherm.toml` as `.ci/run` made it on a clean
clone of d09d5ca, and the plots on this page come from that run's folder (doc/plots/sources.txt). The corners are tt (27 C, 1.8 V), slow (ss, -40 C, 1.62 V) and fast (ff, 125 C, 1.98 V). In every
transistor run the 1:8 pair, the four copiers and the mirror array are extracted from their layouts
(capacitance only) and the op-amps, comparators and switch drivers are schematics.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Temperature error after the 27 C trim | -40 to 125 C, tt, slow, fast | | 0.18 | 0.40 | C | CI run, accuracy: transistor front end, converted by the model |
| Temperature error after the 27 C trim, 3 sigma | 30 mismatch samples, tt | | | 2.61 | C | CI run, accuracy: transistor front end, converted by the model |
| Temperature error after the 27 C trim, read with the calibration of a power-up at -40 C or 125 C | -40 to 125 C, tt, slow, fast | | 0.26 | 0.48 | C | CI run, accuracy: transistor front end, converted by the model |
| The same, 3 sigma | 30 mismatch samples, tt | | | 2.76 | C | CI run, accuracy: transistor front end, converted by the model |
| Reading shift, 1.62 to 1.98 V | tt, slow, fast, each at -40 C, its own temperature and 125 C | | 0.13 | 0.37 | C | CI run, supply: transistor front end, converted by the model |
| INL after calibration | codes 11 to 2039 at tt and slow, 12 to 2039 at fast | | 0.19 | 0.28 | LSB | CI run, linearity: model |
| Noise per conversion, 27 C | tt, slow, fast | | 0.30 | 0.30 | C rms | CI run, noise: estimate from .noise, not met (0.2 C) |
| Supply current | tt, 1.8 V | | 253 | | uA | CI run, whole: transistor circuit |
| First code after the start of the supply ramp | normal power-up, every corner | | 56.75 | | us | CI run, whole: transistor circuit |
| Conversion time | | | 13.5 | | us | 27 CLK periods |
| Resolution | at 27 C | | 0.118 | | C/LSB | nominal transfer |
| Calibrated code against an ideal converter | tt, slow, fast, and 27 C on every corner | | 0.08 | 0.12 | C | CI run, whole: transistor circuit |
| Model against the transistor circuit | 27 C, every corner | | 0.12 | 0.12 | C | CI run, whole |

The noise figure is an estimate, because ngspice's devices are silent in transient. It weights the
.noise spectra of the front end, the mirror array and the copiers by the copier's own simulated
sampling transfer and adds quantization. It misses the specification's 0.2 C rms. The supply
current leaves out the logic, which runs in d_cosim and draws nothing in simulation.

The calibration taken at power-up serves the whole temperature range, so a part that powers up cold
and heats, or the reverse, reads within the same limits at the corners. Under mismatch the mirror
units let the calibration and offset currents drift a little against the reference over
temperature, so a part read at one end of the range with the calibration of a power-up at the
other spreads a little more than one calibrated where it reads (2.76 against 2.61 C at three
sigma).

![Trimmed error against temperature](plots/trimmed_error.png)

![INL after calibration](plots/inl.png)

![Noise per conversion](plots/noise.png)

## Transfer and trim

The temperature is read from a code through the nominal transfer, a cubic in u = CODE / 2048 fitted
at typical from the transistor front end (benches/transfer.json):

T = -66.5429 + 249.0125 u - 8.7553 u^2 - 3.3589 u^3 (C)

The codes run from about 219 at -40 C to 1635 at 125 C at typical. After calibration the linearity
runs reach codes 3 to 2047 at tt and slow and 4 to 2047 at fast, with no missing code between 11
(12 at fast) and 2039, so the range covers -40 to 125 C with room at both ends.

To trim one part:

1. Hold the die at a known temperature near 27 C, with TRIM at 0.
2. Read CODE after READY is high, and average a few codes to remove the noise.
3. Set TRIM to round(C27 - CODE), where C27 is the nominal code of the reference temperature (781.36 at
   27 C). TRIM is added to every later code, and the result is clamped to 0 to 2047.

In the accuracy runs the trim came out at -1 LSB at tt, +6 at slow and -9 at fast, and make
mismatch, run before IOFF was folded and before the mirror's l=1 cascodes, found -71 to +63 LSB over
30 mismatch samples at tt (ideal conversion), which the TRIM range covers.

## Start-up and timing

| Step | CLK periods | Ends after the release of RST_N |
|---|---|---|
| Bias wait | 10 | 5 us |
| Calibration A, 3 Iref/8 | 27 | 18.5 us |
| Calibration B, 3 Iref/8 plus I_A and I_B | 27 | 32 us |
| First temperature conversion | 27 | 45.5 us |
| First VALID, after the correction of the first code | | 46.75 us |

With a 10 us supply ramp and RST_N released at its end, the first code comes 56.75 us after the ramp
starts. VALID then rises every 27 periods. READY rises with the first VALID once the decoder's check
has passed the two calibrations.

The check converts both calibrations again if either stream ends in four signed digits of one sign,
the mark of a residue that left its range, or if calibration A, calibration B against A or the radix
error falls outside its window (doc/calibration_check.rst). Each repeat adds 27 us, and there are at
most three. If no pair passes, conversions go on with the last calibration and READY stays low until
the next reset, so a system should not trust CODE while READY is low.

![Power-up at typical](plots/startup.png)

## Area

| Block | Area | Source |
|---|---|---|
| ft_pnp_pair | 383 um2 | drawn |
| ft_copier | 6,164 um2 each, four used | drawn |
| ft_mirror | 39,739 um2 | drawn |
| ft_logic | 43,315 um2 of standard cells, 4524 cells after synthesis | OpenROAD flow, sky130hd (doc/flow.rst) |

The op-amps, comparators and switch drivers are not drawn yet.

![ft_pnp_pair](ft_pnp_pair.png)

![ft_copier](ft_copier.png)

![ft_mirror](ft_mirror.png)

## Model

model/ft_model.sv is a real-number model of the analog core with the ports of the transistor core:
the 27 switch controls and CLK in, D_LO and D_HI out. Your own simulations of a chip can drive it with
the project's logic. It holds the four copiers as real currents and follows the RSD step of the
circuit, with these parameters:

| Parameter | Meaning | Taken from |
|---|---|---|
| iinp, iinn, ia, ib, i0, ical, ioff | front-end currents | DC run of the front end and mirror array |
| error_x_k, error_e_k | copier error against the received bus current, nine points | copier error bench |
| level_lo, level_hi | comparator levels in terms of the residue, with the replica and comparator offsets | decision bench |
| replica_ratio, replica_kick | replica tap ratio and kick, 2 and 0 because the levels include them | |
| settle | settling residue of a copy, 0 because the copier error holds one period's settling | |
| cal_noise | rms of the calibration input's frozen error of each power-up, drawn from a seeded generator | noise bench (0.40 LSB at tt) |

The accuracy, supply, linearity and whole benches make these parameters at their own corner and write
them into their run folder (model.params). The copier and decision benches run at the corner's own
temperature and supply, so the accuracy sweep and the supply bench apply them at every temperature and
supply they convert, and only the front-end currents follow the sweep. The logic bench checks 600 codes of the RTL on the model
against the model's real-number prediction within 3 LSB, which covers the calibration noise at three
sigma at the low end of the code range.
