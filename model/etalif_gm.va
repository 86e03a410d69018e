`include "constants.vams"
`include "disciplines.vams"

module etalif_gm(inp, inn, outp, outn, ref);
    inout inp, inn, outp, outn, ref;
    electrical inp, inn, outp, outn, ref;

    parameter real gm = 100e-6 from (0:inf);    // small-signal transconductance (S)
    parameter real g3 = 0;                      // third-order coefficient (A/V^3)
    parameter real gout = 0 from [0:inf);       // differential output conductance (S)
    parameter real cin = 0 from [0:inf);        // input capacitance per side (F)
    parameter real cout = 0 from [0:inf);       // output capacitance per side (F)
    parameter real eps = 1 from [0:inf);        // excess-noise factor
    // The cell's own common-mode loop holds its outputs at vcm. The model holds their mean at
    // ref through gcm, which no differential signal sees.
    parameter real gcm = 1e-3 from (0:inf);

    real vin, vcm;

    analog begin
        vin = V(inp, inn);
        vcm = (V(outp, ref) + V(outn, ref)) / 2;

        // transconductance, positive input drives current out of outp
        I(outp, outn) <+ -(gm * vin + g3 * vin * vin * vin);
        I(outp, outn) <+ gout * V(outp, outn);
        I(outp, outn) <+ white_noise(4 * `P_K * $temperature * eps * gm, "output");

        // common-mode hold
        I(outp, ref) <+ gcm * vcm;
        I(outn, ref) <+ gcm * vcm;

        // capacitances
        I(inp, ref) <+ ddt(cin * V(inp, ref));
        I(inn, ref) <+ ddt(cin * V(inn, ref));
        I(outp, ref) <+ ddt(cout * V(outp, ref));
        I(outn, ref) <+ ddt(cout * V(outn, ref));
    end
endmodule
