from timingstrip import template
from timingstrip.draw import snap
from timingstrip.halves import gate_capacitors, rail_straps

SITES = 4
LEF_CLASS = "CORE"
DIRECTIONS = {"A": "INPUT"}

# Liberty view: A's charge over its swing and the leakage in both states. The slews span the
# output slews of shd_buf_x8 and kit buf_16 on a line, and each edge is given 1 ns more to settle
SLEWS_NS = (0.05, 0.3, 1.5)
SETTLE_NS = 1.0

# pin A on the hd track grid, column and row in the lower half, mirrored in the upper half
PIN_COLUMN = 1
PIN_ROW = 3


def draw(rules, netlist):
    cell = template.frame(rules, "lineload_x1", SITES)
    width, height = cell.width, cell.height
    n_width, p_width, length = gate_capacitors(rules, netlist, "lineload_x1")

    size = rules["licon.1"]
    slack = rules.t("slack")
    end = max(rules["licon.11"] + size + rules["licon.5c"], rules["poly.7"])

    # columns, left to right: diffusion with contacts, one gate, diffusion with contacts
    diff_left = rules["difftap.3"] / 2
    gate_left = diff_left + end
    gate_right = gate_left + length
    diff_right = gate_right + end
    if diff_right + rules["difftap.3"] / 2 > width + 1e-9:
        raise ValueError("lineload_x1 devices do not fit in its sites")

    # rows of the lower half, as decap_2h draws them
    n_high = rules.t("nsdm_top") - rules["nsd.5a"]
    n_low = n_high - n_width
    if n_low < rules.t("nfet_bottom") - 1e-9:
        raise ValueError("lineload_x1 nfet does not fit in its space")
    p_high = height / 2 - rules["difftap.3"] / 2 - 0.005
    p_low = p_high - p_width
    if p_low < rules.t("well_bottom") + rules["difftap.8"] - 1e-9:
        raise ValueError("lineload_x1 pfet does not fit in the n-well band")

    # diffusion and implants
    cell.halves("diff", diff_left, n_low, diff_right, n_high)
    cell.halves("diff", diff_left, p_low, diff_right, p_high)
    cell.halves("nsdm", 0, -rules.t("well_overhang"), width, rules.t("nsdm_top"))
    psdm_low = max(p_low - rules["psd.5a"], rules.t("psdm_bottom"))
    cell.rect("psdm", 0, psdm_low, width, height - psdm_low)
    cell.rect("hvtp", 0, rules.t("hvtp_bottom"), width, height - rules.t("hvtp_bottom"))

    # one gate strip through all four devices
    cell.rect("poly", gate_left, n_low - rules["poly.8"], gate_right, height - n_low + rules["poly.8"])

    # gate contact between the rows of each half, on pin A's track and clear of the psdm above
    pin_x, pin_y = template.track(rules, PIN_COLUMN, PIN_ROW)
    contact_x = snap(pin_x - size / 2, rules.grid)
    contact_y = snap(pin_y - size / 2, rules.grid)
    if contact_x < gate_left + rules["licon.8"] - 1e-9 or contact_x + size > gate_right - rules["licon.8"] + 1e-9:
        raise ValueError("lineload_x1 pin column does not lie over the gate")
    if contact_y < n_high + rules["licon.14"] - 1e-9 or contact_y + size > psdm_low - rules["licon.9"] + 1e-9:
        raise ValueError("lineload_x1 pin row leaves no room for the gate contact")
    cell.halves("licon", contact_x, contact_y, contact_x + size, contact_y + size)
    grow = rules["licon.15"]
    cell.halves("npc", 0, contact_y - grow, width, contact_y + size + grow)
    rows = round(height / rules.t("track_pitch_y"))
    for row in (PIN_ROW, rows - 1 - PIN_ROW):
        template.li1_pin(cell, "A", PIN_COLUMN, row)

    # source and drain contacts to the rails
    columns = [diff_left + rules["licon.5a"] + slack / 2, gate_right + rules["licon.11"] + slack / 2]
    rail_straps(cell, rules, columns, (n_low, n_high), (p_low, p_high))
    return cell
