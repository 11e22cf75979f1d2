# Liberty view; the slews pass the slowest output slew of shd_buf_x8 (0.633 ns at 0.5 pF at ss) and
# reach 2.5 ns, where the 50 % delay has turned negative, and the loads cover the design load of
# about four kit inv_1 inputs
FUNCTIONS = {"Y": "A"}
DESIGN_LOAD_PF = 0.01
SLEWS_NS = (0.01, 0.05, 0.2, 0.8, 2.5)
LOADS_PF = (0.002, 0.005, 0.01, 0.025, 0.05)
# sd of the arming latch is within 5 % of its rail at most 1.89 ns after the ramp ends (schematic, ss 125 C)
SETTLE_NS = 3.0
