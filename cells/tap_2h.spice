.subckt tap_2h VGND VPWR
.ends
