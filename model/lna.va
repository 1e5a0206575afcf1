// Power-series MOSFET of the LNA model

`include "disciplines.vams"

module lna_fet(d, g, s, b);
  inout d, g, s, b;
  electrical d, g, s, b;

  // Operating point of the fit
  parameter real vgs0 = 0;
  parameter real vds0 = 0;
  parameter real vbs0 = 0;

  // Drain current series, cijk in A/V^(i+j+k) on u^i w^j z^k
  parameter real c000 = 0;
  parameter real c100 = 0;
  parameter real c010 = 0;
  parameter real c001 = 0;
  parameter real c200 = 0;
  parameter real c110 = 0;
  parameter real c101 = 0;
  parameter real c020 = 0;
  parameter real c011 = 0;
  parameter real c002 = 0;
  parameter real c300 = 0;
  parameter real c210 = 0;
  parameter real c201 = 0;
  parameter real c120 = 0;
  parameter real c111 = 0;
  parameter real c102 = 0;
  parameter real c030 = 0;
  parameter real c021 = 0;
  parameter real c012 = 0;
  parameter real c003 = 0;
  parameter real c400 = 0;
  parameter real c310 = 0;
  parameter real c301 = 0;
  parameter real c220 = 0;
  parameter real c211 = 0;
  parameter real c202 = 0;
  parameter real c130 = 0;
  parameter real c121 = 0;
  parameter real c112 = 0;
  parameter real c103 = 0;
  parameter real c040 = 0;
  parameter real c031 = 0;
  parameter real c022 = 0;
  parameter real c013 = 0;
  parameter real c004 = 0;
  parameter real c500 = 0;
  parameter real c410 = 0;
  parameter real c401 = 0;
  parameter real c320 = 0;
  parameter real c311 = 0;
  parameter real c302 = 0;
  parameter real c230 = 0;
  parameter real c221 = 0;
  parameter real c212 = 0;
  parameter real c203 = 0;
  parameter real c140 = 0;
  parameter real c131 = 0;
  parameter real c122 = 0;
  parameter real c113 = 0;
  parameter real c104 = 0;
  parameter real c050 = 0;
  parameter real c041 = 0;
  parameter real c032 = 0;
  parameter real c023 = 0;
  parameter real c014 = 0;
  parameter real c005 = 0;

  // Capacitance matrix, cxy = dQx/dVyb at the operating point
  parameter real cgg = 0, cgd = 0, cgs = 0;
  parameter real cdg = 0, cdd = 0, cds = 0;
  parameter real csg = 0, csd = 0, css = 0;

  real u, w, z, ids;

  analog begin
    // Offsets from the operating point
    u = V(g, s) - vgs0;
    w = V(d, s) - vds0;
    z = V(b, s) - vbs0;

    // Drain current to fifth order
    ids = c000
      // first order
      + c100*u + c010*w + c001*z
      // second order
      + c200*u*u + c110*u*w + c101*u*z + c020*w*w
      + c011*w*z + c002*z*z
      // third order
      + c300*u*u*u + c210*u*u*w + c201*u*u*z + c120*u*w*w
      + c111*u*w*z + c102*u*z*z + c030*w*w*w + c021*w*w*z
      + c012*w*z*z + c003*z*z*z
      // fourth order
      + c400*u*u*u*u + c310*u*u*u*w + c301*u*u*u*z + c220*u*u*w*w
      + c211*u*u*w*z + c202*u*u*z*z + c130*u*w*w*w + c121*u*w*w*z
      + c112*u*w*z*z + c103*u*z*z*z + c040*w*w*w*w + c031*w*w*w*z
      + c022*w*w*z*z + c013*w*z*z*z + c004*z*z*z*z
      // fifth order
      + c500*u*u*u*u*u + c410*u*u*u*u*w + c401*u*u*u*u*z + c320*u*u*u*w*w
      + c311*u*u*u*w*z + c302*u*u*u*z*z + c230*u*u*w*w*w + c221*u*u*w*w*z
      + c212*u*u*w*z*z + c203*u*u*z*z*z + c140*u*w*w*w*w + c131*u*w*w*w*z
      + c122*u*w*w*z*z + c113*u*w*z*z*z + c104*u*z*z*z*z + c050*w*w*w*w*w
      + c041*w*w*w*w*z + c032*w*w*w*z*z + c023*w*w*z*z*z + c014*w*z*z*z*z
      + c005*z*z*z*z*z;
    I(d, s) <+ ids;

    // Gate, drain and source charges against the bulk
    I(g, b) <+ ddt(cgg*V(g, b) + cgd*V(d, b) + cgs*V(s, b));
    I(d, b) <+ ddt(cdg*V(g, b) + cdd*V(d, b) + cds*V(s, b));
    I(s, b) <+ ddt(csg*V(g, b) + csd*V(d, b) + css*V(s, b));
  end
endmodule
