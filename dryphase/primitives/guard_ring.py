"""Closed substrate (ptap) or well (ntap) ring with Metal1 around a box."""

from dryphase.draw import DrawError

# Ring widths in um. An ntap is kept 1 um wide for NBL.a.
DEFAULT_WIDTH = {"p": 0.5, "n": 1.0}

# NWell enclosure of the ntap's Activ, and implant enclosure of the ptap's Activ
NWELL_ENCLOSURE = 0.31
IMPLANT_ENCLOSURE = 0.03


def sides(left, bottom, right, top, width):
    """The four boxes of a ring of this width whose inner edge is the given box."""
    return [
        (left - width, bottom - width, right + width, bottom),
        (left - width, top, right + width, top + width),
        (left - width, bottom, left, top),
        (right, bottom, right + width, top),
    ]


def draw(canvas, cell, box, kind="p", width=None, net=None):
    """Draw the ring around box (left, bottom, right, top) in um. Returns its outer box."""
    if kind not in DEFAULT_WIDTH:
        raise DrawError(f"guard ring kind must be 'p' or 'n', not {kind!r}")
    width = DEFAULT_WIDTH[kind] if width is None else width
    contact = canvas.kit.rule("Cnt_a")
    enclosure = canvas.kit.rule("Cnt_c")
    if width < contact + 2 * enclosure:
        raise DrawError(f"guard ring width {width} um is below one contact with its enclosure")
    left, bottom, right, top = (canvas.grid(value) for value in box)

    for side in sides(left, bottom, right, top, width):
        canvas.box(cell, "Activ", *side)
        canvas.box(cell, "Metal1", *side)
        if kind == "p":
            canvas.box(cell, "pSD", *_grow(side, IMPLANT_ENCLOSURE))
        else:
            canvas.box(cell, "NWell", *_grow(side, NWELL_ENCLOSURE))

    # contacts along the centre line of each side, corners once
    middle = width / 2
    runs = [
        (left - width, bottom - middle, right + width, bottom - middle),
        (left - width, top + middle, right + width, top + middle),
        (left - middle, bottom + enclosure, left - middle, top - enclosure),
        (right + middle, bottom + enclosure, right + middle, top - enclosure),
    ]
    half = contact / 2
    for x1, y1, x2, y2 in runs:
        if y1 == y2:
            canvas.cuts(cell, "Cont", x1, y1 - half - enclosure, x2, y1 + half + enclosure)
        else:
            canvas.cuts(cell, "Cont", x1 - half - enclosure, y1, x1 + half + enclosure, y2)

    if net:
        canvas.pin(cell, "Metal1", net, left - width, bottom - width, right + width, bottom)
    return (left - width, bottom - width, right + width, top + width)


def _grow(box, amount):
    left, bottom, right, top = box
    return (left - amount, bottom - amount, right + amount, top + amount)
