run = "the test's threshold run"

[tt_027C_1v80]
vm_rise_v = 0.61
vm_fall_v = 1.1
delay_rise_ns = 0.2
delay_fall_ns = 0.25
