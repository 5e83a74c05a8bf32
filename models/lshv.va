`include "constants.vams"
`include "disciplines.vams"

module lshv_va(vdd, vss, vddl, pd_lv, pd);
    inout vdd, vss, vddl, pd_lv, pd;
    electrical vdd, vss, vddl, pd_lv, pd;
    electrical state;

    // delays from pd_lv through vddl / 2 to pd through vdd / 2
    parameter real delay_rise = 1e-9 from (0:inf);
    parameter real delay_fall = 1.5e-9 from (0:inf);

    // vddl below which the detector holds pd high
    parameter real release_level = 1.3 from (0:inf);

    // leakage and bias of the detector, from vdd
    parameter real istatic = 0 from [0:inf);

    real ln2, cs, rs, logic_high, held, target, level;

    analog begin
        ln2 = ln(2.0);
        cs = 1e-12;

        // pd_lv against half of vddl, and the detector's hold
        logic_high = 0.5 * (1 + tanh((V(pd_lv, vss) - V(vddl, vss) / 2) / 0.01));
        held = 0.5 * (1 - tanh((V(vddl, vss) - release_level) / 0.01));
        target = 1 - (1 - held) * (1 - logic_high);

        // one RC on the logic state, which passes 0.5 after ln 2 time constants; the resistor
        // follows the edge's direction and carries no current when settled, so it can switch
        if (target > V(state, vss))
            rs = delay_rise / ln2 / cs;
        else
            rs = delay_fall / ln2 / cs;
        I(state, vss) <+ (V(state, vss) - target) / rs + ddt(cs * V(state, vss));

        // pd swings rail to rail and passes vdd / 2 as the state passes 0.5
        level = 0.5 * (1 + tanh((V(state, vss) - 0.5) / 0.02));
        V(pd, vss) <+ V(vdd, vss) * level;

        I(vdd, vss) <+ istatic;
    end
endmodule
