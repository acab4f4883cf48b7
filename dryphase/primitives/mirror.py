"""Current mirrors of one unit device: a diode-connected reference and an output of ratio units."""

from dryphase.draw import DrawError
from dryphase.primitives import switches

# Unit sizes from the kit's mismatch models (README, "Mirror sizes"), each the divider tail's 1:4
SIGNED_OFF = {
    "nmos_mirror": {"ratio": 4, "width": 12.0, "length": 4.0, "fingers": 2},
    "pmos_mirror": {"ratio": 4, "width": 40.0, "length": 2.0, "fingers": 4},
}

PORTS = {
    "nmos_mirror": ["ref", "out", "vss"],
    "pmos_mirror": ["ref", "out", "vdd"],
}


def pattern(ratio, fingers):
    """Order of the row's devices, "ref" or "out", and the fingers of each.

    The row is mirror-symmetric, so reference and output share a centroid. Where one side would
    need half a unit, every unit is split into two devices of half its fingers.
    """
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise DrawError(f"mirror ratio must be a whole number of units of at least 1, not {ratio!r}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise DrawError(f"fingers per unit must be an even number of at least 2, not {fingers!r}")
    counts = {"ref": 1, "out": ratio}
    device_fingers = fingers
    if (1 + ratio) % 2 == 0:
        if fingers % 4:
            raise DrawError(f"a 1:{ratio} mirror splits each unit in two, so its fingers per unit must be a multiple of 4, not {fingers}")
        counts = {"ref": 2, "out": 2 * ratio}
        device_fingers = fingers // 2

    # the group with an odd count takes the middle
    middle = [group for group, count in counts.items() if count % 2]
    half = {group: count // 2 for group, count in counts.items()}
    length = half["ref"] + half["out"]
    places = {int((index + 0.5) * length / half["ref"]) for index in range(half["ref"])} if half["ref"] else set()
    left = ["ref" if index in places else "out" for index in range(length)]
    order = left + middle + left[::-1]
    return [(group, device_fingers) for group in order]


def draw(canvas, build_folder, kind, rail, name, ratio, width, length, fingers):
    finger_width = canvas.grid(width / fingers) if fingers else 0.0
    if abs(finger_width * fingers - width) > 1e-6:
        raise DrawError(f"unit width {width} um does not split into {fingers} fingers on the kit's grid")
    devices = []
    for index, (group, device_fingers) in enumerate(pattern(ratio, fingers)):
        devices.append(switches.Switch(f"{group}{index}", rail, group, "ref", device_fingers))
    return switches.draw(
        canvas, name, devices, finger_width, length, build_folder, ring_net=rail, kind=kind, gate_ties=[("ref", "ref")]
    )


NMOS_SIZE = SIGNED_OFF["nmos_mirror"]
PMOS_SIZE = SIGNED_OFF["pmos_mirror"]


def draw_nmos(canvas, build_folder, ratio=NMOS_SIZE["ratio"], width=NMOS_SIZE["width"], length=NMOS_SIZE["length"],
              fingers=NMOS_SIZE["fingers"], name="nmos_mirror"):
    """NMOS mirror: ref sinks the reference current, out sinks ratio times it, sources on vss."""
    return draw(canvas, build_folder, switches.NMOS, "vss", name, ratio, width, length, fingers)


def draw_pmos(canvas, build_folder, ratio=PMOS_SIZE["ratio"], width=PMOS_SIZE["width"], length=PMOS_SIZE["length"],
              fingers=PMOS_SIZE["fingers"], name="pmos_mirror"):
    """PMOS mirror in an ntap ring on vdd: ref sources the reference current, out ratio times it."""
    return draw(canvas, build_folder, switches.PMOS, "vdd", name, ratio, width, length, fingers)
