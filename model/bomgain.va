// parameters and the equations they enter
//   x      = clamp((vsel - vmid) / vstep), vsel = divider V(vc), or vtap while cal is high;
//            the clamp is smooth, with x_sharp its power, at -x_low and +x_high
//   vga1   g1 = k1 (1 + x) / (1 - x) / (1 + eps), eps = eps1_x x + eps1_xx x^2, so eps(0) = 0
//   vga2   g2 = k2 (1 + x) / (1 - x) / (1 + eps), eps = eps2_x x + eps2_xx x^2
//   fga    a_fga, buffer a_buf
//   poles  fp1 = exp(lfp1_0 + lfp1_x x + lfp1_xx x^2), fp2 likewise, fp_fga, fp_buf, one a stage
//   cubic  each stage takes u + h3 u^3 of its input u,
//          h3_1 = h31_0 + h31_x x + h31_l ((1 + x) / (1 - x))^2,
//          h3_2 likewise, h3_fga, h3_buf
//   noise  en1, en2, en3 (V/rtHz, white) at the inputs of vga1, vga2 and the fga
//   offset vos + dac_lsb (code - 128 + rnd / 2) is added to the input, so a code above
//          the right one drives the output high, and the search clears that bit
//   levels vcm_in at vcm, out_cm at the outputs
// gains and poles are the stages' at 2 MHz. Below about 1 MHz vga1's gain differs from
// its 2 MHz gain by up to 15 % at typ, so the model's DC gain is off by as much, while
// vos and dac_lsb are referred to the input at DC.
// the defaults are the typical corner's (make model-params)

`include "constants.vams"
`include "disciplines.vams"

