// flex-tank real-number model

`timescale 1ns / 1ps

package flex_tank_equations;

    localparam real PI = 3.141592653589793;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real REFERENCE_KELVIN = 290.0;
    localparam real PORT_OHM = 50.0;

    // Tapped-capacitor network: a parallel tank at the mixer input
    // At its output the network is an RLC tank of resistance r0 and quality q at f0 ("Low Energy RF
    // Transceiver Design", section 4.4.1), driven by a current that follows the source voltage.
    function automatic real tank_detuning(input real f, input real f0, input real q);
        return q * (f / f0 - f0 / f);
    endfunction

    function automatic real network_gain(input real f, input real f0, input real q, input real gain_f0);
        real x;
        x = tank_detuning(f, f0, q);
        return gain_f0 / $sqrt(1.0 + x * x);
    endfunction

    function automatic real network_resistance(input real f, input real f0, input real q, input real r0);
        real x;
        x = tank_detuning(f, f0, q);
        return r0 / (1.0 + x * x);
    endfunction

    // Switch duty for a sine gate drive about the threshold
    // excess is the gate's DC level over the switch threshold at the mixer's common mode.
    function automatic real switch_duty(input real excess, input real gate_peak);
        real ratio;
        ratio = excess / gate_peak;
        if (ratio > 1.0) ratio = 1.0;
        if (ratio < -1.0) ratio = -1.0;
        return 0.5 + $asin(ratio) / PI;
    endfunction

    // Mean switch resistance over its conduction window
    // Triode conductance k (vgs - vt) averaged over the window where it is positive.
    function automatic real switch_resistance(input real slope, input real excess, input real gate_peak, input real duty);
        real onset, mean_overdrive;
        onset = $asin(excess / gate_peak);
        mean_overdrive = excess + gate_peak * $cos(onset) / (PI * duty);
        return 1.0 / (slope * mean_overdrive);
    endfunction

    // Conversion gain at the n-th odd harmonic, (4.12) and (4.14)
    function automatic real conversion_gain(input real duty, input integer n);
        return $sin(n * PI * duty) / (n * PI * duty);
    endfunction

    // Mixer output pole, (4.13)
    function automatic real mixer_pole_hz(input real duty, input real r_source, input real r_switch, input real c_load);
        return 2.0 * duty / ((r_source + r_switch) * c_load) / (2.0 * PI);
    endfunction

    // Mixer input resistance near the LO, (4.17), and far from it, (4.19)
    function automatic real mixer_input_near(input real duty, input real r_source, input real r_switch);
        real sinc;
        sinc = conversion_gain(duty, 1);
        return (r_switch + r_source) / (2.0 * duty * (1.0 - sinc * sinc)) - r_source;
    endfunction

    function automatic real mixer_input_far(input real duty, input real r_source, input real r_switch);
        return (r_switch + r_source) / (2.0 * duty) - r_source;
    endfunction

    // Single-pole roll-off
    function automatic real pole_loss(input real f, input real f_pole);
        return 1.0 / $sqrt(1.0 + (f / f_pole) * (f / f_pole));
    endfunction

    // Fundamental out of an odd transfer a1 x + a3 x^3 + a5 x^5 driven by amplitude a
    function automatic real fundamental(input real a, input real a1, input real a3, input real a5);
        return a1 * a + 0.75 * a3 * a * a * a + 0.625 * a5 * a * a * a * a * a;
    endfunction

    // Input third-order intercept amplitude of that transfer
    function automatic real intercept_amplitude(input real a1, input real a3);
        return $sqrt(4.0 / 3.0 * $abs(a1 / a3));
    endfunction

    // Port power of a differential peak voltage
    function automatic real port_dbm(input real peak);
        return 10.0 * $log10(peak * peak / (2.0 * PORT_OHM) / 1.0e-3);
    endfunction

    function automatic real port_peak(input real dbm);
        return $sqrt(2.0 * PORT_OHM * 1.0e-3 * (10.0 ** (dbm / 10.0)));
    endfunction

    function automatic real db20(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // VCO swing law
    // The current-limited swing (4/pi) I R of a complementary pair, compressed towards the limit
    // that triode operation sets near the rails.
    function automatic real vco_swing(input real current, input real r_tank, input real limit);
        real linear;
        linear = 4.0 / PI * current * r_tank;
        return linear / (1.0 + linear / limit);
    endfunction

    function automatic real tail_current(input integer code, input real base, input real unit);
        return base + code * unit;
    endfunction

endpackage


// VCO amplitude against tail code
module vco_model (
    input  logic       en,
    input  logic [3:0] tail,
    input  real        base_current,
    input  real        unit_current,
    input  real        tank_resistance,
    input  real        swing_limit,
    input  real        settle_ns,
    output real        swing
);

    import flex_tank_equations::*;

    localparam real STEP_NS = 0.1;

    real target;

    always @*
        target = en ? vco_swing(tail_current(tail, base_current, unit_current), tank_resistance, swing_limit) : 0.0;

    // Settle towards the target with the tank's envelope time constant
    initial swing = 0.0;
    always #(STEP_NS) swing = swing + (target - swing) * STEP_NS / (settle_ns > STEP_NS ? settle_ns : STEP_NS);

endmodule


// Peak detector, replica and clocked comparator
// The comparator fires on the falling clock edge while armed (EN high, DONE low) and its output
// latch holds in between, as in the transistor comparator. Its trip point is the one that the
// loop sees after the swing rose or fell since the last rising edge.
module detector_model (
    input  logic clk,
    input  logic en,
    input  logic done,
    input  real  swing,
    input  real  threshold_rising,
    input  real  threshold_falling,
    output logic cmp
);

    real swing_at_edge = 0.0;

    initial cmp = 1'b0;

    always @(posedge clk)
        swing_at_edge = swing;

    always @(negedge clk)
        if (en && !done)
            cmp <= swing > (swing < swing_at_edge ? threshold_falling : threshold_rising);

endmodule
