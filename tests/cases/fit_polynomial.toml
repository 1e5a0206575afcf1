# Power series of one device about its operating point
#
# Coefficients cijk are in A/V^(i+j+k) on u^i w^j z^k, with u, w and z the offsets of vgs, vds and vbs
# in volts, as model/lna.va sums them. Every term is nonzero, and each term of second order and up
# adds about 10 to 200 uA at the corner of the box, so a factor of 2 or a flipped sign on any one
# coefficient is many orders of magnitude outside the tolerance.

half_widths_v = [0.05, 0.1, 0.02]

# Agreement asked of every coefficient, relative to itself
tolerance = 1e-6

[coefficients]
c000 = 2.15e-3
c100 = 4.50e-2
c010 = 1.60e-3
c001 = 8.20e-3
c200 = -5.20e-2
c110 = -5.56e-3
c101 = -8.06e-2
c020 = -9.89e-3
c011 = -2.40e-2
c002 = 4.61e-1
c300 = 9.20e-1
c210 = -5.57e-2
c201 = -1.68e0
c120 = 3.63e-2
c111 = -2.79e-1
c102 = 6.24e0
c030 = -1.40e-1
c021 = 2.47e-1
c012 = -4.67e0
c003 = -3.68e0
c400 = -4.60e0
c310 = 5.09e0
c301 = 7.09e0
c220 = -2.46e0
c211 = -3.15e0
c202 = 3.58e1
c130 = 7.56e-1
c121 = 6.18e0
c112 = 6.70e0
c103 = -1.10e2
c040 = 1.60e0
c031 = -4.08e0
c022 = 3.04e0
c013 = 1.78e2
c004 = 3.80e2
c500 = -4.52e1
c410 = 2.50e1
c401 = -2.39e2
c320 = -1.28e1
c311 = -4.28e2
c302 = -1.97e3
c230 = 9.98e0
c221 = 2.68e2
c212 = -5.62e2
c203 = 1.63e3
c140 = -6.60e0
c131 = -5.02e1
c122 = 1.96e2
c113 = 1.63e3
c104 = 1.85e4
c050 = -4.63e0
c041 = -8.62e1
c032 = 4.68e1
c023 = 8.09e2
c014 = 6.59e3
c005 = 6.45e3

# Drain current with a knee at the operating point: flat below, rising by slope_a per half-width of
# vgs above, and a small linear vds term. Its best fifth-order fit on the grid misses by about 6 %
# of the span.
[knee]
c000 = 2.0e-3
slope_a = 4.0e-3
c010 = 1.0e-3
