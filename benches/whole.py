#!/usr/bin/env python3
"""whole circuit on transistors, 10 us ramp, calibration and the first conversion"""

# A voltage source's current is positive into its + node, so sourced outputs read positive.

import collections
import concurrent.futures
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402
import model  # noqa: E402

ROOT = os.getcwd()
SWITCHES = ("REC_A REC_B MEM_A1 MEM_A2 MEM_B1 MEM_B2 SEND_A1 SEND_A2 SEND_B1 SEND_B2 RPA RPB "
            "IA_A IA_B IA_D IB_A IB_B IB_D I0_A I0_B I0_D IIN IIN_D ICAL_ON ICAL_D IOFF_ON IOFF_D").split()
PERIOD = 500e-9
RAMP = 10e-6
RELEASE = 10e-6
CONVERSION_PERIODS = 27
FIRST_CODE = 56.75e-6
STOP = FIRST_CODE + PERIOD / 2
CORRECT_C = 0.5
CODE_BITS = [f"code{k}" for k in range(10, -1, -1)]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"whole: not run by signoff, missing {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


includes = model.includes

MIRROR_LOADS = "* outputs held at the bus voltage of the copiers\n" + model.MIRROR_LOADS


def dc_deck(env):
    return f"""whole: front end and mirror array at DC
{includes(env, ['ft_frontend'])}
VDD vdd 0 {{vdd}}
XFE ip ic vdd 0 ft_frontend
XMIR ip ic ia ib i0 iinp iinn ical ioff lvllo lvlhi vbn vnc vdd 0 ft_mirror
{MIRROR_LOADS}
.control
set num_threads=1
op
{model.CURRENT_LETS}echo "dc ia = $&ia"
echo "dc ib = $&ib"
echo "dc i0 = $&i0"
echo "dc iinp = $&iinp"
echo "dc iinn = $&iinn"
echo "dc ical = $&ical"
echo "dc ioff = $&ioff"
.endc
.end
"""


def transient_deck(env, stop=STOP, extra="", probes=(), logic="ft_logic_cosim.vvp"):
    switches = " ".join(name.lower() for name in SWITCHES)
    digital_switches = " ".join("d" + name.lower() for name in SWITCHES)
    codes = " ".join(CODE_BITS)
    digital_codes = " ".join("d" + bit for bit in CODE_BITS)
    vvp = os.path.join(ROOT, "build", "logic", logic)
    saved = " ".join(["v(clk)", "v(dlo)", "v(dhi)", "v(valid)", "v(ready)", "i(vdd)", "v(ioff_on)"]
                     + [f"v({bit})" for bit in CODE_BITS] + [f"v({node})" for node in probes])
    columns = saved
    return f"""whole: transistor circuit with its logic
{includes(env, ['ft_frontend', 'ft_loop', 'ft_top'])}

* supply, 10 us ramp through the source's own impedance
VDD vddsource 0 pwl(0 0 {RAMP} {{vdd}})
RVDD vddsource vdd 10

* clock driver, 2 ns edges behind 100 ohm, rising edges a quarter period away from the reset release
VCLK clkdrive 0 pulse(0 {{vdd}} {PERIOD / 2} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})
RCLK clkdrive clk 100
CCLKPAD clk 0 100f

* system reset, released at 10 us
VRST rstdrive 0 pwl(0 0 {RELEASE} 0 {RELEASE + 2e-9} {{vdd}})
RRST rstdrive rst 100

XTOP clk clkout dlo dhi {switches} vdd 0 ft_top

* logic through bridges
AIN [clkout rst dlo dhi 0 0 0 0 0 0 0 0] [dclk drst ddlo ddhi dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] tologic
.model tologic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p)
ALOGIC [dclk drst ddlo ddhi dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [{digital_switches} {digital_codes} dvalid dready] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]
AOUT [{digital_switches} {digital_codes} dvalid dready] [{switches} {codes} valid ready] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=1n t_fall=1n)
{extra}
* Solve with KLU, which gave the same code in a fifth less time.
.options klu

* Relax reltol from the configuration's 1e-4 to 3e-4. At tt, slow and fast this gave the same digits
* of every conversion and the supply current within 0.02 %, in about 27 % less time. At 1e-3 the last
* digits of a calibration changed.
.options reltol=3e-4

.control
set num_threads=1
save {saved}
tran 10n {stop}
set wr_vecnames
set wr_singlescale
wrdata whole.txt {columns}
.endc
.end
"""


def run_ngspice(deck_name, text, workdir):
    return model.run_ngspice({"SIGNOFF_DIR": workdir, "label": "whole"}, deck_name, text)


def dc_currents(log):
    currents = {}
    for name, value in re.findall(r"^dc (\w+) = (\S+)", log, re.MULTILINE):
        currents[name] = float(value)
    return currents


Conversion = collections.namedtuple("Conversion", "table codes currents")


