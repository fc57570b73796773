// =============================================================================
// vcii.va    second-generation voltage conveyor, small-signal model
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module vcii(y, x, z, vref, vss);
    inout y, x, z, vref, vss;
    electrical y, x, z, vref, vss;
    electrical yflux, mirror, follower, zi, zflux;

    // Port Y
    parameter real vy      = 0.3      from (0:inf);
    parameter real ry      = 20       from (0:inf);
    parameter real ly      = 25e-9    from (0:inf);

    // Current transfer Y to X
    parameter real beta    = 1.0;
    parameter real fbeta   = 100e6    from (0:inf);

    // Port X, gain resistor included
    parameter real rx      = 8e3      from (0:inf);
    parameter real cx      = 0.3e-12  from [0:inf);

    // Voltage transfer X to Z
    parameter real alpha   = 1.0;
    parameter real falpha  = 100e6    from (0:inf);

    // Port Z: resistance, then inductance damped by a shunt resistance
    parameter real vz      = 0.3;
    parameter real rz      = 10       from (0:inf);
    parameter real lz      = 100e-9   from (0:inf);
    parameter real rzp     = 100      from (0:inf);

    // Input noise: series voltage and shunt current at Y, each white and flicker
    parameter real en      = 0        from [0:inf);
    parameter real kfe     = 0        from [0:inf);
    parameter real inw     = 0        from [0:inf);
    parameter real kf      = 0        from [0:inf);

    // Inductor currents and transfers are carried on inner nodes as volts
    // across rs, so that microampere pulses stay far above the voltage
    // tolerance. Only node voltages are differentiated, because OpenVAF
    // gave wrong AC results with ddt of a branch current beside other ddt
    // terms.
    localparam real rs = 1e3;

    real iy, vth;

    analog begin
        iy = V(yflux, vss) / rs;

        // Y: rest level behind R and L, with the series noise voltage
        I(y, vss) <+ iy;
        I(yflux, vss) <+ (ly * ddt(V(yflux, vss)) / rs + ry * iy - V(y, vss) + vy) / rs;
        I(yflux, vss) <+ white_noise(en * en / (rs * rs), "en")
                         + flicker_noise(kfe / (rs * rs), 1.0, "en_flicker");
        I(y, vss) <+ white_noise(inw * inw, "in") + flicker_noise(kf, 1.0, "in_flicker");

        // Current drawn out of Y is pushed into X
        I(mirror, vss) <+ (V(mirror, vss) + ddt(V(mirror, vss)) / (`M_TWO_PI * fbeta)) / rs + beta * iy;
        I(x, vref) <+ V(x, vref) / rx + cx * ddt(V(x, vref)) - V(mirror, vss) / rs;

        // Z copies X
        I(follower, vss) <+ (V(follower, vss) + ddt(V(follower, vss)) / (`M_TWO_PI * falpha)
                             - alpha * V(x, vref)) / rs;
        vth = vz + V(follower, vss);
        I(z, zi) <+ V(z, zi) / rz;
        I(zi, vss) <+ (V(zi, vss) - vth) / rzp + V(zflux, vss) / rs;
        I(zflux, vss) <+ (lz * ddt(V(zflux, vss)) / rs - V(zi, vss) + vth) / rs;
    end
endmodule