module bomgain_chain(vdd, vss, inp, inn, vcm, outp, outn, vc, cal, b7, b6, b5, b4, b3, b2, b1, b0, rnd);
  inout vdd, vss, inp, inn, vcm, outp, outn, vc, cal, b7, b6, b5, b4, b3, b2, b1, b0, rnd;
  electrical vdd, vss, inp, inn, vcm, outp, outn, vc, cal, b7, b6, b5, b4, b3, b2, b1, b0, rnd;
  electrical s1, s2, s3, s4, z1, z2, z3;

  // gain control
  parameter real divider = 0.5 from (0:1];
  parameter real vmid = 0.274532;
  parameter real vstep = 0.2248 from (0:inf);
  parameter real x_low = 0.584854 from (0:1);
  parameter real x_high = 0.602687 from (0:1);
  parameter real x_sharp = 48 from [2:inf);
  parameter real vtap = 0.400356;

  // stages
  parameter real k1 = 1.96853 from (0:inf);
  parameter real eps1_x = 0.071371;
  parameter real eps1_xx = -0.025173;
  parameter real k2 = 2.03567 from (0:inf);
  parameter real eps2_x = 0.0811689;
  parameter real eps2_xx = 0.289547;
  parameter real a_fga = 3.19558 from (0:inf);
  parameter real a_buf = 0.873092 from (0:inf);

  // poles, ln of Hz
  parameter real lfp1_0 = 18.1381;
  parameter real lfp1_x = -2.04915;
  parameter real lfp1_xx = -1.37269;
  parameter real lfp2_0 = 17.6351;
  parameter real lfp2_x = -1.12799;
  parameter real lfp2_xx = -0.467168;
  parameter real fp_fga = 6.18031e+07 from (0:inf);
  parameter real fp_buf = 5.28925e+07 from (0:inf);

  // cubic terms, 1/V^2
  parameter real h31_0 = 0.26003;
  parameter real h31_x = 1.70634;
  parameter real h31_l = 5.69984;
  parameter real h32_0 = -0.604245;
  parameter real h32_x = -0.26931;
  parameter real h32_l = 7.70831;
  parameter real h3_fga = -2.70404;
  parameter real h3_buf = -0.00664416;

  // noise, offset, DAC and levels
  parameter real en1 = 1.09851e-08 from [0:inf);
  parameter real en2 = 3.60061e-08 from [0:inf);
  parameter real en3 = 1.82477e-08 from [0:inf);
  parameter real vos = 1.29906e-07;
  parameter real dac_lsb = 0.000178895;
  parameter real vcm_in = 0.472692;
  parameter real out_cm = 0.52632;
  parameter real logic_width = 0.02 from (0:inf);

  real half, calibrate, code, round, correction;
  real vsel, linear, limit, x;
  real g1, g2, fp1, fp2, h31, h32;
  real u1, u2, u3, u4;

  analog begin
    // logic levels, thresholded smoothly at vdd / 2
    half = V(vdd, vss) / 2;
    calibrate = 0.5 * (1 + tanh((V(cal, vss) - half) / logic_width));
    round = 0.5 * (1 + tanh((V(rnd, vss) - half) / logic_width));
    code = 128 * 0.5 * (1 + tanh((V(b7, vss) - half) / logic_width))
         + 64 * 0.5 * (1 + tanh((V(b6, vss) - half) / logic_width))
         + 32 * 0.5 * (1 + tanh((V(b5, vss) - half) / logic_width))
         + 16 * 0.5 * (1 + tanh((V(b4, vss) - half) / logic_width))
         + 8 * 0.5 * (1 + tanh((V(b3, vss) - half) / logic_width))
         + 4 * 0.5 * (1 + tanh((V(b2, vss) - half) / logic_width))
         + 2 * 0.5 * (1 + tanh((V(b1, vss) - half) / logic_width))
         + 1 * 0.5 * (1 + tanh((V(b0, vss) - half) / logic_width));
    correction = dac_lsb * (code - 128 + round / 2);

    // x from the divided control voltage or the calibration tap
    vsel = (1 - calibrate) * divider * V(vc, vss) + calibrate * vtap;
    linear = (vsel - vmid) / vstep;
    limit = x_high + (x_high - x_low) / 2 * (tanh(linear / 0.01) - 1);
    x = linear / pow(1 + pow(abs(linear / limit), x_sharp), 1 / x_sharp);

    // stage laws
    g1 = k1 * (1 + x) / (1 - x) / (1 + eps1_x * x + eps1_xx * x * x);
    g2 = k2 * (1 + x) / (1 - x) / (1 + eps2_x * x + eps2_xx * x * x);
    fp1 = exp(lfp1_0 + lfp1_x * x + lfp1_xx * x * x);
    fp2 = exp(lfp2_0 + lfp2_x * x + lfp2_xx * x * x);
    h31 = h31_0 + h31_x * x + h31_l * (1 + x) * (1 + x) / ((1 - x) * (1 - x));
    h32 = h32_0 + h32_x * x + h32_l * (1 + x) * (1 + x) / ((1 - x) * (1 - x));

    // input-referred noise of each stage, a noise current into 1 Ohm
    I(z1) <+ V(z1);
    I(z1) <+ white_noise(en1 * en1, "vga1");
    I(z2) <+ V(z2);
    I(z2) <+ white_noise(en2 * en2, "vga2");
    I(z3) <+ V(z3);
    I(z3) <+ white_noise(en3 * en3, "fga");

    // stages, each output a node with its pole
    u1 = V(inp, inn) + V(z1) + vos + correction;
    I(s1) <+ V(s1) - g1 * (u1 + h31 * u1 * u1 * u1);
    I(s1) <+ ddt(V(s1)) / (2 * `M_PI * fp1);
    u2 = V(s1) + V(z2);
    I(s2) <+ V(s2) - g2 * (u2 + h32 * u2 * u2 * u2);
    I(s2) <+ ddt(V(s2)) / (2 * `M_PI * fp2);
    u3 = V(s2) + V(z3);
    I(s3) <+ V(s3) - a_fga * (u3 + h3_fga * u3 * u3 * u3);
    I(s3) <+ ddt(V(s3)) / (2 * `M_PI * fp_fga);
    u4 = V(s3);
    I(s4) <+ V(s4) - a_buf * (u4 + h3_buf * u4 * u4 * u4);
    I(s4) <+ ddt(V(s4)) / (2 * `M_PI * fp_buf);

    // outputs and the common-mode reference
    V(outp, vss) <+ out_cm + V(s4) / 2;
    V(outn, vss) <+ out_cm - V(s4) / 2;
    V(vcm, vss) <+ vcm_in;
  end
endmodule
