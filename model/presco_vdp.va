// =============================================================================
// presco_vdp.va   Van der Pol model of the PRESCO OTA-C core
// =============================================================================
// Voltages about VREFF (port ref). u = V1 - V2.
//   C1 dV1/dt - C12 dV2/dt = -G V1 + Gh u (1 - (u / 2vL)^2)
//   C2 dV2/dt - C21 dV1/dt =  G u
// f0 = G / (2 pi sqrt(C1 C2 - C12 C21)). Continuous time only: the deck measures f.
`include "disciplines.vams"

module presco_vdp(v1, v2, ref);
  inout v1, v2, ref;
  electrical v1, v2, ref;

  // lin A and lin B transconductance
  parameter real g  = 20e-6  from (0:inf);
  // limiter small-signal transconductance
  parameter real gh = 49e-6  from [0:inf);
  // limiter linear range: its current peaks at u = 2 vL / sqrt(3)
  parameter real vl = 60e-3  from (0:inf);
  // large-signal capacitance at V1 and V2
  parameter real c1 = 3e-12  from (0:inf);
  parameter real c2 = 3e-12  from (0:inf);
  // transfer capacitances, Im(Y12) / omega and Im(Y21) / omega of the core: the limiter's
  // excess phase puts most of c12 at V1, driven by V2; zero leaves the equations above
  parameter real c12 = 0.0 from (-inf:inf);
  parameter real c21 = 0.0 from (-inf:inf);

  real u;

  analog begin
    u = V(v1, ref) - V(v2, ref);
    // node V1: its capacitor, lin A (-G V1) and the limiter
    I(v1, ref) <+ c1 * ddt(V(v1, ref)) - c12 * ddt(V(v2, ref)) + g * V(v1, ref)
                  - gh * u * (1.0 - (u / (2.0 * vl)) * (u / (2.0 * vl)));
    // node V2: its capacitor and lin B (G u)
    I(v2, ref) <+ c2 * ddt(V(v2, ref)) - c21 * ddt(V(v1, ref)) - g * u;
  end
endmodule
