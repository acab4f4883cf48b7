"""Sign cell: straight switches on A, crossed switches on B, each in segments with their own enables."""

from dryphase.draw import DrawError
from dryphase.primitives import switches

# Segment 0 alone gives about 60 Ohm for odd codes, both together about twice a mixer switch
SIGNED_OFF = {"finger_width": 5.4, "segments": (2, 18), "length": 0.13}


def ports(segments):
    gates = [f"{control}{index}" for control in "ab" for index in range(len(segments))]
    return ["bb_p", "bb_n", "path_p", "path_n"] + gates + ["vss"]


def switch_list(segments):
    # A straight pair and a B crossed pair for each segment, pairs side by side under one gate bar
    result = []
    for control, kind, crossing in (("a", "straight", False), ("b", "crossed", True)):
        for index, fingers in enumerate(segments):
            gate = f"{control}{index}"
            result.append(switches.Switch(f"{kind}_p{index}", "bb_p", "path_n" if crossing else "path_p", gate, fingers))
            result.append(switches.Switch(f"{kind}_n{index}", "bb_n", "path_p" if crossing else "path_n", gate, fingers))
    return result


def draw(canvas, build_folder, finger_width=SIGNED_OFF["finger_width"], segments=SIGNED_OFF["segments"],
         length=SIGNED_OFF["length"], name="sign_cell"):
    """The sign cell with one switch per control, polarity and segment."""
    if not segments:
        raise DrawError("a sign cell needs at least one segment")
    return switches.draw(canvas, name, switch_list(list(segments)), finger_width, length, build_folder)
