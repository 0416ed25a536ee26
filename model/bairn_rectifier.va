// Bairn rectifier model

`include "disciplines.vams"

module bairn_rectifier(pav, out, vss);
    inout pav, out, vss;
    electrical pav, out, vss;

    // Chain and match
    parameter integer stages = 4 from [1:inf);
    parameter real gain = 45 from (0:inf);
    parameter real v_stage = 0.1 from [-1:1];
    parameter real p_sat = 1 from (0:inf);

    // Output resistance
    parameter real r_ref = 130e3 from (0:inf);
    parameter real beta = 0.5 from [0:2];
    parameter real p_ref = 100e-6 from (0:inf);

    // Knee at the open-circuit voltage
    parameter real v_soft = 0.02 from (0:inf);

    real power, amplitude, v_open, resistance, argument, softplus;

    analog begin
        // Convert the port power to watts
        power = 1e-3 * pow(10, V(pav, vss) / 10);

        // Find the open-circuit voltage and output resistance
        // The core's input loads the match harder as the power rises, so the
        // amplitude at the core grows more slowly than the root of the power.
        amplitude = gain * sqrt(power) / (1 + sqrt(power / p_sat));
        v_open = stages * (2 * amplitude - v_stage);
        resistance = r_ref * pow(p_ref / power, beta);

        // Take the argument itself above 40, where ln(1 + exp(x)) already
        // equals x in double precision and exp would overflow further up
        argument = (v_open - V(out, vss)) / v_soft;
        if (argument > 40)
            softplus = argument;
        else
            softplus = ln(1 + exp(argument));

        // Drive the output
        I(vss, out) <+ v_soft / resistance * softplus;
    end
endmodule
