`include "constants.vams"
`include "disciplines.vams"

module envelope_detector(vdd, vdd_det, vss, rf_in, env, env_ref);
    inout vdd, vdd_det, vss, rf_in, env, env_ref;
    electrical vdd, vdd_det, vss, rf_in, env, env_ref;
    electrical detect, gate_bias, replica;

    // levels at 27 C and the middle of the supply range
    // Each level moves with the temperature by tc1 per kelvin and tc2 per
    // kelvin squared, and with the supply by its supply coefficient per volt.
    // The currents take relative coefficients, the voltages absolute ones.
    parameter real supply_middle = 1.575 from (0:inf);
    parameter real detector_current = 440e-9 from (0:inf);
    parameter real detector_tc1 = 0.0;
    parameter real detector_tc2 = 0.0;
    parameter real detector_supply = 0.0;
    parameter real total_current = 700e-9 from (0:inf);
    parameter real total_tc1 = 0.0;
    parameter real total_tc2 = 0.0;
    parameter real total_supply = 0.0;
    parameter real gate_level = 0.75 from (0:inf);
    parameter real gate_tc1 = 0.0;
    parameter real gate_tc2 = 0.0;
    parameter real gate_supply = 0.0;
    parameter real env_level = 0.31 from (0:inf);
    parameter real env_tc1 = 0.0;
    parameter real env_tc2 = 0.0;
    parameter real env_supply = 0.0;

    // follower
    parameter real slope = 1.6 from (1:inf);
    parameter real slope_tc1 = 0.0;
    parameter real detect_cap = 3.5e-12 from (0:inf);
    parameter real gate_cap = 0.1e-12 from [0:inf);

    // passive parts
    parameter real bias_resistance = 0.73e6 from (0:inf);
    parameter real post_resistance = 11e3 from (0:inf);
    parameter real post_cap = 0.4e-12 from [0:inf);
    parameter real replica_resistance = 1e6 from (0:inf);
    parameter real replica_cap = 4.1e-12 from [0:inf);

    real warmer, supply, thermal, detector, bias, gate_dc, env_dc, scale;

    analog begin
        warmer = $temperature - `P_CELSIUS0 - 27.0;
        supply = V(vdd, vss) - supply_middle;
        thermal = $vt;

        detector = detector_current * (1 + detector_tc1 * warmer + detector_tc2 * warmer * warmer)
                   * (1 + detector_supply * supply);
        bias = total_current * (1 + total_tc1 * warmer + total_tc2 * warmer * warmer)
               * (1 + total_supply * supply) - detector;
        gate_dc = gate_level + gate_tc1 * warmer + gate_tc2 * warmer * warmer + gate_supply * supply;
        env_dc = env_level + env_tc1 * warmer + env_tc2 * warmer * warmer + env_supply * supply;
        scale = slope * (1 + slope_tc1 * warmer) * thermal;

        // M1 in weak inversion, body on its source
        // The current is the sink's wherever the gate sits gate_dc - env_dc
        // above the detector node, so the exponential sets the envelope and
        // gm = I / (n UT). The drain factor keeps a dead supply finite.
        I(vdd_det, detect) <+ detector * limexp((V(rf_in, detect) - (gate_dc - env_dc)) / scale)
                              * (1 - limexp(-V(vdd_det, detect) / thermal));

        // M2 and CF on the detector node
        I(detect, vss) <+ detector * (1 - limexp(-V(detect, vss) / thermal));
        I(detect, vss) <+ detect_cap * ddt(V(detect, vss));

        // RP and CP to env
        I(detect, env) <+ V(detect, env) / post_resistance;
        I(env, vss) <+ post_cap * ddt(V(env, vss));

        // gate bias through RB, and the gate's capacitance
        V(gate_bias, vss) <+ gate_dc;
        I(gate_bias, rf_in) <+ V(gate_bias, rf_in) / bias_resistance;
        I(rf_in, vss) <+ gate_cap * ddt(V(rf_in, vss));

        // replica behind its output resistance, and CR
        V(replica, vss) <+ env_dc;
        I(replica, env_ref) <+ V(replica, env_ref) / replica_resistance;
        I(env_ref, vss) <+ replica_cap * ddt(V(env_ref, vss));

        // bias generator and replica supply current
        I(vdd, vss) <+ bias * (1 - limexp(-V(vdd, vss) / thermal));
    end
endmodule
