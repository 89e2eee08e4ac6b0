`include "constants.vams"
`include "disciplines.vams"

module barrel_trim(vdd, vss, vref, vsum, code0, code1, code2, code3, code4, code5, code6, code7,
                   trim_offset0, trim_offset1, trim_offset2, trim_offset3,
                   trim_gain0, trim_gain1, trim_gain2, trim_gain3, out);
    inout vdd, vss, vref, vsum, out;
    inout code0, code1, code2, code3, code4, code5, code6, code7;
    inout trim_offset0, trim_offset1, trim_offset2, trim_offset3;
    inout trim_gain0, trim_gain1, trim_gain2, trim_gain3;
    electrical vdd, vss, vref, vsum, out;
    electrical code0, code1, code2, code3, code4, code5, code6, code7;
    electrical trim_offset0, trim_offset1, trim_offset2, trim_offset3;
    electrical trim_gain0, trim_gain1, trim_gain2, trim_gain3;
    electrical settled, rate;

    // bit currents over vref/rb at g = 8
    parameter real w0 = 2.0 / 255;
    parameter real w1 = 4.0 / 255;
    parameter real w2 = 8.0 / 255;
    parameter real w3 = 16.0 / 255;
    parameter real w4 = 32.0 / 255;
    parameter real w5 = 64.0 / 255;
    parameter real w6 = 128.0 / 255;
    parameter real w7 = 256.0 / 255;

    // gain trim bits over the array current
    parameter real d0 = 0.004;
    parameter real d1 = 0.008;
    parameter real d2 = 0.016;
    parameter real d3 = 0.032;

    // source into sum at o = 8 and offset trim bits, over vref/rb
    parameter real h = 1.0;
    parameter real e0 = 1.0 / 255;
    parameter real e1 = 2.0 / 255;
    parameter real e2 = 4.0 / 255;
    parameter real e3 = 8.0 / 255;

    // output stage; rout stays above zero because out is driven through a
    // conductance, so its ideal default is 1 mohm
    parameter real rf_rb = 1.0 from (0:inf);
    parameter real vos = 0.0;
    parameter real a0 = 1e12 from (0:inf);
    parameter real rout = 1e-3 from (0:inf);
    parameter real fn = 5e6 from (0:inf);
    parameter real zeta = 0.7 from (0:inf);

    // logic threshold width of the code and trim pins
    parameter real vwidth = 10e-3 from (0:inf);

    real half, scale, array, source, net, target, omega;
    real c0, c1, c2, c3, c4, c5, c6, c7;
    real o0, o1, o2, o3, g0, g1, g2, g3;

    analog function real level;
        input pin, threshold, width;
        real pin, threshold, width;
        level = 0.5 * (1 + tanh((pin - threshold) / width));
    endfunction

    analog begin
        half = 0.5 * V(vdd, vss);

        c0 = level(V(code0, vss), half, vwidth);
        c1 = level(V(code1, vss), half, vwidth);
        c2 = level(V(code2, vss), half, vwidth);
        c3 = level(V(code3, vss), half, vwidth);
        c4 = level(V(code4, vss), half, vwidth);
        c5 = level(V(code5, vss), half, vwidth);
        c6 = level(V(code6, vss), half, vwidth);
        c7 = level(V(code7, vss), half, vwidth);
        o0 = level(V(trim_offset0, vss), half, vwidth);
        o1 = level(V(trim_offset1, vss), half, vwidth);
        o2 = level(V(trim_offset2, vss), half, vwidth);
        o3 = level(V(trim_offset3, vss), half, vwidth);
        g0 = level(V(trim_gain0, vss), half, vwidth);
        g1 = level(V(trim_gain1, vss), half, vwidth);
        g2 = level(V(trim_gain2, vss), half, vwidth);
        g3 = level(V(trim_gain3, vss), half, vwidth);

        // net current out of sum, over vref/rb
        array = w0 * c0 + w1 * c1 + w2 * c2 + w3 * c3 + w4 * c4 + w5 * c5 + w6 * c6 + w7 * c7;
        scale = 1 + d0 * g0 + d1 * g1 + d2 * g2 + d3 * (g3 - 1);
        source = h - (e0 * o0 + e1 * o1 + e2 * o2 + e3 * (o3 - 1));
        net = scale * array - source;

        // settled output of the loop with finite gain, solved in closed form
        target = V(vsum, vss) + (vos + rf_rb * V(vref, vss) * net) / (1 + 1 / a0);

        // closed-loop poles, unity gain at dc
        omega = `M_TWO_PI * fn;
        I(rate, vss) <+ V(rate, vss) - ddt(V(settled, vss)) / omega;
        I(settled, vss) <+ V(settled, vss) - target + 2 * zeta * V(rate, vss) + ddt(V(rate, vss)) / omega;

        I(out, vss) <+ (V(out, vss) - V(settled, vss)) / rout;
    end
endmodule
