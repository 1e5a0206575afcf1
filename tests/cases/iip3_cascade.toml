# Cubic into cubic, third order nearly cancelled
#
# The on state feeds y1 = x - 20 x^3 into y2 = y1 + 19.98 y1^3. The third-order terms leave
# -0.02 x^3, while the fifth-order term is 3 * 19.98 * (-20) x^5 = -1198.8 x^5, so IM3 grows at
# close to 5 dB/dB from -30 to -24 dBm and the slope check must fail.

seed = 2

[on]
stages = [[0.0, 1.0, 0.0, -20.0], [0.0, 1.0, 0.0, 19.98]]

[off]
stages = [[0.0, 4.0, 0.0, -25.0]]

[floor]
spur_hz = 2.5e9
spur_v = 1e-12

[error]
contains = ["compensator on", "IM3 slope", "outside 2.5 to 3.5"]
