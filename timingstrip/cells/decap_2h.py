from timingstrip import template
from timingstrip.draw import contacts, snap

SITES = 6
LEF_CLASS = "CORE SPACER"


def _one(netlist, kind):
    devices = netlist.devices(kind)
    sizes = {(m.w, m.l) for m in devices}
    if len(devices) != 2 or len(sizes) != 1:
        raise ValueError(f"decap_2h needs two {kind}s of one size, one in each half")
    return sizes.pop()


def draw(rules, netlist):
    cell = template.frame(rules, "decap_2h", SITES)
    width, height = cell.width, cell.height
    n_width, n_length = _one(netlist, "nfet")
    p_width, p_length = _one(netlist, "pfet")
    if abs(n_length - p_length) > 1e-9:
        raise ValueError("decap_2h draws both gates at one length")
    for m in netlist.mos:
        if not rules.device(m.device).allows(m.w, m.l):
            raise ValueError(f"{m.name}: {m.device} {m.w} x {m.l} is not in the device table")

    size = rules["licon.1"]
    slack = rules.t("slack")
    pad_x = rules["licon.8a"]
    pad_y = rules["licon.8"]
    end = max(rules["licon.11"] + size + rules["licon.5c"], rules["poly.7"])

    # columns, left to right: pfet gate contact, diffusion, nfet gate contact
    pad_left = rules.t("poly_edge")
    contact_left = pad_left + pad_x
    diff_left = contact_left + size + rules["licon.14"]
    gate_left = diff_left + end
    gate_right = gate_left + n_length
    diff_right = gate_right + end
    contact_right = diff_right + rules["licon.14"]
    pad_right = contact_right + size + pad_x
    if pad_right + rules.t("poly_edge") > width + 1e-9:
        raise ValueError("decap_2h devices do not fit in its sites")

    # rows of the lower half: nfet under the shared nsdm edge, pfet against the mirrored one
    n_high = rules.t("nsdm_top") - rules["nsd.5a"]
    n_low = n_high - n_width
    if n_low < rules.t("nfet_bottom") - 1e-9:
        raise ValueError("decap_2h nfet does not fit in its space")
    p_high = height / 2 - rules["difftap.3"] / 2 - 0.005
    p_low = p_high - p_width
    if p_low < rules.t("well_bottom") + rules["difftap.8"] - 1e-9:
        raise ValueError("decap_2h pfet does not fit in the n-well band")

    # diffusion and implants
    cell.halves("diff", diff_left, n_low, diff_right, n_high)
    cell.halves("diff", diff_left, p_low, diff_right, p_high)
    cell.halves("nsdm", 0, -rules.t("well_overhang"), width, rules.t("nsdm_top"))
    psdm_low = max(p_low - rules["psd.5a"], rules.t("psdm_bottom"))
    cell.rect("psdm", 0, psdm_low, width, height - psdm_low)
    cell.rect("hvtp", 0, rules.t("hvtp_bottom"), width, height - rules.t("hvtp_bottom"))

    # nfet gates, each with a neck to its contact on the right
    n_cap = n_high + rules["poly.8"]
    cell.halves("poly", gate_left, n_low - rules["poly.8"], gate_right, n_cap)
    p_cap = p_low - rules["poly.8"]
    neck_low = n_high + rules["poly.4"]
    neck_high = p_cap - rules["poly.2"]
    cell.halves("poly", gate_right - rules["poly.1a"], neck_low, contact_right, neck_high)
    n_contact = snap((neck_low + neck_high - size) / 2, rules.grid)
    cell.halves("poly", contact_right - pad_x, n_contact - pad_y, pad_right, n_contact + size + pad_y)
    cell.halves("licon", contact_right, n_contact, contact_right + size, n_contact + size)

    # one pfet gate through both halves, with a neck to a contact on the left in each half
    cell.rect("poly", gate_left, p_cap, gate_right, height - p_cap)
    neck_low = n_cap + rules["poly.2"]
    neck_high = p_low - rules["poly.4"]
    cell.halves("poly", pad_left, neck_low, gate_left + rules["poly.1a"], neck_high)
    # this contact keeps clear of the psdm above it
    p_contact = psdm_low - rules["licon.9"] - size
    cell.halves("poly", pad_left, p_contact - pad_y, pad_left + 2 * pad_x + size, p_contact + size + pad_y)
    cell.halves("licon", contact_left, p_contact, contact_left + size, p_contact + size)

    # poly contacts sit in one npc band across the cell, as the kit's cells draw it
    grow = rules["licon.15"]
    low = min(n_contact, p_contact) - grow
    high = max(n_contact, p_contact) + size + grow
    cell.halves("npc", 0, low, width, high)

    # source and drain contacts
    li_over = rules["li.5"]
    columns = [diff_left + rules["licon.5a"] + slack / 2, gate_right + rules["licon.11"] + slack / 2]
    for x in columns:
        for low, high, rail in ((n_low, n_high, 0.0), (p_low, p_high, height / 2)):
            rows = contacts(low + rules["licon.5c"], high - rules["licon.5c"], size, rules["licon.2"], rules.grid)
            for y in rows:
                cell.halves("licon", x, y, x + size, y + size)
            if rail == 0.0:
                cell.halves("li1", x, 0, x + size, rows[-1] + size + li_over)
            else:
                cell.halves("li1", x, rows[0] - li_over, x + size, rail)

    # gate contacts to the far rails: nfet gates up to VPWR, pfet gate down to VGND
    cell.halves("li1", contact_right, n_contact - li_over, contact_right + size, height / 2)
    cell.halves("li1", contact_left, 0, contact_left + size, p_contact + size + li_over)
    return cell
