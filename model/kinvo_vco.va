`include "disciplines.vams"
`include "constants.vams"

// code bit from a voltage, smooth about half the supply
`define BIT(v, supply) (0.5 * (1 + tanh(((v) - 0.5 * (supply)) / 0.02)))

module kinvo_vco(outp, outn, vdda, vss, vtune, code0, code1, code2, fghz, amp);
inout outp, outn;
input vdda, vss, vtune, code0, code1, code2;
output fghz, amp;
electrical outp, outn, vdda, vss, vtune, code0, code1, code2, fghz, amp;
electrical phase;

// coil, differential
parameter real l_diff = 2e-9 from (0:inf);
parameter real r_coil = 3.07 from [0:inf);

// tank capacitance per side
parameter real c_fixed = 3e-12 from (0:inf);
parameter real c_load = 0 from [0:inf);
parameter real c_bank1 = 0;
parameter real c_bank2 = 0;
parameter real c_bank3 = 0;
parameter real c_bank4 = 0;
parameter real c_bank5 = 0;
parameter real c_bank6 = 0;
parameter real c_bank7 = 0;
parameter real c_var_span = 0 from [0:inf);
parameter real v_var = 0.9;
parameter real v_var_width = 0.3 from (0:inf);

// supply and large signal
parameter real vdda_nom = 1.8 from (0:inf);
parameter real c_push = 0;
parameter real ratio = 1 from (0:inf);
parameter real ratio_slope = 0;

// tank loss besides the coil, differential conductance
parameter real g_fixed = 0;
parameter real g_bank1 = 0;
parameter real g_bank2 = 0;
parameter real g_bank3 = 0;
parameter real g_bank4 = 0;
parameter real g_bank5 = 0;
parameter real g_bank6 = 0;
parameter real g_bank7 = 0;
parameter real g_var1 = 0;
parameter real g_var2 = 0;

// amplitude
parameter real i_tail = 7e-3 from [0:inf);
parameter real i_tail_slope = 0;
parameter real k_classc = 1 from [0:inf);

real supply, tune, b0, b1, b2, c_bank, g_bank, c_var, c_side, w_squared, w_tank, freq;
real g_coil, g_tank, current, a_diff;

analog begin
    supply = V(vdda, vss);
    tune = V(vtune, vss);

    // code weights, exact at the eight codes
    b0 = `BIT(V(code0, vss), supply);
    b1 = `BIT(V(code1, vss), supply);
    b2 = `BIT(V(code2, vss), supply);
    c_bank = c_bank1 * b0 * (1 - b1) * (1 - b2) + c_bank2 * (1 - b0) * b1 * (1 - b2)
           + c_bank3 * b0 * b1 * (1 - b2) + c_bank4 * (1 - b0) * (1 - b1) * b2
           + c_bank5 * b0 * (1 - b1) * b2 + c_bank6 * (1 - b0) * b1 * b2 + c_bank7 * b0 * b1 * b2;
    g_bank = g_bank1 * b0 * (1 - b1) * (1 - b2) + g_bank2 * (1 - b0) * b1 * (1 - b2)
           + g_bank3 * b0 * b1 * (1 - b2) + g_bank4 * (1 - b0) * (1 - b1) * b2
           + g_bank5 * b0 * (1 - b1) * b2 + g_bank6 * (1 - b0) * b1 * b2 + g_bank7 * b0 * b1 * b2;

    // tank and frequency
    c_var = 0.5 * c_var_span * (1 - tanh((tune - v_var) / v_var_width));
    c_side = c_fixed + c_load + c_bank + c_var + c_push * (supply - vdda_nom);
    w_squared = 2 / (l_diff * c_side) - (r_coil / l_diff) ** 2;
    w_tank = sqrt(max(w_squared, 1));
    freq = (ratio + ratio_slope * (supply - vdda_nom)) * w_tank / `M_TWO_PI;

    // amplitude, class-C share of the tail current into the parallel loss
    g_coil = r_coil / (r_coil ** 2 + (w_tank * l_diff) ** 2);
    g_tank = g_coil + g_fixed + g_bank + g_var1 * (tune - 0.9) + g_var2 * (tune - 0.9) ** 2;
    current = max(i_tail + i_tail_slope * (supply - vdda_nom), 0);
    a_diff = k_classc * current / max(g_tank, 1e-6);

    // phase in cycles, held at zero at time zero so that it has an operating point
    // analysis("static") is false in ngspice's operating point before a transient, so time is tested
    if ($abstime <= 0)
        I(phase) <+ V(phase);
    else
        I(phase) <+ ddt(1e-9 * V(phase)) - 1e-9 * freq;

    V(outp, vss) <+ supply + 0.5 * a_diff * sin(`M_TWO_PI * V(phase));
    V(outn, vss) <+ supply - 0.5 * a_diff * sin(`M_TWO_PI * V(phase));
    V(fghz, vss) <+ 1e-9 * freq;
    V(amp, vss) <+ 0.5 * a_diff;
end
endmodule
