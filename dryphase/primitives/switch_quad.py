"""Four NMOS switches of one width: the double-balanced quad of the mixers."""

from dryphase.draw import DrawError
from dryphase.primitives import switches

# Up-conversion set: about 13 Ohm each at tt, 54 um at 0.13 um
SIGNED_OFF = {"width": 54.0, "fingers": 10, "length": 0.13}

PORTS = ["a_p", "a_n", "b_p", "b_n", "lo_p", "lo_n", "vss"]


def switch_list(fingers):
    # lo_p switches first, then lo_n, so each gate net is one bar and all four devices are alike
    return [
        switches.Switch("straight_p", "a_p", "b_p", "lo_p", fingers),
        switches.Switch("straight_n", "a_n", "b_n", "lo_p", fingers),
        switches.Switch("crossed_p", "a_p", "b_n", "lo_n", fingers),
        switches.Switch("crossed_n", "a_n", "b_p", "lo_n", fingers),
    ]


def draw(canvas, build_folder, width=SIGNED_OFF["width"], fingers=SIGNED_OFF["fingers"],
         length=SIGNED_OFF["length"], name="switch_quad"):
    """The quad with each switch width um wide in fingers fingers."""
    if fingers <= 0:
        raise DrawError(f"finger count must be positive, not {fingers}")
    finger_width = canvas.grid(width / fingers)
    if abs(finger_width * fingers - width) > 1e-6:
        raise DrawError(f"width {width} um does not split into {fingers} fingers on the kit's grid")
    return switches.draw(canvas, name, switch_list(fingers), finger_width, length, build_folder)
