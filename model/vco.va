// Behavioural model of the brisktank VCO.
`include "constants.vams"
`include "disciplines.vams"

module brisktank_vco(vdd, vss, vctrl, b2, b1, b0, tankp, tankn, div);
    inout vdd, vss;
    input vctrl, b2, b1, b0;
    output tankp, tankn, div;
    electrical vdd, vss, vctrl, b2, b1, b0, tankp, tankn, div;
    electrical phase;

    // TANK
    parameter real l = 2e-9 from (0:inf);              // H, differential
    parameter real c_fixed = 2.1e-12 from (0:inf);     // F
    parameter real c_step = 40e-15;                    // F a code
    parameter real c_linear = 0;                       // F/V
    parameter real c_square = 0;                       // F/V^2
    parameter real c_cube = 0;                         // F/V^3

    // OUTPUTS
    parameter real amplitude = 0.6 from (0:inf);       // V peak differential
    parameter integer ratio = 16 from [1:inf);
    parameter real sharpness = 20 from (0:inf);        // tanh gain of the div edges
    parameter real logic_width = 0.02 from (0:inf);    // V, band pin threshold width

    real supply, tune, code, capacitance, f;

    analog begin
        supply = V(vdd, vss);
        tune = V(vctrl, vss);

        // BAND CODE
        code = 4 * 0.5 * (1 + tanh((V(b2, vss) - supply / 2) / logic_width))
             + 2 * 0.5 * (1 + tanh((V(b1, vss) - supply / 2) / logic_width))
             +     0.5 * (1 + tanh((V(b0, vss) - supply / 2) / logic_width));

        // FREQUENCY
        capacitance = c_fixed + code * c_step + c_linear * tune + c_square * tune * tune
                    + c_cube * tune * tune * tune;
        f = 1 / (2 * `M_PI * sqrt(l * capacitance));

        // PHASE
        // The node is a 1 F capacitor charged by 2 pi f, so its voltage is the phase in radians.
        // It has no DC solution, so every transient must start with uic.
        I(phase) <+ ddt(V(phase));
        I(phase) <+ -2 * `M_PI * f;

        // TANK AND DIVIDED OUTPUT
        V(tankp, vdd) <+ amplitude / 2 * sin(V(phase));
        V(tankn, vdd) <+ -amplitude / 2 * sin(V(phase));
        V(div, vss) <+ supply / 2 * (1 + tanh(sharpness * sin(V(phase) / ratio)));
    end
endmodule
