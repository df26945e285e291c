FULL = 0xFFFF


def lane_state(code):
    """Selects and w bits that the interpolator takes for a lane code from 0 to 63."""
    if not 0 <= code <= 63:
        raise ValueError(f"lane code {code} outside 0 to 63")
    quadrant, fine = code >> 4, code & 15
    count = fine if quadrant % 2 == 0 else 16 - fine
    return int(quadrant in (1, 2)), int(quadrant in (2, 3)), (1 << count) - 1


def lane_phase(sela, selb, w):
    """Code that a lane's outputs stand for, which must have a thermometer w."""
    count = bin(w).count("1")
    if w != (1 << count) - 1:
        raise ValueError(f"w {w:04x} is not a thermometer code")
    if sela == selb:
        return (32 * sela + count) % 64
    return (32 * sela + 64 * selb - count) % 64


def step_violations(before, after):
    """Breaches of the stepper rule between two consecutive (sela, selb, w) states of a lane."""
    sela_before, selb_before, w_before = before
    sela_after, selb_after, w_after = after
    found = []
    changed_bits = bin(w_before ^ w_after).count("1")
    if changed_bits > 1:
        found.append(f"{changed_bits} w bits changed in one step")
    if sela_before != sela_after and not (w_before == FULL and w_after == FULL):
        found.append(f"sela changed with w {w_before:04x} to {w_after:04x}")
    if selb_before != selb_after and not (w_before == 0 and w_after == 0):
        found.append(f"selb changed with w {w_before:04x} to {w_after:04x}")
    for sela, selb, w in (before, after):
        if w != (1 << bin(w).count("1")) - 1:
            found.append(f"w {w:04x} is not a thermometer code")
    return found


def short_distance(start, target):
    """Steps from one code to another the short way round, signed, ties taken upward."""
    distance = (target - start) % 64
    return distance if distance <= 32 else distance - 64
