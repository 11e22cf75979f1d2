from timingstrip.draw import Frame

VGND = "VGND"
VPWR = "VPWR"


def rail_levels(rules):
    """Rail centres from the bottom edge up, with their nets."""
    height = rules.t("height")
    return [(0.0, VGND), (height / 2, VPWR), (height, VGND)]


def frame(rules, name, sites, body_pins=True):
    """Outline, rails, n-well band and markers of a double-height cell."""
    cell = Frame(rules, name, sites)
    width, height = cell.width, cell.height

    # outline marker
    cell.rect("areaid_sc", 0, 0, width, height)

    # rails
    half_metal = rules.t("rail_width") / 2
    half_li = rules.t("li1_rail_width") / 2
    size = rules["ct.1"]
    for y, net in rail_levels(rules):
        cell.rect("met1", 0, y - half_metal, width, y + half_metal)
        cell.rect("li1", 0, y - half_li, width, y + half_li)
        for site in range(sites):
            x = rules.t("track_x0") + site * rules.t("site_width")
            cell.rect("mcon", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        cell.rect("met1_pin", 0, y - half_metal, width, y + half_metal)
        cell.label("met1_label", net, width / 2, y)

    # n-well band shared by both halves
    overhang = rules.t("well_overhang")
    cell.rect("nwell", -overhang, rules.t("well_bottom"), width + overhang, rules.t("well_top"))

    # body pins of cells that are not taps
    if body_pins:
        centre = width / 2
        cell.rect("nwell_pin", centre - 0.05, height / 2 - 0.05, centre + 0.05, height / 2 + 0.05)
        cell.label("nwell_label", "VPB", centre, height / 2)
        cell.rect("pwell_pin", centre - 0.05, -0.05, centre + 0.05, 0.05)
        cell.label("pwell_label", "VNB", centre, 0)
    return cell
