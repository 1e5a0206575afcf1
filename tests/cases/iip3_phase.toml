# IM3 phase against the cube of the tones
#
# Each line of a waveform is amplitude_v * cos(2 pi f t + phase_deg) at 2.2, 2.3, 2.4 and 2.5 GHz.
# The phase of the lower product is taken against 2 phi(2.3) - phi(2.4), that of the upper
# product against 2 phi(2.4) - phi(2.3), so a time shift of the record changes neither.

# Tones at +30 and -50 degrees. Lower product: 150 - 2*30 + (-50) = 40 degrees at -30 dBm and
# 190 - 60 - 50 = 80 degrees at -24 dBm. Upper product: 20 - 2*(-50) + 30 = 150 degrees, then
# 40 + 100 + 30 = 170 degrees. The lower product turns by 40 degrees, the upper by 20.
# Taking the reference with the tones swapped would give -130 degrees for the lower product.
[rotating]
m30_amplitude_v = [2e-5, 0.08, 0.08, 3e-5]
m30_phase_deg = [150.0, 30.0, -50.0, 20.0]
m24_amplitude_v = [1.6e-4, 0.16, 0.16, 2.4e-4]
m24_phase_deg = [190.0, 30.0, -50.0, 40.0]
phases_m30 = [40.0, 150.0]
phases_m24 = [80.0, 170.0]
shift_deg = 40.0

# A turn across 180 degrees must wrap: the upper product goes from 170 to -170 degrees, 20 degrees,
# while the lower one turns by 10.
[wrapping]
m30_amplitude_v = [2e-5, 0.08, 0.08, 3e-5]
m30_phase_deg = [150.0, 30.0, -50.0, 40.0]
m24_amplitude_v = [1.6e-4, 0.16, 0.16, 2.4e-4]
m24_phase_deg = [160.0, 30.0, -50.0, 60.0]
phases_m30 = [40.0, 170.0]
phases_m24 = [50.0, -170.0]
shift_deg = 20.0

# y = x + x^3 - 1200 x^5 per stage. IM3 is 3/4 a3 A^3 + 25/8 a5 A^5: +0.375 uV at -30 dBm
# (A = 10 mV) and -6 uV at -24 dBm (A = 20 mV), so both products flip from 0 to 180 degrees.
[flipping]
seed = 6
stages = [[0.0, 1.0, 0.0, 1.0, 0.0, -1200.0]]
phases_m30 = [0.0, 0.0]
phases_m24 = [180.0, 180.0]
shift_deg = 180.0

# A compressive cubic keeps both products at 180 degrees.
[compressive]
seed = 7
stages = [[0.0, 4.0, 0.0, -25.0]]
phases_m30 = [180.0, 180.0]
phases_m24 = [180.0, 180.0]
shift_deg = 0.0
