#!/usr/bin/env python3
"""trimmed accuracy over temperature through the converter model"""

import model

TEMPS = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
TRIM_TEMP = 27
POWER_UP_TEMPS = [-40, 125]


def main():
    env = model.environment("accuracy")
    vdd = float(env["SIGNOFF_VDD"])
    transfer = model.load_transfer()

    # front end and mirror array over temperature, and the corner's converter
    # The copier and decision benches run at the corner's own temperature and supply, and their
    # parameters serve every temperature of the sweep.
    currents = model.frontend_currents(env, [(temp, vdd) for temp in TEMPS])
    parts = model.converter(env)
    image = model.compile_model(env)

    # find the one-point trim at 27 C from an untrimmed power-up
    params = model.write_params(env, "model.params", currents[TEMPS.index(TRIM_TEMP)], parts)
    codes, _ = model.run_model(env, image, params, [("trim", currents[TEMPS.index(TRIM_TEMP)], 0)],
                               log_name="trim.log")
    untrimmed = codes["trim"][0]
    trim = model.trim_at(untrimmed, transfer, TRIM_TEMP)
    print(f"accuracy: untrimmed code {untrimmed} at {TRIM_TEMP} C, trim {trim:+d} LSB")

    # convert every temperature with that trim, one power-up each
    cases = [(f"t{k}", currents[k], trim) for k in range(len(TEMPS))]
    codes, predicted = model.run_model(env, image, params, cases, log_name="sweep.log")
    errors = []
    for k, temp in enumerate(TEMPS):
        code = codes[f"t{k}"][0]
        reading = model.measure.temperature(code, transfer)
        errors.append(reading - temp)
        print(f"temp_{k} = {temp}")
        print(f"code_{k} = {code}")
        print(f"predicted_{k} = {predicted[f't{k}']:.2f}")
        print(f"reading_{k} = {reading:.3f}")
    print(f"trim_lsb = {trim}")
    print(f"error_c = {max(abs(e) for e in errors):.3f}")

    # read every other temperature with the calibration of a power-up at either end
    pairs = [(start, k) for start in POWER_UP_TEMPS for k, temp in enumerate(TEMPS) if temp != start]
    cases = [(f"p{start}t{TEMPS[k]}", currents[TEMPS.index(start)], currents[k], trim) for start, k in pairs]
    codes, _ = model.run_model(env, image, params, cases, log_name="held.log")
    held = []
    for (start, k), (name, *_) in zip(pairs, cases):
        code = codes[name][0]
        reading = model.measure.temperature(code, transfer)
        held.append(reading - TEMPS[k])
        print(f"accuracy: power-up at {start} C, read at {TEMPS[k]} C")
        print(f"held_code_{len(held) - 1} = {code}")
        print(f"held_reading_{len(held) - 1} = {reading:.3f}")
    print(f"held_error_c = {max(abs(e) for e in held):.3f}")


if __name__ == "__main__":
    main()
