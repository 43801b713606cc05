from .geometry import fit


def tap_strip(cell, x0, y0, x1, polarity, pin=None):
    """A horizontal tap of the given polarity (p for a p+ substrate tap, n for an n+ well tap) contacted
    along its length up to metal 1. Returns the tap's box and its metal 1 box."""
    rules = cell.rules
    size, height = rules.licon_size, rules.licon_size + 2 * rules.diff_over_licon_end
    tap = cell.rect("tap", x0, y0, x1, y0 + height)
    cell.box("psdm" if polarity == "p" else "nsdm", (x0 - rules.implant_over_diff, y0 - rules.implant_over_diff,
                                                      x1 + rules.implant_over_diff, y0 + height + rules.implant_over_diff))
    metal = contact_row(cell, x0 + rules.tap_over_licon_end, x1 - rules.tap_over_licon_end, y0 + rules.diff_over_licon_end)
    if pin:
        cell.pin(pin, metal)
    return tap, metal


def contact_row(cell, x0, x1, y, licon=True):
    """Licons (optional), local interconnect, mcons and metal 1 along a row whose cuts start at height y.
    Returns the metal 1 box."""
    rules = cell.rules
    size = rules.licon_size
    cuts = fit(x1 - x0, size, rules.licon_space, rules)
    if not cuts:
        raise ValueError(f"{cell.name}: a contact row from {x0} to {x1} holds no contact")
    if licon:
        for offset in cuts:
            cell.rect("licon", x0 + offset, y, x0 + offset + size, y + size)
    left, right = x0 + cuts[0] - rules.li_over_licon_end, x0 + cuts[-1] + size + rules.li_over_licon_end
    cell.rect("li", left, y, right, y + size)
    vias = fit(right - left - 2 * rules.met1_over_mcon_end, rules.mcon_size, rules.mcon_space, rules)
    inner = left + rules.met1_over_mcon_end
    for offset in vias:
        cell.rect("mcon", inner + offset, y, inner + offset + rules.mcon_size, y + size)
    return cell.rect("met1", left, y - rules.met1_over_mcon, right, y + size + rules.met1_over_mcon)
