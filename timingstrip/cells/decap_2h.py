from timingstrip import template
from timingstrip.halves import gate_capacitors, rail_straps, row_start

SITES = 6
LEF_CLASS = "CORE SPACER"


def draw(rules, netlist):
    cell = template.frame(rules, "decap_2h", SITES)
    width, height = cell.width, cell.height
    n_width, p_width, length = gate_capacitors(rules, netlist, "decap_2h")

    size = rules["licon.1"]
    slack = rules.t("slack")
    pad_x = rules["licon.8a"]
    pad_y = rules["licon.8"]
    li_over = rules["li.5"]
    cap = rules["poly.8"]

    # columns: one diffusion across the cell, contacts at both ends
    diff_left = row_start(rules)
    diff_right = width - diff_left
    end = max(rules["licon.5a"] + size + rules["licon.11"] + slack, rules["poly.7"])
    gate_left = diff_left + end
    gate_right = gate_left + length
    if gate_right + end > diff_right + 1e-9:
        raise ValueError("decap_2h gates do not fit in its sites")
    columns = [diff_left + rules["licon.5a"] + slack / 2, gate_right + rules["licon.11"] + slack / 2]
    # the pfet gate contact sits over the left column, the nfet one over the right
    p_contact_x = max(columns[0], rules.t("poly_edge") + pad_x)
    n_contact_x = min(columns[1], width - rules.t("poly_edge") - pad_x - size)

    # rows of the lower half: nfet under the shared nsdm edge
    n_high = rules.t("nsdm_top") - rules["nsd.5a"]
    n_low = n_high - n_width
    if n_low < rules.t("nfet_bottom") - 1e-9:
        raise ValueError("decap_2h nfet does not fit in its space")

    # gate contacts between the rows, the nfet one lower than the pfet one
    n_contact = n_high + rules["licon.14"]
    p_contact = n_high + cap + rules["poly.2"] + pad_y

    # pfet against the mirrored one, clear of both gate contacts
    p_high = height / 2 - rules["difftap.3"] / 2 - 0.005
    p_low = p_high - p_width
    p_floor = max(p_contact + size + rules["licon.14"],
                  p_contact + size + rules["licon.9"] + rules["psd.5a"],
                  n_contact + size + pad_y + rules["poly.2"] + cap,
                  rules.t("well_bottom") + rules["difftap.8"])
    if p_low < p_floor - 1e-9:
        raise ValueError(f"decap_2h pfet starts at {p_low:.3f}, below {p_floor:.3f}")

    # diffusion and implants
    cell.halves("diff", diff_left, n_low, diff_right, n_high)
    cell.halves("diff", diff_left, p_low, diff_right, p_high)
    cell.halves("nsdm", 0, -rules.t("well_overhang"), width, rules.t("nsdm_top"))
    psdm_low = max(p_low - rules["psd.5a"], rules.t("psdm_bottom"))
    cell.rect("psdm", 0, psdm_low, width, height - psdm_low)
    cell.rect("hvtp", 0, rules.t("hvtp_bottom"), width, height - rules.t("hvtp_bottom"))

    # nfet gates, each with a neck up to its contact on the right
    cell.halves("poly", gate_left, n_low - cap, gate_right, n_high + cap)
    pad_top = n_contact + size + pad_y
    cell.halves("poly", gate_right - rules["poly.1a"], n_high + rules["poly.4"], n_contact_x + size + pad_x, pad_top)
    cell.halves("poly", n_contact_x - pad_x, n_contact - pad_y, n_contact_x + size + pad_x, pad_top)
    cell.halves("licon", n_contact_x, n_contact, n_contact_x + size, n_contact + size)

    # one pfet gate through both halves, with a neck down to a contact on the left in each half
    cell.rect("poly", gate_left, p_low - cap, gate_right, height - p_low + cap)
    neck_low = p_contact - pad_y
    cell.halves("poly", p_contact_x - pad_x, neck_low, gate_left + rules["poly.1a"], p_low - rules["poly.4"])
    cell.halves("poly", p_contact_x - pad_x, neck_low, p_contact_x + size + pad_x, p_contact + size + pad_y)
    cell.halves("licon", p_contact_x, p_contact, p_contact_x + size, p_contact + size)

    # both poly contacts of a half in one npc band
    grow = rules["licon.15"]
    cell.halves("npc", 0, n_contact - grow, width, p_contact + size + grow)

    # source and drain contacts, strapped to the near rail
    rail_straps(cell, rules, columns, (n_low, n_high), (p_low, p_high))

    # gate contacts to the far rails: the pfet gate down to VGND, the nfet gate up to VPWR
    cell.halves("li1", p_contact_x, 0, p_contact_x + size, p_contact + size + li_over)
    # this li1 overhangs its contact at the sides, because below it would come within li.3 of the VGND strap
    cell.halves("li1", n_contact_x - li_over, n_contact, n_contact_x + size + li_over, height / 2)
    return cell
