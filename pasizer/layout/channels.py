from pasizer import PasizerError


def pack(spans, floor, edge, upward, width, space, gap, first=()):
    """Track centre and width of each net of a channel, as low as its own span allows.

    spans maps a net to the drawn extent (left, right) of its track; floor lists (left, right, y) of what a
    track over that x range must clear by gap (a device's top in an upper channel, its bottom in a lower
    one), and edge is where the channel starts anywhere else. Tracks whose extents lie apart by space share a
    level, so a net whose straps are short keeps them short. The nets in first are placed before the others,
    which go shortest first.
    """
    sign = 1 if upward else -1
    placed = []  # (left, right, near, far) in distance from the devices
    centres = {}
    order = [net for net in first if net in spans]
    order += sorted((net for net in spans if net not in order), key=lambda net: (spans[net][1] - spans[net][0], net))
    for net in order:
        left, right = spans[net]
        if right < left:
            raise PasizerError(f"track of {net} has no extent")
        near = sign * edge
        for x1, x2, y in floor:
            if x1 < right and x2 > left:
                near = max(near, sign * y + gap)
        for x1, x2, low, high in placed:
            if x1 < right + space and x2 > left - space:
                near = max(near, high + space)
        size = width(net)
        placed.append((left, right, near, near + size))
        centres[net] = (sign * (near + size / 2), size)
    return centres
