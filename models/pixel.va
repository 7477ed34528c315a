// ----------------------------------------------------------------------
// pixel.va  -  bench pixel: column current sink with compliance
// ----------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module pixel(col, ctlp, ctlm);
    inout col;
    input ctlp, ctlm;
    electrical col, ctlp, ctlm;

    parameter real scale = 1e-6  from (0:inf);   // sunk current per volt of control, 1 uA per V
    parameter real gout  = 1e-9  from [0:inf);   // output conductance
    parameter real vknee = 0.04  from (0:inf);   // compliance knee, full current above 0.3 V
    parameter real ccol  = 1e-12 from [0:inf);   // column capacitance

    real vcol, compliance;

    analog begin
        vcol = V(col);

        // current falls to zero as the column nears ground
        if (vcol > 0)
            compliance = 1 - exp(-vcol / vknee);
        else
            compliance = 0;

        I(col) <+ (scale * V(ctlp, ctlm) + gout * vcol) * compliance;
        I(col) <+ ddt(ccol * vcol);
    end
endmodule
