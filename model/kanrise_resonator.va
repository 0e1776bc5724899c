`include "constants.vams"
`include "disciplines.vams"

module kanrise_resonator(tp, tn, a, out);
  inout tp, tn;
  input a;
  output out;
  electrical tp, tn, a, out;
  electrical coil;

  // tank, differential between tp and tn
  parameter real l = 1.5e-9 from (0:inf);
  parameter real cg = 1e-12 from (0:inf);
  parameter real cd = 1e-12 from (0:inf);
  parameter real rt = 300 from (0:inf);
  parameter real rd = 1e3 from (0:inf);

  // pair and tail
  parameter real it = 3e-3 from (0:inf);
  parameter real gm = 20e-3 from [0:inf);
  parameter real ck = 1e-15 from [0:inf);

  // switch drive and antenna coupling
  parameter real vdd = 1.2 from (0:inf);
  parameter real cc = 0.125e-12 from (0:inf);
  parameter real ra = 100 from (0:inf);

  real v, x, on, off;

  analog begin
    v = V(tp, tn);

    // smooth enable, SW2 and SW1 both switched by a
    x = min(max(V(a) / vdd, 0.0), 1.0);
    on = x * x * (3.0 - 2.0 * x);
    off = 1.0 - on;

    // growth and decay capacitance, the pair's inversion charge only while on
    I(tp, tn) <+ ddt((cd + (cg - cd) * on) * v);

    I(tp, tn) <+ v / rt;
    I(tp, tn) <+ -on * (it / 2) * tanh(gm * v / it);
    I(tp, tn) <+ off * v / rd;

    // kick, a capacitor from the enable
    I(tp, tn) <+ -ck * ddt(V(a));

    // coil, its current carried as the voltage of an internal node
    I(tp, tn) <+ V(coil);
    I(coil) <+ ddt(l * V(coil)) - v;

    // antenna, fed through the coupling capacitance, no load on the tank
    I(out) <+ V(out) / ra + ddt(cc * (V(out) - v));
  end
endmodule
