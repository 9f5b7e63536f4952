"""Configurations of one condition for runs outside sign-off"""

import os

CELLS = ["ft_pnp_pair", "ft_opamp", "ft_mirror", "ft_copier", "ft_switch_driver", "ft_comparator"]
DRAWN = ["ft_pnp_pair", "ft_mirror", "ft_copier"]


def write(path, name, reason, condition, benches):
    """Write a configuration of kind models at one condition (name, process, vdd, temp, passives),
    with the drawn cells extracted and each bench given as its list of key lines."""
    corner, process, vdd, temp, passives = condition
    lines = [f'name = "{name}"', 'kind = "models"', 'kit = "sky130"', "",
             "[models]", f'no_liberty = "{reason}"', "",
             "[library]", f"cells = {CELLS!r}".replace("'", '"'), 'schematic = "spice/{cell}.spice"', ""]

    # simulate the drawn cells from their extracted layouts
    for drawn in DRAWN:
        lines += ["[[cell]]", f'name = "{drawn}"', f'layout = "build/layout/{drawn}.mag"', 'parasitics = "c"', ""]
    lines += ["[spice]", 'options = "reltol=1e-4"', ""]
    lines += ["[[corner]]", f'name = "{corner}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if passives:
        lines += [f'res = "{passives}"', f'cap = "{passives}"']
    lines.append("")
    for bench, keys in benches.items():
        lines += ["[[bench]]", f'name = "{bench}"', *keys, ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
