# Worst-case picking
#
# Tone levels in dBV at 2.2, 2.3, 2.4 and 2.5 GHz for -30 and -24 dBm per tone. The lower IM3
# product is the larger one as written, and the tests also feed every case mirrored in frequency
# and with the two powers in either order. IIP3 = P_in + (weaker tone - worse product) / 2.

[[case]]
name = "worse power second"
m30 = [-80.0, -20.0, -20.5, -90.0]
m24 = [-61.0, -14.0, -14.5, -71.0]
# -30 + 59.5/2 = -0.25 and -24 + 46.5/2 = -0.75
iip3_dbm = -0.75
slope = 3.166667
product_slopes = [3.166667, 3.166667]

[[case]]
name = "worse power first"
m30 = [-79.0, -20.0, -20.5, -89.0]
m24 = [-62.0, -14.0, -14.5, -72.0]
# -30 + 58.5/2 = -0.75 and -24 + 47.5/2 = -0.25
iip3_dbm = -0.75
slope = 2.833333
product_slopes = [2.833333, 2.833333]

[[case]]
name = "products cross"
m30 = [-80.0, -20.0, -20.0, -82.0]
m24 = [-63.0, -14.0, -14.0, -61.5]
# worse product -80 then -61.5, so -30 + 60/2 = 0 and -24 + 47.5/2 = -0.25
iip3_dbm = -0.25
slope = 3.083333
product_slopes = [2.833333, 3.416667]

[[case]]
name = "one product too steep"
m30 = [-80.0, -20.0, -20.0, -90.0]
m24 = [-62.0, -14.0, -14.0, -66.0]
# worse product slope 18/6 = 3 passes, the other product's 24/6 = 4 must fail
error = "4.000"
