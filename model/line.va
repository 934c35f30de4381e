`include "constants.vams"
`include "disciplines.vams"

module line(
    // phase           in   reference phase in cycles (1 V a cycle), a rising reference crossing at every integer
    // vctrl           in   control voltage
    // band0..band2    in   band code, CMOS bits, 1 above vbit
    // temp            in   die temperature, 1 V a degree C
    // ibp             in   sinks the pump bias x I_band, as the transistor line does
    // t0p/n..t8p/n    out  taps, high at vcc, swing low, tap k at phase - k/8 of the line delay
    // vmid vwlo vwhi  out  window centre and comparator thresholds of linebias
    // vcc gnd         in   tap high level and reference
    phase, vctrl, band0, band1, band2, temp, ibp,
    t0p, t0n, t1p, t1n, t2p, t2n, t3p, t3n, t4p, t4n, t5p, t5n, t6p, t6n, t7p, t7n, t8p, t8n,
    vmid, vwlo, vwhi, vcc, gnd);

    input phase, vctrl, band0, band1, band2, temp, vcc, gnd;
    inout ibp;
    output t0p, t0n, t1p, t1n, t2p, t2n, t3p, t3n, t4p, t4n, t5p, t5n, t6p, t6n, t7p, t7n, t8p, t8n;
    output vmid, vwlo, vwhi;
    electrical phase, vctrl, band0, band1, band2, temp, ibp, vcc, gnd;
    electrical t0p, t0n, t1p, t1n, t2p, t2n, t3p, t3n, t4p, t4n, t5p, t5n, t6p, t6n, t7p, t7n, t8p, t8n;
    electrical vmid, vwlo, vwhi;
    electrical lagged, rate, flown;

    // CONTROL AND TAPS
    parameter real pole = 150e6 from (0:inf);         // replica amplifier pole, vctrl to delay
    parameter real flight = 0.0 from [0:1];           // lag of the delay behind the pole, x line delay
    parameter real centre = 0.6;                      // vctrl origin of the tables
    parameter real fit_low = 0.3;                     // tables hold from here
    parameter real fit_high = 0.9;                    // up to here
    parameter real soft = 0.1 from (0:inf);           // tables flatten over this beyond their range
    parameter real vbit = 0.6;                        // band bit threshold
    parameter real swing = 0.25 from (0:inf);         // tap swing a side
    parameter real rise_time = 60e-12 from (0:inf);   // tap 10 to 90 % time
    parameter real duty = 0.5 from (0:1);             // duty of t0
    parameter real duty_step = 0.0 from (-0.05:0.05); // duty added a stage
    parameter integer stuck_tap = -1 from [-1:8];     // tap held static, -1 for none
    parameter integer stuck_level = 0 from [0:1];     // its level
    parameter integer tap_mask = 511 from [1:511];    // taps computed (bit k for tap k), the others held low
    parameter integer timed_taps = 257 from [0:511];  // taps whose rising crossings end a time step
    parameter real resolution = 0.0 from [0:inf);    // how far past such a crossing, 0 for no bound

    // WINDOW LEVELS AT -40, 27 AND 125 C
    parameter real vmid_cold = 0.6;
    parameter real vmid_room = 0.6;
    parameter real vmid_hot = 0.6;
    parameter real vwlo_cold = 0.464;                 // vmid - 0.7 V_lin, V_lin PTAT
    parameter real vwlo_room = 0.425;
    parameter real vwlo_hot = 0.368;
    parameter real vwhi_cold = 0.736;                 // vmid + 0.7 V_lin
    parameter real vwhi_room = 0.775;
    parameter real vwhi_hot = 0.832;

    // DELAY TABLE
    // Line delay t0 to t8 in s, a quartic in (vctrl - centre) over fit_low to fit_high for each band
    // at -40, 27 and 125 C. The defaults are a tt line at 27 C for all three temperatures.
    parameter real delay_b0_cold_c0 = 1.80091e-09;
    parameter real delay_b0_cold_c1 = -1.47012e-09;
    parameter real delay_b0_cold_c2 = 5.40666e-10;
    parameter real delay_b0_cold_c3 = 5.29573e-09;
    parameter real delay_b0_cold_c4 = -3.81777e-09;
    parameter real delay_b0_room_c0 = 1.80091e-09;
    parameter real delay_b0_room_c1 = -1.47012e-09;
    parameter real delay_b0_room_c2 = 5.40666e-10;
    parameter real delay_b0_room_c3 = 5.29573e-09;
    parameter real delay_b0_room_c4 = -3.81777e-09;
    parameter real delay_b0_hot_c0 = 1.80091e-09;
    parameter real delay_b0_hot_c1 = -1.47012e-09;
    parameter real delay_b0_hot_c2 = 5.40666e-10;
    parameter real delay_b0_hot_c3 = 5.29573e-09;
    parameter real delay_b0_hot_c4 = -3.81777e-09;
    parameter real delay_b1_cold_c0 = 1.56954e-09;
    parameter real delay_b1_cold_c1 = -1.30646e-09;
    parameter real delay_b1_cold_c2 = 8.38817e-10;
    parameter real delay_b1_cold_c3 = 4.26079e-09;
    parameter real delay_b1_cold_c4 = -4.95322e-09;
    parameter real delay_b1_room_c0 = 1.56954e-09;
    parameter real delay_b1_room_c1 = -1.30646e-09;
    parameter real delay_b1_room_c2 = 8.38817e-10;
    parameter real delay_b1_room_c3 = 4.26079e-09;
    parameter real delay_b1_room_c4 = -4.95322e-09;
    parameter real delay_b1_hot_c0 = 1.56954e-09;
    parameter real delay_b1_hot_c1 = -1.30646e-09;
    parameter real delay_b1_hot_c2 = 8.38817e-10;
    parameter real delay_b1_hot_c3 = 4.26079e-09;
    parameter real delay_b1_hot_c4 = -4.95322e-09;
    parameter real delay_b2_cold_c0 = 1.39550e-09;
    parameter real delay_b2_cold_c1 = -1.14789e-09;
    parameter real delay_b2_cold_c2 = 8.30467e-10;
    parameter real delay_b2_cold_c3 = 3.63905e-09;
    parameter real delay_b2_cold_c4 = -4.76564e-09;
    parameter real delay_b2_room_c0 = 1.39550e-09;
    parameter real delay_b2_room_c1 = -1.14789e-09;
    parameter real delay_b2_room_c2 = 8.30467e-10;
    parameter real delay_b2_room_c3 = 3.63905e-09;
    parameter real delay_b2_room_c4 = -4.76564e-09;
    parameter real delay_b2_hot_c0 = 1.39550e-09;
    parameter real delay_b2_hot_c1 = -1.14789e-09;
    parameter real delay_b2_hot_c2 = 8.30467e-10;
    parameter real delay_b2_hot_c3 = 3.63905e-09;
    parameter real delay_b2_hot_c4 = -4.76564e-09;
    parameter real delay_b3_cold_c0 = 1.26105e-09;
    parameter real delay_b3_cold_c1 = -1.01821e-09;
    parameter real delay_b3_cold_c2 = 7.56764e-10;
    parameter real delay_b3_cold_c3 = 3.17436e-09;
    parameter real delay_b3_cold_c4 = -4.29269e-09;
    parameter real delay_b3_room_c0 = 1.26105e-09;
    parameter real delay_b3_room_c1 = -1.01821e-09;
    parameter real delay_b3_room_c2 = 7.56764e-10;
    parameter real delay_b3_room_c3 = 3.17436e-09;
    parameter real delay_b3_room_c4 = -4.29269e-09;
    parameter real delay_b3_hot_c0 = 1.26105e-09;
    parameter real delay_b3_hot_c1 = -1.01821e-09;
    parameter real delay_b3_hot_c2 = 7.56764e-10;
    parameter real delay_b3_hot_c3 = 3.17436e-09;
    parameter real delay_b3_hot_c4 = -4.29269e-09;
    parameter real delay_b4_cold_c0 = 1.15323e-09;
    parameter real delay_b4_cold_c1 = -9.16371e-10;
    parameter real delay_b4_cold_c2 = 6.87344e-10;
    parameter real delay_b4_cold_c3 = 2.82193e-09;
    parameter real delay_b4_cold_c4 = -3.91501e-09;
    parameter real delay_b4_room_c0 = 1.15323e-09;
    parameter real delay_b4_room_c1 = -9.16371e-10;
    parameter real delay_b4_room_c2 = 6.87344e-10;
    parameter real delay_b4_room_c3 = 2.82193e-09;
    parameter real delay_b4_room_c4 = -3.91501e-09;
    parameter real delay_b4_hot_c0 = 1.15323e-09;
    parameter real delay_b4_hot_c1 = -9.16371e-10;
    parameter real delay_b4_hot_c2 = 6.87344e-10;
    parameter real delay_b4_hot_c3 = 2.82193e-09;
    parameter real delay_b4_hot_c4 = -3.91501e-09;
    parameter real delay_b5_cold_c0 = 1.06474e-09;
    parameter real delay_b5_cold_c1 = -8.34483e-10;
    parameter real delay_b5_cold_c2 = 6.37560e-10;
    parameter real delay_b5_cold_c3 = 2.54491e-09;
    parameter real delay_b5_cold_c4 = -3.69120e-09;
    parameter real delay_b5_room_c0 = 1.06474e-09;
    parameter real delay_b5_room_c1 = -8.34483e-10;
    parameter real delay_b5_room_c2 = 6.37560e-10;
    parameter real delay_b5_room_c3 = 2.54491e-09;
    parameter real delay_b5_room_c4 = -3.69120e-09;
    parameter real delay_b5_hot_c0 = 1.06474e-09;
    parameter real delay_b5_hot_c1 = -8.34483e-10;
    parameter real delay_b5_hot_c2 = 6.37560e-10;
    parameter real delay_b5_hot_c3 = 2.54491e-09;
    parameter real delay_b5_hot_c4 = -3.69120e-09;
    parameter real delay_b6_cold_c0 = 9.90549e-10;
    parameter real delay_b6_cold_c1 = -7.66293e-10;
    parameter real delay_b6_cold_c2 = 5.99781e-10;
    parameter real delay_b6_cold_c3 = 2.29674e-09;
    parameter real delay_b6_cold_c4 = -3.51724e-09;
    parameter real delay_b6_room_c0 = 9.90549e-10;
    parameter real delay_b6_room_c1 = -7.66293e-10;
    parameter real delay_b6_room_c2 = 5.99781e-10;
    parameter real delay_b6_room_c3 = 2.29674e-09;
    parameter real delay_b6_room_c4 = -3.51724e-09;
    parameter real delay_b6_hot_c0 = 9.90549e-10;
    parameter real delay_b6_hot_c1 = -7.66293e-10;
    parameter real delay_b6_hot_c2 = 5.99781e-10;
    parameter real delay_b6_hot_c3 = 2.29674e-09;
    parameter real delay_b6_hot_c4 = -3.51724e-09;
    parameter real delay_b7_cold_c0 = 9.27044e-10;
    parameter real delay_b7_cold_c1 = -7.08427e-10;
    parameter real delay_b7_cold_c2 = 5.61951e-10;
    parameter real delay_b7_cold_c3 = 2.08648e-09;
    parameter real delay_b7_cold_c4 = -3.26432e-09;
    parameter real delay_b7_room_c0 = 9.27044e-10;
    parameter real delay_b7_room_c1 = -7.08427e-10;
    parameter real delay_b7_room_c2 = 5.61951e-10;
    parameter real delay_b7_room_c3 = 2.08648e-09;
    parameter real delay_b7_room_c4 = -3.26432e-09;
    parameter real delay_b7_hot_c0 = 9.27044e-10;
    parameter real delay_b7_hot_c1 = -7.08427e-10;
    parameter real delay_b7_hot_c2 = 5.61951e-10;
    parameter real delay_b7_hot_c3 = 2.08648e-09;
    parameter real delay_b7_hot_c4 = -3.26432e-09;

    // BIAS TABLE
    // Pump bias current sunk at ibp in A, x I_band, in the same form as the delay table.
    parameter real bias_b0_cold_c0 = 1.02000e-04;
    parameter real bias_b0_cold_c1 = 8.16000e-05;
    parameter real bias_b0_cold_c2 = 0.00000e+00;
    parameter real bias_b0_cold_c3 = -8.16000e-05;
    parameter real bias_b0_cold_c4 = 0.00000e+00;
    parameter real bias_b0_room_c0 = 1.02000e-04;
    parameter real bias_b0_room_c1 = 8.16000e-05;
    parameter real bias_b0_room_c2 = 0.00000e+00;
    parameter real bias_b0_room_c3 = -8.16000e-05;
    parameter real bias_b0_room_c4 = 0.00000e+00;
    parameter real bias_b0_hot_c0 = 1.02000e-04;
    parameter real bias_b0_hot_c1 = 8.16000e-05;
    parameter real bias_b0_hot_c2 = 0.00000e+00;
    parameter real bias_b0_hot_c3 = -8.16000e-05;
    parameter real bias_b0_hot_c4 = 0.00000e+00;
    parameter real bias_b1_cold_c0 = 1.19000e-04;
    parameter real bias_b1_cold_c1 = 9.52000e-05;
    parameter real bias_b1_cold_c2 = 0.00000e+00;
    parameter real bias_b1_cold_c3 = -9.52000e-05;
    parameter real bias_b1_cold_c4 = 0.00000e+00;
    parameter real bias_b1_room_c0 = 1.19000e-04;
    parameter real bias_b1_room_c1 = 9.52000e-05;
    parameter real bias_b1_room_c2 = 0.00000e+00;
    parameter real bias_b1_room_c3 = -9.52000e-05;
    parameter real bias_b1_room_c4 = 0.00000e+00;
    parameter real bias_b1_hot_c0 = 1.19000e-04;
    parameter real bias_b1_hot_c1 = 9.52000e-05;
    parameter real bias_b1_hot_c2 = 0.00000e+00;
    parameter real bias_b1_hot_c3 = -9.52000e-05;
    parameter real bias_b1_hot_c4 = 0.00000e+00;
    parameter real bias_b2_cold_c0 = 1.36000e-04;
    parameter real bias_b2_cold_c1 = 1.08800e-04;
    parameter real bias_b2_cold_c2 = 0.00000e+00;
    parameter real bias_b2_cold_c3 = -1.08800e-04;
    parameter real bias_b2_cold_c4 = 0.00000e+00;
    parameter real bias_b2_room_c0 = 1.36000e-04;
    parameter real bias_b2_room_c1 = 1.08800e-04;
    parameter real bias_b2_room_c2 = 0.00000e+00;
    parameter real bias_b2_room_c3 = -1.08800e-04;
    parameter real bias_b2_room_c4 = 0.00000e+00;
    parameter real bias_b2_hot_c0 = 1.36000e-04;
    parameter real bias_b2_hot_c1 = 1.08800e-04;
    parameter real bias_b2_hot_c2 = 0.00000e+00;
    parameter real bias_b2_hot_c3 = -1.08800e-04;
    parameter real bias_b2_hot_c4 = 0.00000e+00;
    parameter real bias_b3_cold_c0 = 1.53000e-04;
    parameter real bias_b3_cold_c1 = 1.22400e-04;
    parameter real bias_b3_cold_c2 = 0.00000e+00;
    parameter real bias_b3_cold_c3 = -1.22400e-04;
    parameter real bias_b3_cold_c4 = 0.00000e+00;
    parameter real bias_b3_room_c0 = 1.53000e-04;
    parameter real bias_b3_room_c1 = 1.22400e-04;
    parameter real bias_b3_room_c2 = 0.00000e+00;
    parameter real bias_b3_room_c3 = -1.22400e-04;
    parameter real bias_b3_room_c4 = 0.00000e+00;
    parameter real bias_b3_hot_c0 = 1.53000e-04;
    parameter real bias_b3_hot_c1 = 1.22400e-04;
    parameter real bias_b3_hot_c2 = 0.00000e+00;
    parameter real bias_b3_hot_c3 = -1.22400e-04;
    parameter real bias_b3_hot_c4 = 0.00000e+00;
    parameter real bias_b4_cold_c0 = 1.70000e-04;
    parameter real bias_b4_cold_c1 = 1.36000e-04;
    parameter real bias_b4_cold_c2 = 0.00000e+00;
    parameter real bias_b4_cold_c3 = -1.36000e-04;
    parameter real bias_b4_cold_c4 = 0.00000e+00;
    parameter real bias_b4_room_c0 = 1.70000e-04;
    parameter real bias_b4_room_c1 = 1.36000e-04;
    parameter real bias_b4_room_c2 = 0.00000e+00;
    parameter real bias_b4_room_c3 = -1.36000e-04;
    parameter real bias_b4_room_c4 = 0.00000e+00;
    parameter real bias_b4_hot_c0 = 1.70000e-04;
    parameter real bias_b4_hot_c1 = 1.36000e-04;
    parameter real bias_b4_hot_c2 = 0.00000e+00;
    parameter real bias_b4_hot_c3 = -1.36000e-04;
    parameter real bias_b4_hot_c4 = 0.00000e+00;
    parameter real bias_b5_cold_c0 = 1.87000e-04;
    parameter real bias_b5_cold_c1 = 1.49600e-04;
    parameter real bias_b5_cold_c2 = 0.00000e+00;
    parameter real bias_b5_cold_c3 = -1.49600e-04;
    parameter real bias_b5_cold_c4 = 0.00000e+00;
    parameter real bias_b5_room_c0 = 1.87000e-04;
    parameter real bias_b5_room_c1 = 1.49600e-04;
    parameter real bias_b5_room_c2 = 0.00000e+00;
    parameter real bias_b5_room_c3 = -1.49600e-04;
    parameter real bias_b5_room_c4 = 0.00000e+00;
    parameter real bias_b5_hot_c0 = 1.87000e-04;
    parameter real bias_b5_hot_c1 = 1.49600e-04;
    parameter real bias_b5_hot_c2 = 0.00000e+00;
    parameter real bias_b5_hot_c3 = -1.49600e-04;
    parameter real bias_b5_hot_c4 = 0.00000e+00;
    parameter real bias_b6_cold_c0 = 2.04000e-04;
    parameter real bias_b6_cold_c1 = 1.63200e-04;
    parameter real bias_b6_cold_c2 = 0.00000e+00;
    parameter real bias_b6_cold_c3 = -1.63200e-04;
    parameter real bias_b6_cold_c4 = 0.00000e+00;
    parameter real bias_b6_room_c0 = 2.04000e-04;
    parameter real bias_b6_room_c1 = 1.63200e-04;
    parameter real bias_b6_room_c2 = 0.00000e+00;
    parameter real bias_b6_room_c3 = -1.63200e-04;
    parameter real bias_b6_room_c4 = 0.00000e+00;
    parameter real bias_b6_hot_c0 = 2.04000e-04;
    parameter real bias_b6_hot_c1 = 1.63200e-04;
    parameter real bias_b6_hot_c2 = 0.00000e+00;
    parameter real bias_b6_hot_c3 = -1.63200e-04;
    parameter real bias_b6_hot_c4 = 0.00000e+00;
    parameter real bias_b7_cold_c0 = 2.21000e-04;
    parameter real bias_b7_cold_c1 = 1.76800e-04;
    parameter real bias_b7_cold_c2 = 0.00000e+00;
    parameter real bias_b7_cold_c3 = -1.76800e-04;
    parameter real bias_b7_cold_c4 = 0.00000e+00;
    parameter real bias_b7_room_c0 = 2.21000e-04;
    parameter real bias_b7_room_c1 = 1.76800e-04;
    parameter real bias_b7_room_c2 = 0.00000e+00;
    parameter real bias_b7_room_c3 = -1.76800e-04;
    parameter real bias_b7_room_c4 = 0.00000e+00;
    parameter real bias_b7_hot_c0 = 2.21000e-04;
    parameter real bias_b7_hot_c1 = 1.76800e-04;
    parameter real bias_b7_hot_c2 = 0.00000e+00;
    parameter real bias_b7_hot_c3 = -1.76800e-04;
    parameter real bias_b7_hot_c4 = 0.00000e+00;

    real celsius, cold, room, hot, control, flown_control, delay, frequency, phase_now, edge_rate, bias;
    real next_crossing, theta;
    real d0, d1, d2, d3, d4, b0, b1, b2, b3, b4;
    integer code, k;

    // Lagrange weights of the three temperatures
    analog function real blend;
        input w0, w1, w2, a0, a1, a2;
        real w0, w1, w2, a0, a1, a2;
        begin
            blend = w0 * a0 + w1 * a1 + w2 * a2;
        end
    endfunction

    // Quartic inside low to high, continued beyond with its end slope flattening over soft, as the v2i
    // saturates.
    analog function real quartic;
        input u, low, high, soft, c0, c1, c2, c3, c4;
        real u, low, high, soft, c0, c1, c2, c3, c4, end_point, value, slope;
        begin
            end_point = u > high ? high : (u < low ? low : u);
            value = c0 + end_point * (c1 + end_point * (c2 + end_point * (c3 + end_point * c4)));
            slope = c1 + end_point * (2.0 * c2 + end_point * (3.0 * c3 + end_point * 4.0 * c4));
            quartic = value + slope * soft * tanh((u - end_point) / soft);
        end
    endfunction

    // Rising crossing at theta = 0, falling at theta = duty, both with the slope that edge_rate sets.
    analog function real shape;
        input theta, tap_duty, gain;
        real theta, tap_duty, gain, level;
        begin
            level = cos(2.0 * `M_PI * (theta - 0.5 * tap_duty)) - cos(`M_PI * tap_duty);
            shape = tanh(gain * level) / tanh(gain * (1.0 - cos(`M_PI * tap_duty)));
        end
    endfunction

    // Differential level of tap k, -1 to 1. Each tap is the reference phase less its share of the line
    // delay at the present frequency, since OpenVAF has no delay operator.
    analog function real tap;
        input k, phase_now, frequency, delay, edge_rate;
        integer k;
        real phase_now, frequency, delay, edge_rate;
        begin
            if (k == stuck_tap)
                tap = stuck_level ? 1.0 : -1.0;
            else if (((tap_mask >> k) & 1) == 0)
                tap = -1.0;
            else
                tap = shape(phase_now - frequency * delay * k / 8.0, duty + k * duty_step, edge_rate);
        end
    endfunction

    analog begin
        // TEMPERATURE
        celsius = min(max(V(temp, gnd), -40.0), 125.0);
        cold = (celsius - 27.0) * (celsius - 125.0) / ((-40.0 - 27.0) * (-40.0 - 125.0));
        room = (celsius + 40.0) * (celsius - 125.0) / ((27.0 + 40.0) * (27.0 - 125.0));
        hot = (celsius + 40.0) * (celsius - 27.0) / ((125.0 + 40.0) * (125.0 - 27.0));

        // CONTROL PATH
        // lagged follows vctrl through the replica pole, rate is the reference frequency in GHz
        I(lagged, gnd) <+ V(lagged, gnd) - V(vctrl, gnd) + ddt(V(lagged, gnd)) / (2.0 * `M_PI * pole);
        I(rate, gnd) <+ V(rate, gnd) - 1e-9 * ddt(V(phase, gnd));
        control = V(lagged, gnd) - centre;
        flown_control = (flight > 0.0 ? V(flown, gnd) : V(lagged, gnd)) - centre;
        frequency = 1e9 * V(rate, gnd);
        phase_now = V(phase, gnd);

        // BAND
        code = (V(band0, gnd) > vbit) + 2 * (V(band1, gnd) > vbit) + 4 * (V(band2, gnd) > vbit);
        case (code)
            0: begin
                d0 = blend(cold, room, hot, delay_b0_cold_c0, delay_b0_room_c0, delay_b0_hot_c0);
                d1 = blend(cold, room, hot, delay_b0_cold_c1, delay_b0_room_c1, delay_b0_hot_c1);
                d2 = blend(cold, room, hot, delay_b0_cold_c2, delay_b0_room_c2, delay_b0_hot_c2);
                d3 = blend(cold, room, hot, delay_b0_cold_c3, delay_b0_room_c3, delay_b0_hot_c3);
                d4 = blend(cold, room, hot, delay_b0_cold_c4, delay_b0_room_c4, delay_b0_hot_c4);
                b0 = blend(cold, room, hot, bias_b0_cold_c0, bias_b0_room_c0, bias_b0_hot_c0);
                b1 = blend(cold, room, hot, bias_b0_cold_c1, bias_b0_room_c1, bias_b0_hot_c1);
                b2 = blend(cold, room, hot, bias_b0_cold_c2, bias_b0_room_c2, bias_b0_hot_c2);
                b3 = blend(cold, room, hot, bias_b0_cold_c3, bias_b0_room_c3, bias_b0_hot_c3);
                b4 = blend(cold, room, hot, bias_b0_cold_c4, bias_b0_room_c4, bias_b0_hot_c4);
            end
            1: begin
                d0 = blend(cold, room, hot, delay_b1_cold_c0, delay_b1_room_c0, delay_b1_hot_c0);
                d1 = blend(cold, room, hot, delay_b1_cold_c1, delay_b1_room_c1, delay_b1_hot_c1);
                d2 = blend(cold, room, hot, delay_b1_cold_c2, delay_b1_room_c2, delay_b1_hot_c2);
                d3 = blend(cold, room, hot, delay_b1_cold_c3, delay_b1_room_c3, delay_b1_hot_c3);
                d4 = blend(cold, room, hot, delay_b1_cold_c4, delay_b1_room_c4, delay_b1_hot_c4);
                b0 = blend(cold, room, hot, bias_b1_cold_c0, bias_b1_room_c0, bias_b1_hot_c0);
                b1 = blend(cold, room, hot, bias_b1_cold_c1, bias_b1_room_c1, bias_b1_hot_c1);
                b2 = blend(cold, room, hot, bias_b1_cold_c2, bias_b1_room_c2, bias_b1_hot_c2);
                b3 = blend(cold, room, hot, bias_b1_cold_c3, bias_b1_room_c3, bias_b1_hot_c3);
                b4 = blend(cold, room, hot, bias_b1_cold_c4, bias_b1_room_c4, bias_b1_hot_c4);
            end
            2: begin
                d0 = blend(cold, room, hot, delay_b2_cold_c0, delay_b2_room_c0, delay_b2_hot_c0);
                d1 = blend(cold, room, hot, delay_b2_cold_c1, delay_b2_room_c1, delay_b2_hot_c1);
                d2 = blend(cold, room, hot, delay_b2_cold_c2, delay_b2_room_c2, delay_b2_hot_c2);
                d3 = blend(cold, room, hot, delay_b2_cold_c3, delay_b2_room_c3, delay_b2_hot_c3);
                d4 = blend(cold, room, hot, delay_b2_cold_c4, delay_b2_room_c4, delay_b2_hot_c4);
                b0 = blend(cold, room, hot, bias_b2_cold_c0, bias_b2_room_c0, bias_b2_hot_c0);
                b1 = blend(cold, room, hot, bias_b2_cold_c1, bias_b2_room_c1, bias_b2_hot_c1);
                b2 = blend(cold, room, hot, bias_b2_cold_c2, bias_b2_room_c2, bias_b2_hot_c2);
                b3 = blend(cold, room, hot, bias_b2_cold_c3, bias_b2_room_c3, bias_b2_hot_c3);
                b4 = blend(cold, room, hot, bias_b2_cold_c4, bias_b2_room_c4, bias_b2_hot_c4);
            end
            3: begin
                d0 = blend(cold, room, hot, delay_b3_cold_c0, delay_b3_room_c0, delay_b3_hot_c0);
                d1 = blend(cold, room, hot, delay_b3_cold_c1, delay_b3_room_c1, delay_b3_hot_c1);
                d2 = blend(cold, room, hot, delay_b3_cold_c2, delay_b3_room_c2, delay_b3_hot_c2);
                d3 = blend(cold, room, hot, delay_b3_cold_c3, delay_b3_room_c3, delay_b3_hot_c3);
                d4 = blend(cold, room, hot, delay_b3_cold_c4, delay_b3_room_c4, delay_b3_hot_c4);
                b0 = blend(cold, room, hot, bias_b3_cold_c0, bias_b3_room_c0, bias_b3_hot_c0);
                b1 = blend(cold, room, hot, bias_b3_cold_c1, bias_b3_room_c1, bias_b3_hot_c1);
                b2 = blend(cold, room, hot, bias_b3_cold_c2, bias_b3_room_c2, bias_b3_hot_c2);
                b3 = blend(cold, room, hot, bias_b3_cold_c3, bias_b3_room_c3, bias_b3_hot_c3);
                b4 = blend(cold, room, hot, bias_b3_cold_c4, bias_b3_room_c4, bias_b3_hot_c4);
            end
            4: begin
                d0 = blend(cold, room, hot, delay_b4_cold_c0, delay_b4_room_c0, delay_b4_hot_c0);
                d1 = blend(cold, room, hot, delay_b4_cold_c1, delay_b4_room_c1, delay_b4_hot_c1);
                d2 = blend(cold, room, hot, delay_b4_cold_c2, delay_b4_room_c2, delay_b4_hot_c2);
                d3 = blend(cold, room, hot, delay_b4_cold_c3, delay_b4_room_c3, delay_b4_hot_c3);
                d4 = blend(cold, room, hot, delay_b4_cold_c4, delay_b4_room_c4, delay_b4_hot_c4);
                b0 = blend(cold, room, hot, bias_b4_cold_c0, bias_b4_room_c0, bias_b4_hot_c0);
                b1 = blend(cold, room, hot, bias_b4_cold_c1, bias_b4_room_c1, bias_b4_hot_c1);
                b2 = blend(cold, room, hot, bias_b4_cold_c2, bias_b4_room_c2, bias_b4_hot_c2);
                b3 = blend(cold, room, hot, bias_b4_cold_c3, bias_b4_room_c3, bias_b4_hot_c3);
                b4 = blend(cold, room, hot, bias_b4_cold_c4, bias_b4_room_c4, bias_b4_hot_c4);
            end
            5: begin
                d0 = blend(cold, room, hot, delay_b5_cold_c0, delay_b5_room_c0, delay_b5_hot_c0);
                d1 = blend(cold, room, hot, delay_b5_cold_c1, delay_b5_room_c1, delay_b5_hot_c1);
                d2 = blend(cold, room, hot, delay_b5_cold_c2, delay_b5_room_c2, delay_b5_hot_c2);
                d3 = blend(cold, room, hot, delay_b5_cold_c3, delay_b5_room_c3, delay_b5_hot_c3);
                d4 = blend(cold, room, hot, delay_b5_cold_c4, delay_b5_room_c4, delay_b5_hot_c4);
                b0 = blend(cold, room, hot, bias_b5_cold_c0, bias_b5_room_c0, bias_b5_hot_c0);
                b1 = blend(cold, room, hot, bias_b5_cold_c1, bias_b5_room_c1, bias_b5_hot_c1);
                b2 = blend(cold, room, hot, bias_b5_cold_c2, bias_b5_room_c2, bias_b5_hot_c2);
                b3 = blend(cold, room, hot, bias_b5_cold_c3, bias_b5_room_c3, bias_b5_hot_c3);
                b4 = blend(cold, room, hot, bias_b5_cold_c4, bias_b5_room_c4, bias_b5_hot_c4);
            end
            6: begin
                d0 = blend(cold, room, hot, delay_b6_cold_c0, delay_b6_room_c0, delay_b6_hot_c0);
                d1 = blend(cold, room, hot, delay_b6_cold_c1, delay_b6_room_c1, delay_b6_hot_c1);
                d2 = blend(cold, room, hot, delay_b6_cold_c2, delay_b6_room_c2, delay_b6_hot_c2);
                d3 = blend(cold, room, hot, delay_b6_cold_c3, delay_b6_room_c3, delay_b6_hot_c3);
                d4 = blend(cold, room, hot, delay_b6_cold_c4, delay_b6_room_c4, delay_b6_hot_c4);
                b0 = blend(cold, room, hot, bias_b6_cold_c0, bias_b6_room_c0, bias_b6_hot_c0);
                b1 = blend(cold, room, hot, bias_b6_cold_c1, bias_b6_room_c1, bias_b6_hot_c1);
                b2 = blend(cold, room, hot, bias_b6_cold_c2, bias_b6_room_c2, bias_b6_hot_c2);
                b3 = blend(cold, room, hot, bias_b6_cold_c3, bias_b6_room_c3, bias_b6_hot_c3);
                b4 = blend(cold, room, hot, bias_b6_cold_c4, bias_b6_room_c4, bias_b6_hot_c4);
            end
            7: begin
                d0 = blend(cold, room, hot, delay_b7_cold_c0, delay_b7_room_c0, delay_b7_hot_c0);
                d1 = blend(cold, room, hot, delay_b7_cold_c1, delay_b7_room_c1, delay_b7_hot_c1);
                d2 = blend(cold, room, hot, delay_b7_cold_c2, delay_b7_room_c2, delay_b7_hot_c2);
                d3 = blend(cold, room, hot, delay_b7_cold_c3, delay_b7_room_c3, delay_b7_hot_c3);
                d4 = blend(cold, room, hot, delay_b7_cold_c4, delay_b7_room_c4, delay_b7_hot_c4);
                b0 = blend(cold, room, hot, bias_b7_cold_c0, bias_b7_room_c0, bias_b7_hot_c0);
                b1 = blend(cold, room, hot, bias_b7_cold_c1, bias_b7_room_c1, bias_b7_hot_c1);
                b2 = blend(cold, room, hot, bias_b7_cold_c2, bias_b7_room_c2, bias_b7_hot_c2);
                b3 = blend(cold, room, hot, bias_b7_cold_c3, bias_b7_room_c3, bias_b7_hot_c3);
                b4 = blend(cold, room, hot, bias_b7_cold_c4, bias_b7_room_c4, bias_b7_hot_c4);
            end
        endcase

        delay = max(quartic(flown_control, fit_low - centre, fit_high - centre, soft, d0, d1, d2, d3, d4), 1e-12);
        bias = max(quartic(control, fit_low - centre, fit_high - centre, soft, b0, b1, b2, b3, b4), 0.0);

        // TAPS
        // The slope at a crossing is about 2 pi gain cycles, so 2.2 / (2 pi gain) cycles is the 10 to 90 % time.
        edge_rate = 2.2 / (2.0 * `M_PI * max(frequency, 1e6) * rise_time);
        V(t0p, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 - tap(0, phase_now, frequency, delay, edge_rate));
        V(t0n, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 + tap(0, phase_now, frequency, delay, edge_rate));
        V(t1p, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 - tap(1, phase_now, frequency, delay, edge_rate));
        V(t1n, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 + tap(1, phase_now, frequency, delay, edge_rate));
        V(t2p, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 - tap(2, phase_now, frequency, delay, edge_rate));
        V(t2n, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 + tap(2, phase_now, frequency, delay, edge_rate));
        V(t3p, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 - tap(3, phase_now, frequency, delay, edge_rate));
        V(t3n, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 + tap(3, phase_now, frequency, delay, edge_rate));
        V(t4p, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 - tap(4, phase_now, frequency, delay, edge_rate));
        V(t4n, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 + tap(4, phase_now, frequency, delay, edge_rate));
        V(t5p, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 - tap(5, phase_now, frequency, delay, edge_rate));
        V(t5n, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 + tap(5, phase_now, frequency, delay, edge_rate));
        V(t6p, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 - tap(6, phase_now, frequency, delay, edge_rate));
        V(t6n, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 + tap(6, phase_now, frequency, delay, edge_rate));
        V(t7p, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 - tap(7, phase_now, frequency, delay, edge_rate));
        V(t7n, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 + tap(7, phase_now, frequency, delay, edge_rate));
        V(t8p, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 - tap(8, phase_now, frequency, delay, edge_rate));
        V(t8n, gnd) <+ V(vcc, gnd) - 0.5 * swing * (1.0 + tap(8, phase_now, frequency, delay, edge_rate));

        // TIME STEPS
        // A converter times a crossing to the first time point after it. Each step therefore ends at most
        // resolution after the next rising crossing of a timed tap, whatever the simulator's longest step.
        if (resolution > 0.0) begin
            next_crossing = 1.0;
            for (k = 0; k <= 8; k = k + 1) begin
                if (((timed_taps >> k) & 1) == 1 && ((tap_mask >> k) & 1) == 1 && k != stuck_tap) begin
                    theta = phase_now - frequency * delay * k / 8.0;
                    next_crossing = min(next_crossing, 1.0 - (theta - floor(theta)));
                end
            end
            $bound_step(next_crossing / max(frequency, 1e6) + resolution);
        end

        // FLIGHT
        // An edge crosses the stages one by one and meets each stage's control as it passes, so with flight
        // set the delay follows the lagged vctrl through a further lag of that share of the delay. The pump
        // bias takes vctrl without it, as linebias does.
        if (flight > 0.0)
            I(flown, gnd) <+ V(flown, gnd) - V(lagged, gnd) + flight * delay * ddt(V(flown, gnd));
        else
            I(flown, gnd) <+ V(flown, gnd);

        // PUMP BIAS
        // The sink lets go below 50 mV, so the operating point has a way out.
        I(ibp, gnd) <+ bias * tanh(max(V(ibp, gnd), 0.0) / 0.05);

        // WINDOW
        V(vmid, gnd) <+ blend(cold, room, hot, vmid_cold, vmid_room, vmid_hot);
        V(vwlo, gnd) <+ blend(cold, room, hot, vwlo_cold, vwlo_room, vwlo_hot);
        V(vwhi, gnd) <+ blend(cold, room, hot, vwhi_cold, vwhi_room, vwhi_hot);
    end
endmodule
