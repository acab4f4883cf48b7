"""Mirror unit sizes: systematic ratio error of candidate units over the corners, and the chosen
units' mismatch by hand, from the kit's mismatch parameters and g_m/I_D at tt."""

import math
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "review"))
from switch_resistance import KIT, kit_folder, pdk_root, simulate  # noqa: E402

REFERENCE = 100e-6
RATIO = 4

# device, unit width and length in um, fingers
CANDIDATES = [
    ("sg13_lv_nmos", 10.0, 1.0, 2),
    ("sg13_lv_nmos", 20.0, 2.0, 2),
    ("sg13_lv_nmos", 40.0, 4.0, 2),
    ("sg13_lv_nmos", 12.0, 4.0, 2),
    ("sg13_lv_nmos", 20.0, 8.0, 2),
    ("sg13_lv_pmos", 20.0, 2.0, 2),
    ("sg13_lv_pmos", 40.0, 2.0, 4),
    ("sg13_lv_pmos", 40.0, 4.0, 4),
]

# name, model section, supply, temperature, as the specification's corners
CORNERS = [
    ("tt", "mos_tt", 1.2, 27),
    ("slow_hot", "mos_ss", 1.14, 85),
    ("slow_cold", "mos_ss", 1.14, -40),
    ("fast_cold", "mos_ff", 1.26, -40),
]

# mirror, device, unit width and length in um, fingers
UNITS = [
    ("nmos_mirror", "sg13_lv_nmos", 12.0, 4.0, 2),
    ("pmos_mirror", "sg13_lv_pmos", 40.0, 2.0, 4),
]


def mismatch(device):
    """Threshold (V) and mobility factor mismatch times sqrt(um^2), from the kit's mismatch library."""
    path = Path(pdk_root()) / KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    found = []
    for name in ("delvto", "factuo"):
        match = re.search(rf"^\.param\s+{device.replace('sg13_', 'sg13g2_')}_{name}_mm\s*=\s*(\S+)", text, re.M)
        if not match:
            sys.exit(f"no {name} mismatch for {device} in {path}")
        found.append(float(match.group(1)))
    return found


def deck():
    lines = ["mirror units at tt", ".lib cornerMOSlv.lib mos_tt", "vdd vdd 0 1.2"]
    for index, (_, device, width, length, fingers) in enumerate(UNITS):
        if device.endswith("nmos"):
            lines += [f"iref{index} vdd r{index} {REFERENCE}", f"x{index} r{index} r{index} 0 0 {device} w={width}u l={length}u ng={fingers}"]
        else:
            lines += [f"iref{index} r{index} 0 {REFERENCE}", f"x{index} r{index} r{index} vdd vdd {device} w={width}u l={length}u ng={fingers}"]
    lines += [".control", "set num_threads=1", "op"]
    for index, (_, device, *_) in enumerate(UNITS):
        lines.append(f"print @n.x{index}.n{device}[gm] @n.x{index}.n{device}[ids] v(r{index})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_deck(section, supply, temperature):
    """Each candidate as a 1:4 mirror of five like units, the output held at half the supply."""
    lines = [f"mirror candidates at {section}", f".lib cornerMOSlv.lib {section}", f".temp {temperature}", f"vdd vdd 0 {supply}"]
    for index, (device, width, length, fingers) in enumerate(CANDIDATES):
        size = f"{device} w={width}u l={length}u ng={fingers}"
        if device.endswith("nmos"):
            lines += [f"iref{index} vdd r{index} {REFERENCE}", f"x{index} r{index} r{index} 0 0 {size}"]
            lines += [f"x{index}o{unit} o{index} r{index} 0 0 {size}" for unit in range(RATIO)]
        else:
            lines += [f"iref{index} r{index} 0 {REFERENCE}", f"x{index} r{index} r{index} vdd vdd {size}"]
            lines += [f"x{index}o{unit} o{index} r{index} vdd vdd {size}" for unit in range(RATIO)]
        lines.append(f"vout{index} o{index} 0 {supply / 2}")
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(CANDIDATES)):
        lines += [f"let ratio_error{index} = 100 * (abs(i(vout{index})) / {RATIO * REFERENCE} - 1)", f"print ratio_error{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def value(output, name):
    found = re.search(rf"^{re.escape(name)} = (\S+)", output, re.M)
    if not found:
        sys.exit(f"no {name} in the ngspice output")
    return float(found.group(1))


def main():
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        kit_folder(folder)
        output = simulate(folder, "units", deck())
        errors = {name: simulate(folder, name, corner_deck(section, supply, temperature))
                  for name, section, supply, temperature in CORNERS}

    print("systematic ratio error of a 1:4 mirror, output at vdd/2, in %")
    print("unit                         " + "".join(f"{name:>11s}" for name, *_ in CORNERS))
    for index, (device, width, length, fingers) in enumerate(CANDIDATES):
        figures = "".join(f"{value(errors[name], f'ratio_error{index}'):11.2f}" for name, *_ in CORNERS)
        print(f"{device} {width:g} um / {length:g} um, {fingers} fingers".ljust(29) + figures)
    print()
    print("mirror       unit          area    gm/Id   sigma_Vt  sigma_ratio  3 sigma")
    for index, (mirror, device, width, length, _) in enumerate(UNITS):
        threshold, mobility = mismatch(device)
        gm = value(output, f"@n.x{index}.n{device}[gm]")
        current = value(output, f"@n.x{index}.n{device}[ids]")
        area = width * length
        sigma_vt = threshold / math.sqrt(area)
        sigma_unit = math.hypot(gm / current * sigma_vt, mobility / math.sqrt(area))
        sigma_ratio = sigma_unit * math.sqrt(1 + 1 / RATIO)
        print(f"{mirror:12s} {width:g} um / {length:g} um  {area:5.0f} um2  {gm / current:5.2f}/V  {sigma_vt * 1e3:5.2f} mV"
              f"   {sigma_ratio * 100:5.3f}%      {3 * sigma_ratio * 100:5.3f}%")


if __name__ == "__main__":
    main()
