[library]
cells = ["tap_2h", "fill_2h", "decap_2h", "shd_buf_x8", "hdr_rcv_x2", "edff_x1", "lineload_x1"]

[[cell]]
name = "shd_buf_x8"
step_ns = 3.0

[[cell]]
name = "edff_x1"
step_ns = 2.5

[[cell]]
name = "lineload_x1"
step_ns = 1.0
