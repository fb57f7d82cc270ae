// rx_channel as equations: gain against code and frequency, input noise, output clipping
//
//   i_in   = s c_in v_cin,  v_cin = v(in) - v(vref) + e_n
//   v_lna  = -i_in / (s c_f) * (s/w_lna_low) / (1 + s/w_lna_low)
//   v_band = v_lna / (1 + s/w_lna_high)
//   v_tgc  = g_code(k) v_band / (1 + s/w_tgc)
//   x      = g_buf v_tgc / v_sw
//   v(out) = v_mid + v_sw x / (1 + x^(2 n_clip))^(1/(2 n_clip)), through r_out
//
// The LNA's virtual ground is held at vref exactly, so the sensor's C0 and c_in divide the
// signal as they do on transistors. The LNA inverts; the TGC and the buffer do not.
// The limiter has slope 1 at x = 0 and tends to +/-1; n_clip sets its knee. With n_clip = 1
// it is x / sqrt(1 + x^2), and it nears a hard clip at v_mid +/- v_sw as n_clip grows, while
// the output within the swing stays linear up to the knee.

`include "constants.vams"
`include "disciplines.vams"

module rx_channel(in, out, vref, code0, code1, code2, vdd, vss);
    inout in, out, vref, code0, code1, code2, vdd, vss;
    electrical in, out, vref, code0, code1, code2, vdd, vss;

    // internal nodes, each in volts
    electrical noise, cin, lna, band, tgc;

    // lna
    parameter real c_in = 8.0e-12 from (0:inf);         // input capacitor with the pin's wiring, F
    parameter real c_f = 0.317e-12 from (0:inf);        // feedback capacitor, F
    parameter real r_in = 12.5e6 from (0:inf);          // input bias resistor, in to vref, Ohm
    parameter real f_lna_low = 0.25e6 from (0:inf);     // high-pass corner, Rfb Cf, Hz
    parameter real f_lna_high = 90e6 from (0:inf);      // closed-loop pole, Hz

    // tgc: gain at each code, V/V, and its pole
    parameter real g_code0 = 1.95 from (0:inf);
    parameter real g_code1 = 2.45 from (0:inf);
    parameter real g_code2 = 3.10 from (0:inf);
    parameter real g_code3 = 3.90 from (0:inf);
    parameter real g_code4 = 4.90 from (0:inf);
    parameter real g_code5 = 6.20 from (0:inf);
    parameter real g_code6 = 7.80 from (0:inf);
    parameter real g_code7 = 9.80 from (0:inf);
    parameter real f_tgc = 35e6 from (0:inf);           // Hz

    // buffer and output
    parameter real g_buf = 0.978 from (0:inf);          // V/V
    parameter real v_mid = 0.45;                        // output level with no signal, V
    parameter real v_sw = 0.35 from (0:inf);            // clipping swing about v_mid, V
    parameter real n_clip = 4 from [1:inf);             // sharpness of the clipping knee
    parameter real r_out = 160 from (0:inf);            // output resistance, Ohm

    // input-referred noise: white density and 1/f corner
    parameter real e_n = 5.0e-9 from [0:inf);           // V/rtHz
    parameter real f_corner = 0.1e6 from [0:inf);       // Hz

    // code pins: threshold at vdd/2, width of the smooth step
    parameter real v_code_width = 0.05 from (0:inf);    // V

    real w_lna_low, w_lna_high, w_tgc;
    real bit0, bit1, bit2, g_code, x;

    analog begin
        w_lna_low = 2 * `M_PI * f_lna_low;
        w_lna_high = 2 * `M_PI * f_lna_high;
        w_tgc = 2 * `M_PI * f_tgc;

        // code pins through a smooth threshold at vdd/2
        bit0 = 0.5 * (1 + tanh((V(code0, vss) - V(vdd, vss) / 2) / v_code_width));
        bit1 = 0.5 * (1 + tanh((V(code1, vss) - V(vdd, vss) / 2) / v_code_width));
        bit2 = 0.5 * (1 + tanh((V(code2, vss) - V(vdd, vss) / 2) / v_code_width));
        g_code = (1 - bit2) * (1 - bit1) * (1 - bit0) * g_code0
               + (1 - bit2) * (1 - bit1) * bit0 * g_code1
               + (1 - bit2) * bit1 * (1 - bit0) * g_code2
               + (1 - bit2) * bit1 * bit0 * g_code3
               + bit2 * (1 - bit1) * (1 - bit0) * g_code4
               + bit2 * (1 - bit1) * bit0 * g_code5
               + bit2 * bit1 * (1 - bit0) * g_code6
               + bit2 * bit1 * bit0 * g_code7;

        // input noise e_n: V(noise) has density e_n^2 (1 + f_corner/f)
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(e_n * e_n, "e_n");
        I(noise) <+ flicker_noise(e_n * e_n * f_corner, 1, "e_n_flicker");

        // voltage across c_in, whose far plate is the virtual ground at vref. ngspice's .noise
        // reads zero from a noise node that reaches a ddt directly, so e_n passes through
        // this node first.
        I(cin) <+ V(cin) - V(in, vref) - V(noise);

        // input: c_in into the virtual ground, r_in for the DC level
        I(in, vref) <+ c_in * ddt(V(cin));
        I(in, vref) <+ V(in, vref) / r_in;

        // lna: v_lna (1 + s/w_lna_low) = -i_in / (c_f w_lna_low)
        I(lna) <+ V(lna) + c_in * ddt(V(cin)) / (c_f * w_lna_low);
        I(lna) <+ ddt(V(lna)) / w_lna_low;

        // lna closed-loop pole
        I(band) <+ V(band) - V(lna) + ddt(V(band)) / w_lna_high;

        // tgc
        I(tgc) <+ V(tgc) - g_code * V(band) + ddt(V(tgc)) / w_tgc;

        // buffer: limiter about v_mid with a knee of sharpness n_clip, into the pin through r_out.
        // x^(2 n_clip) is written pow(x * x, n_clip), smooth and even in x.
        x = g_buf * V(tgc) / v_sw;
        I(out, vss) <+ (V(out, vss) - v_mid - v_sw * x / pow(1 + pow(x * x, n_clip), 0.5 / n_clip)) / r_out;
    end
endmodule
