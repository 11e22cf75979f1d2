.subckt fill_2h VGND VNB VPB VPWR
.ends
