// ----------------------------------------------------------------------
// smoothread.va  -  behavioural model of the readout channel
// ----------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module smoothread_va(vdd, vss, vref, pixc, pixn1, pixn2, pixn3, pixn4, pixn5, pixn6, pixn7, pixn8,
                     trim4, trim3, trim2, trim1, trim0, out);
    inout vdd, vss, vref, pixc, pixn1, pixn2, pixn3, pixn4, pixn5, pixn6, pixn7, pixn8;
    inout trim4, trim3, trim2, trim1, trim0, out;
    electrical vdd, vss, vref, pixc, pixn1, pixn2, pixn3, pixn4, pixn5, pixn6, pixn7, pixn8;
    electrical trim4, trim3, trim2, trim1, trim0, out;

    // from block simulations at the corner
    parameter real rf    = 500e3  from (0:inf);    // feedback resistance
    parameter real ratio = 1.0    from (0:inf);    // each mirror unit against the centre input
    parameter real loop  = 1e4    from (0:inf);    // transimpedance loop gain at DC
    parameter real lsb   = 8e-9   from (0:inf);    // trim step at SUM

    // interface
    parameter real vpix  = 0.7    from (0:inf);    // column level held by the input stages
    parameter real rin   = 1e3    from (0:inf);    // input resistance of a held column
    parameter real rout  = 100    from (0:inf);    // buffer output resistance
    parameter real idd   = 89e-6  from [0:inf);    // quiescent supply current

    real centre, neighbours, code, summing, target;

    analog begin
        // pixel currents, taken from the held columns
        centre     = (vpix - V(pixc, vss)) / rin;
        neighbours = (vpix - V(pixn1, vss)) / rin + (vpix - V(pixn2, vss)) / rin
                   + (vpix - V(pixn3, vss)) / rin + (vpix - V(pixn4, vss)) / rin
                   + (vpix - V(pixn5, vss)) / rin + (vpix - V(pixn6, vss)) / rin
                   + (vpix - V(pixn7, vss)) / rin + (vpix - V(pixn8, vss)) / rin;
        I(pixc, vss)  <+ (V(pixc, vss) - vpix) / rin;
        I(pixn1, vss) <+ (V(pixn1, vss) - vpix) / rin;
        I(pixn2, vss) <+ (V(pixn2, vss) - vpix) / rin;
        I(pixn3, vss) <+ (V(pixn3, vss) - vpix) / rin;
        I(pixn4, vss) <+ (V(pixn4, vss) - vpix) / rin;
        I(pixn5, vss) <+ (V(pixn5, vss) - vpix) / rin;
        I(pixn6, vss) <+ (V(pixn6, vss) - vpix) / rin;
        I(pixn7, vss) <+ (V(pixn7, vss) - vpix) / rin;
        I(pixn8, vss) <+ (V(pixn8, vss) - vpix) / rin;

        // offset-binary trim code from the static pins
        code = 16 * (V(trim4, vss) > 0.5 * V(vdd, vss)) + 8 * (V(trim3, vss) > 0.5 * V(vdd, vss))
             + 4 * (V(trim2, vss) > 0.5 * V(vdd, vss)) + 2 * (V(trim1, vss) > 0.5 * V(vdd, vss))
             + (V(trim0, vss) > 0.5 * V(vdd, vss));

        // current pulled out of SUM: neighbours, the mirror's 8 c, and the DAC
        summing = neighbours - 8 * ratio * centre + (code - 15.5) * lsb;

        // transimpedance stage with its finite loop gain, then the buffer
        target = V(vref, vss) + rf * summing * loop / (1 + loop);
        I(out, vss) <+ (V(out, vss) - target) / rout;
        I(vdd, vss) <+ idd;
    end
endmodule
