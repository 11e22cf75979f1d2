from timingstrip import template

SITES = 1
LEF_CLASS = "CORE SPACER"


def draw(rules, netlist):
    if netlist.mos:
        raise ValueError("fill_2h holds no devices")
    return template.frame(rules, "fill_2h", SITES)
