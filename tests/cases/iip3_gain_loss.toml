# Gain lost when the compensator switches on
#
# The on state has a linear gain of 3.6 and the off state 4, so the tones at OUT are
# 20 log10(4/3.6) = 0.9151 dB weaker with the compensator on. At -30 dBm each tone is 0.01 V at
# the port, and the cubic terms move the fundamentals by 9/4 a3 A^2 / a1: +0.0027 dB on and
# -0.0122 dB off, so the loss reads 0.9002 dB. A memoryless polynomial gives equal products.
# Each product moves from (3/4)(-25) A^3 off to (3/4)(5) A^3 on, so the injected part is
# (3/4)(30) A^3: 1.2 times the own product and opposite to it.

seed = 3

[on]
stages = [[0.0, 3.6, 0.0, 5.0]]

[off]
stages = [[0.0, 4.0, 0.0, -25.0]]

[floor]
spur_hz = 2.5e9
spur_v = 2.0e-7

[expected]
gain_loss_db = 0.9002
tolerance_db = 0.02
inject_ratio = 1.2
inject_phase_deg = 180.0
