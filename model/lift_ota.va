`include "disciplines.vams"
`include "constants.vams"

module lift_ota_va(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical pair, second;

    // input
    parameter real vos = 0 from [-0.1:0.1];
    parameter real cin = 10e-15 from [0:inf);
    parameter real ibias = 0 from [-1e-9:1e-9];

    // transconductance and output
    parameter real gm = 100e-6 from (0:inf);
    parameter real rout = 10e6 from (0:inf);
    parameter real vout0 = 0.6;
    parameter real cout = 50e-15 from [0:inf);

    // pole-zero pair and non-dominant pole
    parameter real fz = 20e6 from (0:inf);
    parameter real fp = 20e6 from (0:inf);
    parameter real f2 = 300e6 from (0:inf);

    // output current limits, both positive
    parameter real isource = 30e-6 from (0:inf);
    parameter real isink = 30e-6 from (0:inf);

    // swing: the output conductance doubles at vdd - headroom_top and at
    // vss + headroom_bottom and grows e-fold every vsoft beyond, which sets
    // the gain's fall near either end
    parameter real headroom_top = 0.2 from (0:inf);
    parameter real headroom_bottom = 0.2 from (0:inf);
    parameter real vsoft = 0.05 from (0:inf);

    // The rails clamp the output through 10 mS with a 10 mV knee. This
    // holds a saturated output 4 to 11 mV inside the supply for current
    // limits of 50 to 30 uA, and draws about 1 fA with the output 0.25 V
    // from a rail.
    parameter real grail = 10e-3 from (0:inf);
    parameter real vrail = 10e-3 from (0:inf);

    real vid, drive, iout, vtop, vbottom;

    // exp, continued as a straight line above x = 20 to keep the solver's
    // early iterations finite
    analog function real bounded_exp;
        input x;
        real x;
        begin
            if (x < 20)
                bounded_exp = exp(x);
            else
                bounded_exp = exp(20) * (1 + x - 20);
        end
    endfunction

    // ln(1 + exp(x)), without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        vid = V(inp, inn) + vos;

        // pair: H(s) = (1 + s/wz) / (1 + s/wp), split into a direct part and a lag
        I(pair) <+ gm * (V(pair) - vid);
        I(pair) <+ ddt(gm * V(pair)) / (`M_TWO_PI * fp);
        I(second) <+ gm * (V(second) - (fp / fz * vid + (1 - fp / fz) * V(pair)));
        I(second) <+ ddt(gm * V(second)) / (`M_TWO_PI * f2);

        // tanh keeps the slope gm at zero and bends into each limit
        drive = gm * V(second);
        if (drive >= 0)
            iout = isource * tanh(drive / isource);
        else
            iout = isink * tanh(drive / isink);

        vtop = V(vdd, vss) - headroom_top;
        vbottom = headroom_bottom;
        I(out, vss) <+ -iout;
        I(out, vss) <+ (V(out, vss) - vout0) / rout;
        I(out, vss) <+ vsoft / rout * (bounded_exp((V(out, vss) - vtop) / vsoft) - bounded_exp((vout0 - vtop) / vsoft));
        I(out, vss) <+ -vsoft / rout * (bounded_exp((vbottom - V(out, vss)) / vsoft) - bounded_exp((vbottom - vout0) / vsoft));
        I(out, vss) <+ grail * vrail * (softplus(V(out, vdd) / vrail) - softplus(-V(out, vss) / vrail));
        I(out, vss) <+ ddt(cout * V(out, vss));

        I(inp, vss) <+ ibias + ddt(cin * V(inp, vss));
        I(inn, vss) <+ ibias + ddt(cin * V(inn, vss));
    end
endmodule
