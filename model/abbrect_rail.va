// Rail of abbrect against input power, load, code and coil detuning.

`include "constants.vams"
`include "disciplines.vams"

module abbrect_rail(rail, vss, code);
    inout rail, vss;
    input code;
    electrical rail, vss, code;
    electrical amplitude;

    // SOURCE AND COIL
    parameter real dbm = -8;
    parameter real detune = 0;
    parameter real carrier = 900e6;
    parameter real source_r = 50;
    parameter real coil_h = 284e-9;
    parameter real coil_q = 30;

    // BANK AT CODES 0, 16 AND 31
    // Each half of the bank counts its code in equal units, so C and G are linear in each half.
    parameter real bank_c0 = 33e-15;
    parameter real bank_c16 = 64e-15;
    parameter real bank_c31 = 93e-15;
    parameter real bank_g0 = 0.4e-6;
    parameter real bank_g16 = 2.5e-6;
    parameter real bank_g31 = 4.9e-6;
    parameter real bank_rail = 1.5;        // rail of the fits above
    parameter real bank_c_rail = -0.08;    // relative change a volt of rail
    parameter real bank_g_rail = -0.6;

    // REST OF THE PORT
    parameter real port_c = 28e-15;        // fixed tank, RF shunt and wiring
    parameter real port_g = 0.6e-6;

    // RECTIFIER
    parameter real rect_c = 12e-15;        // input capacitance at 1 V peak
    parameter real rect_c_slope = 2.6e-15; // per volt of peak input
    parameter real rect_gain = 0.65;       // open-circuit rail per volt of peak input
    parameter real rect_drop = -0.4;
    parameter real rect_k = 1.4e-4;        // output conductance per volt of peak input
    parameter real rect_a0 = 1.1;          // peak input where the output conductance vanishes
    parameter real rect_loss = 0.2;        // conduction loss per volt of peak input and amp
    parameter real rect_x = 1e-6;          // crossover loss per volt to the fourth

    // LIMITER AND QUIESCENT DRAW
    parameter real knee_v = 1.82;
    parameter real knee_r = 40;
    parameter real knee_width = 1e-4;
    parameter real quiescent_g = 0.25e-6;

    // RESERVOIR
    parameter real reservoir_c = 20e-12;

    real omega, coil, series_r, reactance, source_v;
    real setting, bank_c, bank_g, cap, port_v, rail_v, rect_i, in_power, conductance;
    real susceptance, real_part, imag_part, limit_i;

    analog function real smooth;
        input value;
        real value;
        smooth = 0.5 * (value + sqrt(value * value + 1e-4));
    endfunction

    analog begin
        omega = 2 * `M_PI * carrier;
        coil = coil_h * (1 + detune);
        reactance = omega * coil;
        series_r = source_r + reactance / coil_q;
        source_v = sqrt(400 * pow(10, (dbm - 30) / 10));

        // C(CODE)
        setting = min(max(V(code, vss), 0), 31);
        rail_v = V(rail, vss);
        if (setting < 16) begin
            bank_c = bank_c0 + (bank_c16 - bank_c0) * setting / 16;
            bank_g = bank_g0 + (bank_g16 - bank_g0) * setting / 16;
        end else begin
            bank_c = bank_c16 + (bank_c31 - bank_c16) * (setting - 16) / 15;
            bank_g = bank_g16 + (bank_g31 - bank_g16) * (setting - 16) / 15;
        end
        bank_c = bank_c * (1 + bank_c_rail * (rail_v - bank_rail));
        bank_g = bank_g * max(1 + bank_g_rail * (rail_v - bank_rail), 0.1);

        // RECTIFIER
        // Thevenin output whose conductance grows with the conduction angle, so with the peak
        // input. The input takes the DC power, the conduction loss and the crossover loss.
        port_v = max(V(amplitude), 1e-3);
        rect_i = rect_k * smooth(port_v - rect_a0) * smooth(rect_gain * port_v - rect_drop - rail_v);
        in_power = (rail_v + rect_loss * port_v) * rect_i + rect_x * pow(port_v, 4);
        conductance = 2 * in_power / (port_v * port_v) + bank_g + port_g;

        // L-MATCH
        // The peak port voltage solves V = Vs / |1 + Y (Rs + jX)| with Y taken at V itself.
        cap = bank_c + port_c + rect_c + rect_c_slope * (port_v - 1);
        susceptance = omega * cap;
        real_part = 1 + conductance * series_r - susceptance * reactance;
        imag_part = conductance * reactance + susceptance * series_r;
        I(amplitude) <+ V(amplitude) - source_v / sqrt(real_part * real_part + imag_part * imag_part);

        // LIMITER
        limit_i = 0.5 * (rail_v - knee_v + sqrt((rail_v - knee_v) * (rail_v - knee_v)
                  + knee_width * knee_width)) / knee_r;

        // RESERVOIR
        I(rail, vss) <+ reservoir_c * ddt(rail_v) - rect_i + limit_i + quiescent_g * rail_v;
    end
endmodule
