#!/usr/bin/env python3
"""reading shift between the supply limits through the converter model

The codes are whole numbers, so their difference moves by up to one LSB with where the input falls
within an LSB. shift_c is therefore taken from the real-valued codes that the model predicts from the
same sampled currents; the codes and their shift in C are printed beside it.
"""

import model

SUPPLIES = [1.62, 1.98]


def main():
    env = model.environment("supply")
    temp = float(env["SIGNOFF_TEMP"])
    transfer = model.load_transfer()

    # front end at both supply limits, the converter at the corner's own supply
    currents = model.frontend_currents(env, [(temp, vdd) for vdd in SUPPLIES])
    parts = model.converter(env)
    image = model.compile_model(env)
    params = model.write_params(env, "model.params", currents[0], parts)

    # convert each supply from its own power-up
    cases = [(f"v{k}", currents[k], 0) for k in range(len(SUPPLIES))]
    codes, predicted = model.run_model(env, image, params, cases)
    low, high = codes["v0"][0], codes["v1"][0]
    code_shift = model.measure.temperature(high, transfer) - model.measure.temperature(low, transfer)
    shift = (model.measure.temperature(predicted["v1"], transfer)
             - model.measure.temperature(predicted["v0"], transfer))
    print(f"code_162 = {low}")
    print(f"code_198 = {high}")
    print(f"predicted_162 = {predicted['v0']:.2f}")
    print(f"predicted_198 = {predicted['v1']:.2f}")
    print(f"shift_lsb = {predicted['v1'] - predicted['v0']:.2f}")
    print(f"code_shift_c = {abs(code_shift):.3f}")
    print(f"shift_c = {abs(shift):.3f}")


if __name__ == "__main__":
    main()
