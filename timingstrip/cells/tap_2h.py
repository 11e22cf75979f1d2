from timingstrip import template
from timingstrip.draw import contacts

SITES = 1
LEF_CLASS = "CORE WELLTAP"


def draw(rules, netlist):
    if netlist.mos:
        raise ValueError("tap_2h holds no devices")
    cell = template.frame(rules, "tap_2h", SITES, body_pins=False)
    centre = cell.width / 2
    size = rules["licon.1"]
    half = size / 2
    height = cell.height
    li_half = rules["li.1"] / 2 + rules.t("slack")

    # substrate ties near both outer rails
    # their psdm stops short of the lowest psdm edge of the cells beside them
    psdm_top = rules.t("psdm_bottom") - rules["psd.2"]
    tap_top = psdm_top - rules["psd.5b"]
    tap_bottom = rules.t("nfet_bottom") + rules["psd.5b"] - rules.t("slack")
    cell.halves("tap", centre - half, tap_bottom, centre + half, tap_top)
    cell.halves("psdm", 0, tap_bottom - rules["psd.5b"], cell.width, psdm_top)
    for y in contacts(tap_bottom + rules["licon.7"], tap_top - rules["licon.7"], size, rules["licon.2"], rules.grid):
        cell.halves("licon", centre - half, y, centre + half, y + size)
    cell.halves("li1", centre - li_half, 0, centre + li_half, tap_top)

    # n-well tie across the middle rail
    # its nsdm starts clear of the nsdm top of the cells beside them
    nsdm_bottom = rules.t("nsdm_top") + rules["nsd.2"]
    well_tap_bottom = max(nsdm_bottom + rules["nsd.5b"], rules.t("well_bottom") + rules["difftap.10"])
    well_tap_top = height - well_tap_bottom
    cell.rect("tap", centre - half, well_tap_bottom, centre + half, well_tap_top)
    cell.rect("nsdm", 0, nsdm_bottom, cell.width, height - nsdm_bottom)
    for y in contacts(well_tap_bottom + rules["licon.7"], well_tap_top - rules["licon.7"], size,
                      rules["licon.2"], rules.grid):
        cell.rect("licon", centre - half, y, centre + half, y + size)
    cell.rect("li1", centre - li_half, well_tap_bottom, centre + li_half, well_tap_top)
    return cell
