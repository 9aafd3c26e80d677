// howler-rx baseband model: the channel seen from the Doppler signal's side
`include "disciplines.vams"
`include "constants.vams"

module howler_bb(vin, nin, ifp, ifn);
    input vin, nin;
    output ifp, ifn;
    electrical vin, nin, ifp, ifn;
    electrical pole;

    // conversion gain, RF envelope on the matched input to the differential IF
    parameter real gain = 10.0 from (0:inf);
    // IF pole
    parameter real fp = 1.5e9 from (0:inf);
    // offset at mid-scale, and the output change of each code bit against code 32
    parameter real v0 = 0.0;
    parameter real w0 = 3e-3;
    parameter real w1 = 6e-3;
    parameter real w2 = 12e-3;
    parameter real w3 = 24e-3;
    parameter real w4 = 48e-3;
    parameter real w5 = 96e-3;
    parameter integer code = 32 from [0:63];
    // output common mode and resistance of each pin
    parameter real vcm = 1.2;
    parameter real rout = 50.0 from (0:inf);

    real vos, vd;

    analog begin
        // bits against mid-scale (bit 5 set, the rest clear)
        vos = v0
            + w0 * ((code % 2) - 0)
            + w1 * (((code / 2) % 2) - 0)
            + w2 * (((code / 4) % 2) - 0)
            + w3 * (((code / 8) % 2) - 0)
            + w4 * (((code / 16) % 2) - 0)
            + w5 * (((code / 32) % 2) - 1);

        // one pole on a 1 ohm node
        I(pole) <+ V(pole) - gain * (V(vin) + V(nin));
        I(pole) <+ ddt(V(pole)) / (`M_TWO_PI * fp);

        vd = V(pole) + vos;
        I(ifp) <+ (V(ifp) - (vcm + vd / 2)) / rout;
        I(ifn) <+ (V(ifn) - (vcm - vd / 2)) / rout;
    end
endmodule