def convert(env, extra="", probes=(), label="whole", logic="ft_logic_cosim.vvp"):
    """Run the DC and transient decks, print the codes and figures."""
    workdir = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    transfer = measure.load_transfer(os.path.join(ROOT, "benches", "transfer.json"))
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    # ideal conversion of the DC currents
    # ngspice draws a mismatch sample in the order in which it expands the devices. The front end and
    # the mirror array come first in both decks, so both decks see the same draw.
    currents = dc_currents(run_ngspice("dc.sp", dc_deck(env), workdir))
    ideal = measure.ideal_code(currents)
    print(f"{label}: DC currents {', '.join(f'{k} {v * 1e6:.4f} uA' for k, v in sorted(currents.items()))}")
    print(f"{label}: ideal calibrated code {ideal:.2f}")

    # whole transient
    run_ngspice("whole.sp", transient_deck(env, extra=extra, probes=probes, logic=logic), workdir)
    names = ["time", "v(clk)", "v(dlo)", "v(dhi)", "v(valid)", "v(ready)", "i(vdd)", "v(ioff_on)"]
    names += [f"v({bit})" for bit in CODE_BITS] + [f"v({node})" for node in probes]
    table = measure.read_table(os.path.join(workdir, "whole.txt"), names)
    times = table["time"]
    threshold = vdd / 2
    if times[-1] < STOP - PERIOD / 100:
        sys.exit(f"{label}: the transient ended at {times[-1] * 1e6:.3f} us, before {STOP * 1e6:.3f} us")

    # raw digit streams of every conversion, printed first so that a run with no code still shows them
    streams = []
    starts = [t for t in measure.crossings(times, table["v(ioff_on)"], threshold) if t > RELEASE]
    clock_rises = measure.crossings(times, table["v(clk)"], threshold)
    for number, start in enumerate(starts):
        edges = [edge for edge in clock_rises if edge > start - PERIOD / 4][:27]
        if len(edges) < 27:
            break
        digits = []
        for k in range(13):
            t = edges[2 * k + 2] - 5e-9
            digits.append((measure.value_at(times, table["v(dlo)"], t) > threshold)
                          + (measure.value_at(times, table["v(dhi)"], t) > threshold))
        streams.append("".join(map(str, digits)))
        print(f"{label}: conversion {number} digits {streams[-1]}, raw r0 {measure.rsd_value(digits):+.5f}")

    # codes at each VALID pulse
    # Before RST_N is released the logic's outputs mean nothing, so edges there are left out.
    rises = [t for t in measure.crossings(times, table["v(valid)"], threshold) if t > RELEASE]
    # The streams go into the message, because a failed run's log may be all that is left of it.
    if not rises:
        sys.exit(f"{label}: no VALID pulse, one conversion expected; digit streams {' '.join(streams) or 'none'}")
    codes = []
    for rise in rises:
        code = measure.bus_value(times, [table[f"v({bit})"] for bit in CODE_BITS], rise + PERIOD / 4, threshold)
        codes.append(code)
        print(f"{label}: code {code} at {rise * 1e6:.2f} us, {measure.temperature(code, transfer):.2f} C")

    # figures
    # The supply current is averaged over the conversion that ends at the first VALID.
    supply = [-value for value in table["i(vdd)"]]
    idd = measure.average(times, supply, rises[0] - CONVERSION_PERIODS * PERIOD, rises[0])
    errors = [(code - ideal) * measure.lsb_in_c(code, transfer) for code in codes]
    reading = measure.worst([measure.temperature(code, transfer) - temp for code in codes])
    conversion = measure.worst(errors)
    print(f"idd_ua = {idd * 1e6:.2f}")
    print(f"reading_error_c = {abs(reading):.3f}")
    print(f"conversion_error_c = {abs(conversion):.3f}")

    # Time the first code that the ideal converter confirms. Without one the row cannot be judged.
    first_code = measure.first_correct(rises, errors, CORRECT_C)
    if first_code is None:
        sys.exit(f"{label}: no code within {CORRECT_C} C of the ideal converter, first_code_us not met")
    print(f"first_code_us = {first_code * 1e6:.3f}")
    return Conversion(table, codes, currents)


def model_error(result, parts, model_env):
    """Convert the DC run's currents with the model and compare its first code."""
    transfer = measure.load_transfer(os.path.join(ROOT, "benches", "transfer.json"))

    # The transistor run has no noise source, so the model's calibration noise is left out.
    params = model.write_params(model_env, "model.params", result.currents, parts, noise=False)
    image = model.compile_model(model_env)
    codes, predicted = model.run_model(model_env, image, params, [("dc", result.currents, 0)])
    model_code, circuit_code = codes["dc"][0], result.codes[0]
    difference = measure.temperature(circuit_code, transfer) - measure.temperature(model_code, transfer)
    print(f"whole: model code {model_code} (real-number {predicted['dc']:.2f}) against {circuit_code}")
    print(f"model_error_c = {abs(difference):.3f}")


def main():
    env = environment()

    # Simulate the model's block benches beside the transient, in a folder of their own.
    model_env = model.environment("whole", folder="model")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        future = pool.submit(model.converter, model_env)
        result = convert(env)
        parts = future.result()
    model_error(result, parts, model_env)


if __name__ == "__main__":
    main()
