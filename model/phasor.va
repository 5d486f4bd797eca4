`include "constants.vams"
`include "disciplines.vams"

module phasor(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;

    // each stage is a bandpass (low-pass state and its scaled rate) and a first-order all-pass
    electrical iq_i_low, iq_i_rate, iq_i_pass;
    electrical iq_q_low, iq_q_rate, iq_q_pass;
    electrical vga_i_low, vga_i_rate, vga_i_pass;
    electrical vga_q_low, vga_q_rate, vga_q_pass;
    electrical buffer_low, buffer_rate, buffer_pass;
    electrical noisy_rfin;

    // the beam state {state, fine}: fine adds 11.25 degrees to a 4-bit state
    parameter integer state = 0 from [0:15];
    parameter integer fine = 0 from [0:1];
    parameter real resistance = 50.0 from (0:inf);
    parameter real weight_frequency = 79e9 from (0:inf);

    // I and Q paths of the I/Q generator, referred to the incident voltage at rfin
    parameter real iq_i_gain = 1.0;
    parameter real iq_i_centre = 79e9 from (0:inf);
    parameter real iq_i_q = 1.0 from (0:inf);
    parameter real iq_i_allpass = 0.0 from [0:inf);
    parameter real iq_i_knee = 1.0 from (0:inf);
    parameter real iq_q_gain = 1.0;
    parameter real iq_q_centre = 79e9 from (0:inf);
    parameter real iq_q_q = 1.0 from (0:inf);
    parameter real iq_q_allpass = 0.0 from [0:inf);
    parameter real iq_q_knee = 1.0 from (0:inf);

    // each VGA with all 5 units signed (level 3), from its input to the summing node
    parameter real vga_i_gain = 1.0;
    parameter real vga_i_centre = 79e9 from (0:inf);
    parameter real vga_i_q = 1.0 from (0:inf);
    parameter real vga_i_allpass = 0.0 from [0:inf);
    parameter real vga_i_knee = 1.0 from (0:inf);
    parameter real vga_q_gain = 1.0;
    parameter real vga_q_centre = 79e9 from (0:inf);
    parameter real vga_q_q = 1.0 from (0:inf);
    parameter real vga_q_allpass = 0.0 from [0:inf);
    parameter real vga_q_knee = 1.0 from (0:inf);

    // levels 1 and 2 (2 and 4 units) against level 3 (5 units), in phase and in quadrature at weight_frequency
    parameter real weight_i_1 = 0.4;
    parameter real weight_i_1_quadrature = 0.0;
    parameter real weight_i_2 = 0.8;
    parameter real weight_i_2_quadrature = 0.0;
    parameter real weight_q_1 = 0.4;
    parameter real weight_q_1_quadrature = 0.0;
    parameter real weight_q_2 = 0.8;
    parameter real weight_q_2_quadrature = 0.0;

    // 1 and 3 units against 5, which only the fine states sign
    parameter real weight_i_one_unit = 0.2;
    parameter real weight_i_one_unit_quadrature = 0.0;
    parameter real weight_i_three_units = 0.6;
    parameter real weight_i_three_units_quadrature = 0.0;
    parameter real weight_q_one_unit = 0.2;
    parameter real weight_q_one_unit_quadrature = 0.0;
    parameter real weight_q_three_units = 0.6;
    parameter real weight_q_three_units_quadrature = 0.0;

    // a negative unit count crosses the matrix outputs: its gain against the straight outputs'
    parameter real weight_i_crossed = 1.0;
    parameter real weight_i_crossed_quadrature = 0.0;
    parameter real weight_q_crossed = 1.0;
    parameter real weight_q_crossed_quadrature = 0.0;

    // the summing node wherever seven units are signed, which load it more than five do
    parameter real weight_odd = 1.0;
    parameter real weight_odd_quadrature = 0.0;

    // power density of a noise voltage in series with the source, in V^2/Hz
    parameter real noise_density = 0.0 from [0:inf);

    // combiner and buffer, from the summing node to rfout loaded by 50 ohm
    parameter real buffer_gain = 1.0;
    parameter real buffer_centre = 79e9 from (0:inf);
    parameter real buffer_q = 1.0 from (0:inf);
    parameter real buffer_allpass = 0.0 from [0:inf);
    parameter real buffer_knee = 1.0 from (0:inf);

    integer fine_state;
    real units_i, units_q, product;
    real iq_i, iq_q, vga_i, vga_q, sum, buffer;
    real in_phase_i, quadrature_i, in_phase_q, quadrature_q;

    analog begin
        // signed units of each side, rounded as the fine bench does
        fine_state = 2 * state + fine;
        units_i = floor(5.0 * cos(fine_state * `M_PI / 16.0) + 0.5);
        units_q = floor(5.0 * sin(fine_state * `M_PI / 16.0) + 0.5);

        // each side's weight: 1 at 5 units, fitted at 1 to 4, nothing at 0
        if (abs(units_i) > 4.5) begin
            in_phase_i = 1.0;
            quadrature_i = 0.0;
        end else if (abs(units_i) > 3.5) begin
            in_phase_i = weight_i_2;
            quadrature_i = weight_i_2_quadrature;
        end else if (abs(units_i) > 2.5) begin
            in_phase_i = weight_i_three_units;
            quadrature_i = weight_i_three_units_quadrature;
        end else if (abs(units_i) > 1.5) begin
            in_phase_i = weight_i_1;
            quadrature_i = weight_i_1_quadrature;
        end else if (abs(units_i) > 0.5) begin
            in_phase_i = weight_i_one_unit;
            quadrature_i = weight_i_one_unit_quadrature;
        end else begin
            in_phase_i = 0.0;
            quadrature_i = 0.0;
        end
        if (units_i < 0) begin
            product = in_phase_i * weight_i_crossed - quadrature_i * weight_i_crossed_quadrature;
            quadrature_i = -(in_phase_i * weight_i_crossed_quadrature + quadrature_i * weight_i_crossed);
            in_phase_i = -product;
        end
        if (abs(units_q) > 4.5) begin
            in_phase_q = 1.0;
            quadrature_q = 0.0;
        end else if (abs(units_q) > 3.5) begin
            in_phase_q = weight_q_2;
            quadrature_q = weight_q_2_quadrature;
        end else if (abs(units_q) > 2.5) begin
            in_phase_q = weight_q_three_units;
            quadrature_q = weight_q_three_units_quadrature;
        end else if (abs(units_q) > 1.5) begin
            in_phase_q = weight_q_1;
            quadrature_q = weight_q_1_quadrature;
        end else if (abs(units_q) > 0.5) begin
            in_phase_q = weight_q_one_unit;
            quadrature_q = weight_q_one_unit_quadrature;
        end else begin
            in_phase_q = 0.0;
            quadrature_q = 0.0;
        end
        if (units_q < 0) begin
            product = in_phase_q * weight_q_crossed - quadrature_q * weight_q_crossed_quadrature;
            quadrature_q = -(in_phase_q * weight_q_crossed_quadrature + quadrature_q * weight_q_crossed);
            in_phase_q = -product;
        end
        // summing node loaded by seven signed units
        if (abs(abs(units_i) + abs(units_q) - 7.0) < 0.5) begin
            product = in_phase_i * weight_odd - quadrature_i * weight_odd_quadrature;
            quadrature_i = in_phase_i * weight_odd_quadrature + quadrature_i * weight_odd;
            in_phase_i = product;
            product = in_phase_q * weight_odd - quadrature_q * weight_odd_quadrature;
            quadrature_q = in_phase_q * weight_odd_quadrature + quadrature_q * weight_odd;
            in_phase_q = product;
        end

        // matched input
        I(rfin) <+ V(rfin) / resistance;

        // input noise: half the series noise voltage reaches the stages behind the matched input
        I(noisy_rfin) <+ V(noisy_rfin) - V(rfin);
        I(noisy_rfin) <+ white_noise(noise_density / 4.0, "input");

        // i path of the i/q generator
        I(iq_i_low) <+ V(iq_i_rate) - ddt(V(iq_i_low)) / (`M_TWO_PI * iq_i_centre);
        I(iq_i_rate) <+ ddt(V(iq_i_rate)) / (`M_TWO_PI * iq_i_centre) + V(iq_i_rate) / iq_i_q + V(iq_i_low) - V(noisy_rfin);
        if (iq_i_allpass > 0) begin
            I(iq_i_pass) <+ ddt(V(iq_i_pass)) / (`M_TWO_PI * iq_i_allpass) + V(iq_i_pass) - iq_i_gain / iq_i_q * V(iq_i_rate);
            iq_i = 2.0 * V(iq_i_pass) - iq_i_gain / iq_i_q * V(iq_i_rate);
        end else begin
            I(iq_i_pass) <+ V(iq_i_pass) - iq_i_gain / iq_i_q * V(iq_i_rate);
            iq_i = V(iq_i_pass);
        end
        iq_i = iq_i_knee * tanh(iq_i / iq_i_knee);

        // q path of the i/q generator
        I(iq_q_low) <+ V(iq_q_rate) - ddt(V(iq_q_low)) / (`M_TWO_PI * iq_q_centre);
        I(iq_q_rate) <+ ddt(V(iq_q_rate)) / (`M_TWO_PI * iq_q_centre) + V(iq_q_rate) / iq_q_q + V(iq_q_low) - V(noisy_rfin);
        if (iq_q_allpass > 0) begin
            I(iq_q_pass) <+ ddt(V(iq_q_pass)) / (`M_TWO_PI * iq_q_allpass) + V(iq_q_pass) - iq_q_gain / iq_q_q * V(iq_q_rate);
            iq_q = 2.0 * V(iq_q_pass) - iq_q_gain / iq_q_q * V(iq_q_rate);
        end else begin
            I(iq_q_pass) <+ V(iq_q_pass) - iq_q_gain / iq_q_q * V(iq_q_rate);
            iq_q = V(iq_q_pass);
        end
        iq_q = iq_q_knee * tanh(iq_q / iq_q_knee);

        // i vga with 5 units
        I(vga_i_low) <+ V(vga_i_rate) - ddt(V(vga_i_low)) / (`M_TWO_PI * vga_i_centre);
        I(vga_i_rate) <+ ddt(V(vga_i_rate)) / (`M_TWO_PI * vga_i_centre) + V(vga_i_rate) / vga_i_q + V(vga_i_low) - iq_i;
        if (vga_i_allpass > 0) begin
            I(vga_i_pass) <+ ddt(V(vga_i_pass)) / (`M_TWO_PI * vga_i_allpass) + V(vga_i_pass) - vga_i_gain / vga_i_q * V(vga_i_rate);
            vga_i = 2.0 * V(vga_i_pass) - vga_i_gain / vga_i_q * V(vga_i_rate);
        end else begin
            I(vga_i_pass) <+ V(vga_i_pass) - vga_i_gain / vga_i_q * V(vga_i_rate);
            vga_i = V(vga_i_pass);
        end
        vga_i = vga_i_knee * tanh(vga_i / vga_i_knee);

        // q vga with 5 units
        I(vga_q_low) <+ V(vga_q_rate) - ddt(V(vga_q_low)) / (`M_TWO_PI * vga_q_centre);
        I(vga_q_rate) <+ ddt(V(vga_q_rate)) / (`M_TWO_PI * vga_q_centre) + V(vga_q_rate) / vga_q_q + V(vga_q_low) - iq_q;
        if (vga_q_allpass > 0) begin
            I(vga_q_pass) <+ ddt(V(vga_q_pass)) / (`M_TWO_PI * vga_q_allpass) + V(vga_q_pass) - vga_q_gain / vga_q_q * V(vga_q_rate);
            vga_q = 2.0 * V(vga_q_pass) - vga_q_gain / vga_q_q * V(vga_q_rate);
        end else begin
            I(vga_q_pass) <+ V(vga_q_pass) - vga_q_gain / vga_q_q * V(vga_q_rate);
            vga_q = V(vga_q_pass);
        end
        vga_q = vga_q_knee * tanh(vga_q / vga_q_knee);

        // summing node: each side's weight, its quadrature part as a derivative scaled at weight_frequency
        sum = in_phase_i * vga_i + quadrature_i * ddt(vga_i) / (`M_TWO_PI * weight_frequency)
            + in_phase_q * vga_q + quadrature_q * ddt(vga_q) / (`M_TWO_PI * weight_frequency);

        // combiner and buffer
        I(buffer_low) <+ V(buffer_rate) - ddt(V(buffer_low)) / (`M_TWO_PI * buffer_centre);
        I(buffer_rate) <+ ddt(V(buffer_rate)) / (`M_TWO_PI * buffer_centre) + V(buffer_rate) / buffer_q + V(buffer_low) - sum;
        if (buffer_allpass > 0) begin
            I(buffer_pass) <+ ddt(V(buffer_pass)) / (`M_TWO_PI * buffer_allpass) + V(buffer_pass) - buffer_gain / buffer_q * V(buffer_rate);
            buffer = 2.0 * V(buffer_pass) - buffer_gain / buffer_q * V(buffer_rate);
        end else begin
            I(buffer_pass) <+ V(buffer_pass) - buffer_gain / buffer_q * V(buffer_rate);
            buffer = V(buffer_pass);
        end
        buffer = buffer_knee * tanh(buffer / buffer_knee);

        // output: twice the stage voltage behind 50 ohm, so a 50 ohm load sees the stage voltage
        I(rfout) <+ (V(rfout) - 2.0 * buffer) / resistance;
    end
endmodule
