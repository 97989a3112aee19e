// Jarnic LNA from RFIN to RFOUT: small signal about the operating point, with a cubic term and input-referred noise
`include "disciplines.vams"
`include "constants.vams"

module jarnic_lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical slow, match, noise, drive, inner, outer;

    // input admittance with RFOUT shorted, less the feedback capacitance
    parameter real gin_s = 20m from (0:inf);
    parameter real gin_pole_hz = 2G from (0:inf);
    parameter real gin_zero_hz = 1 from (0:inf);
    parameter real cin_f = 1p from [0:inf);

    // feedback capacitance from RFOUT to RFIN (y12)
    parameter real cfb_f = 0 from [0:inf);

    // transfer admittance y21 at low frequency and its two poles
    parameter real gm_s = 0.1 from (-inf:inf) exclude 0;
    parameter real pole_hz = 3G from (0:inf);
    parameter real pole2_hz = 30G from (0:inf);

    // output admittance with RFIN shorted
    parameter real rout_ohm = 1k from (0:inf);
    parameter real cout_f = 0.2p from [0:inf);

    // cubic of the drive, y = x + a3_over_a1 x^3 with x = V(rfin)
    parameter real a3_over_a1 = 0 from (-inf:inf);

    // input-referred noise: uncorrelated voltage, current, and the current's share in the voltage
    parameter real en_v2_hz = 0 from [0:inf);
    parameter real in_a2_hz = 0 from [0:inf);
    parameter real zcor_ohm = 0 from (-inf:inf);

    real x;

    analog begin
        // Internal nodes are 1 ohm branches, so a noise current there in A^2/Hz is a voltage in V^2/Hz.

        // input
        // Rf's coupling capacitor takes the conductance away below gin_zero_hz; a thousandth
        // stays at DC, so that RFIN keeps an operating point behind its block capacitor
        I(slow) <+ V(slow) - V(rfin) + ddt(V(slow)) / (`M_TWO_PI * gin_zero_hz);
        I(match) <+ V(match) - (V(rfin) - 0.999 * V(slow)) + ddt(V(match)) / (`M_TWO_PI * gin_pole_hz);
        I(rfin) <+ gin_s * V(match) + cin_f * ddt(V(rfin));
        I(rfin, rfout) <+ cfb_f * ddt(V(rfin, rfout));

        // input noise current, and its correlated share of the drive
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(in_a2_hz, "in");
        I(rfin) <+ V(noise);

        // drive with its cubic and noise voltage
        x = V(rfin);
        I(drive) <+ V(drive) - (x + a3_over_a1 * x * x * x) - zcor_ohm * V(noise);
        I(drive) <+ white_noise(en_v2_hz, "en");

        // band roll-off
        I(inner) <+ V(inner) - V(drive) + ddt(V(inner)) / (`M_TWO_PI * pole_hz);
        I(outer) <+ V(outer) - V(inner) + ddt(V(outer)) / (`M_TWO_PI * pole2_hz);

        // output
        I(rfout) <+ gm_s * V(outer) + V(rfout) / rout_ohm + cout_f * ddt(V(rfout));
    end
endmodule
