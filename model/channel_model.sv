`timescale 1ps / 1ps

// Real-number model of analog_channel: the front end, integrator, baseline
// servo, discharge source and both comparators, with the same ports, so that
// conversion_control drives it as it drives the transistors. The state is
// stepped every STEP seconds. The parameters hold design values and are
// overridden at run time from a file of "name value" lines, given as
// +model_params=FILE, which the model bench writes at each corner. Values
// that the bench does not measure carry the suffix _design in that file.
module channel_model #(
    parameter real STEP             = 100e-12,
    parameter real CLOCK_PERIOD     = 4e-9,
    parameter real BANDWIDTH        = 180e6,
    parameter real SHARE            = 0.1,
    parameter real SHARE_DROOP      = 0.0,
    parameter real CF_LOW           = 1.1e-12,
    parameter real CF_HIGH          = 4.4e-12,
    parameter real VCM              = 0.30,
    parameter real IDLE_OFFSET      = 0.0,
    parameter real VOUT_MAX         = 1.0,
    parameter real VOUT_MIN         = 0.05,
    parameter real I_RESIDUAL       = 0.0,
    parameter real Q_PEDESTAL       = 0.0,
    parameter real I_DISCHARGE_LOW  = 0.56e-6,
    parameter real I_DISCHARGE_HIGH = 2.24e-6,
    parameter real DISCHARGE_LAG    = 0.0,
    parameter real END_OFFSET       = -14e-3,
    parameter real END_DELAY        = 25e-9,
    parameter real HIT_THRESHOLD    = 5e-6,
    parameter real HIT_TAU          = 7e-9,
    parameter real HIT_DELAY        = 5e-9,
    parameter real HIT_HYSTERESIS   = 0.3,
    parameter real R_SOFT           = 2.2e6,
    parameter real R_ACQUIRE        = 0.1e6,
    parameter real R_HARD           = 1e3,
    parameter real SERVO_TAU        = 0.5e-6,
    parameter real SERVO_LAG        = 0.1e-6,
    parameter real DISC_SERVO_TAU   = 0.4e-6,
    parameter real I_BIAS           = 10e-6
) (
    input  real        in,
    input  real        ibias,
    input  logic [3:0] dac_code,
    input  logic       soft_rst,
    input  logic       hard_rst,
    input  logic       connect,
    input  logic       hold,
    input  logic       discharge,
    input  logic       acquire,
    input  logic       range,
    output logic       hit,
    output logic       above
);

    localparam real PI = 3.141592653589793;

    // Parameters in use, indexed by range where the two differ
    real share [0:1][0:15];
    real share_droop [0:1];
    real cf [0:1];
    real q_pedestal [0:1];
    real i_residual [0:1];
    real i_discharge [0:1];
    real bandwidth, vcm, idle_offset, vout_max, vout_min, discharge_lag;
    real end_offset, end_delay;
    real hit_threshold, hit_tau, hit_delay, hit_hysteresis;
    real r_soft, r_acquire, r_hard, servo_tau, disc_servo_tau;

    // State
    real i_front;
    real i_base;
    real i_null_integral;
    real i_null_lead;
    real i_timing;
    real i_timing_base;
    real vout;
    real v_hold;
    logic above_raw, hit_raw;
    logic connect_last, hold_last, discharge_last;
    real discharge_since;
    logic biased;

    // Parameter file
    task automatic set_param(input string name, input real value);
        string suffix;
        int code;
        if (name.len() > 10 && name.substr(0, 9) == "share_low_") begin
            suffix = name.substr(10, name.len() - 1);
            code = suffix.atoi();
            if (code >= 0 && code < 16) share[0][code] = value;
            else $fatal(1, "channel_model: bad parameter %s", name);
        end else if (name.len() > 11 && name.substr(0, 10) == "share_high_") begin
            suffix = name.substr(11, name.len() - 1);
            code = suffix.atoi();
            if (code >= 0 && code < 16) share[1][code] = value;
            else $fatal(1, "channel_model: bad parameter %s", name);
        end else if (name == "share_droop_low") share_droop[0] = value;
        else if (name == "share_droop_high") share_droop[1] = value;
        else if (name == "bandwidth_hz") bandwidth = value;
        else if (name == "cf_low") cf[0] = value;
        else if (name == "cf_high") cf[1] = value;
        else if (name == "vcm") vcm = value;
        else if (name == "idle_offset") idle_offset = value;
        else if (name == "discharge_lag") discharge_lag = value;
        else if (name == "vout_max") vout_max = value;
        else if (name == "vout_min") vout_min = value;
        else if (name == "i_residual_low") i_residual[0] = value;
        else if (name == "i_residual_high") i_residual[1] = value;
        else if (name == "q_pedestal_low") q_pedestal[0] = value;
        else if (name == "q_pedestal_high") q_pedestal[1] = value;
        else if (name == "i_discharge_low") i_discharge[0] = value;
        else if (name == "i_discharge_high") i_discharge[1] = value;
        else if (name == "end_offset") end_offset = value;
        else if (name == "end_delay") end_delay = value;
        else if (name == "hit_threshold") hit_threshold = value;
        else if (name == "hit_delay") hit_delay = value;
        else if (name == "hit_tau") hit_tau = value;
        else if (name == "hit_hysteresis_design") hit_hysteresis = value;
        else if (name == "r_soft_design") r_soft = value;
        else if (name == "r_acquire_design") r_acquire = value;
        else if (name == "r_hard_design") r_hard = value;
        else if (name == "servo_tau_design") servo_tau = value;
        else if (name == "disc_servo_tau_design") disc_servo_tau = value;
        else $fatal(1, "channel_model: unknown parameter %s", name);
    endtask

    task automatic read_params();
        string path, name;
        real value;
        int fd, count;
        for (int code = 0; code < 16; code++) begin
            share[0][code] = SHARE;
            share[1][code] = SHARE;
        end
        share_droop = '{SHARE_DROOP, SHARE_DROOP};
        cf = '{CF_LOW, CF_HIGH};
        q_pedestal = '{Q_PEDESTAL, Q_PEDESTAL};
        i_residual = '{I_RESIDUAL, I_RESIDUAL};
        i_discharge = '{I_DISCHARGE_LOW, I_DISCHARGE_HIGH};
        bandwidth = BANDWIDTH;
        vcm = VCM;
        idle_offset = IDLE_OFFSET;
        discharge_lag = DISCHARGE_LAG;
        vout_max = VOUT_MAX;
        vout_min = VOUT_MIN;
        end_offset = END_OFFSET;
        end_delay = END_DELAY;
        hit_threshold = HIT_THRESHOLD;
        hit_tau = HIT_TAU;
        hit_delay = HIT_DELAY;
        hit_hysteresis = HIT_HYSTERESIS;
        r_soft = R_SOFT;
        r_acquire = R_ACQUIRE;
        r_hard = R_HARD;
        servo_tau = SERVO_TAU;
        disc_servo_tau = DISC_SERVO_TAU;

        if ($value$plusargs("model_params=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) $fatal(1, "channel_model: cannot open %s", path);
            while (!$feof(fd)) begin
                count = $fscanf(fd, "%s %f\n", name, value);
                if (count == 2) set_param(name, value);
                else if (count > 0) $fatal(1, "channel_model: garbled line in %s", path);
            end
            $fclose(fd);
        end
    endtask

    // Code that these parameters give for a charge at the pin (C), a range, a
    // window in clock periods and a DAC code. The start comes 1.5 periods
    // after the hit on average, and the counter reads above through two flops,
    // so the code is one more than the periods begun before above falls.
    // The charge is taken as delivered whole, so a pulse that reaches the
    // output ceiling reads as the ceiling. With the droop, the swing follows
    // dV/dq = share (1 - droop V) / Cf.
    function automatic int predict_code(input real charge, input bit high,
                                        input int window, input int code);
        real c, q, swing, rate, t_end;
        int periods;
        c = cf[high];
        if (share_droop[high] > 1e-9 || share_droop[high] < -1e-9)
            swing = (1.0 - $exp(-share_droop[high] * share[high][code] * charge / c)) / share_droop[high];
        else
            swing = share[high][code] * charge / c;
        q = q_pedestal[high] + i_residual[high] * (window + 1.5) * CLOCK_PERIOD;
        swing += q / c + idle_offset;
        if (swing > vout_max - vcm) swing = vout_max - vcm;
        if (swing <= end_offset) return 0;
        rate = (i_discharge[high] * ibias / I_BIAS - i_residual[high]) / c;
        t_end = (swing - end_offset) / rate + end_delay + discharge_lag;
        periods = $rtoi(t_end / CLOCK_PERIOD);
        if (periods * CLOCK_PERIOD < t_end) periods++;
        return periods + 1 > 255 ? 255 : periods + 1;
    endfunction

    initial begin
        read_params();
        i_front = 0.0;
        i_base = 0.0;
        i_null_integral = 0.0;
        i_null_lead = 0.0;
        i_timing = 0.0;
        i_timing_base = 0.0;
        above_raw = 1'b0;
        hit_raw = 1'b0;
        above = 1'b0;
        hit = 1'b0;
        connect_last = 1'b0;
        hold_last = 1'b0;
        vout = vcm + idle_offset;
        v_hold = vout;
        discharge_last = 1'b0;
        discharge_since = 0.0;
    end

    // Time step
    // The grid is offset by half a step so that its events do not share a
    // time slot with clock edges on whole nanoseconds.
    real dt;
    int step_ps;
    initial begin
        dt = STEP;
        step_ps = $rtoi(STEP * 1e12);
        #(step_ps / 2);
        forever begin
            #(step_ps);
            update();
        end
    end

    task automatic update();
        real i_sense, a_front, a_timing, a_disc, c, g, i_int, v_last, threshold, v_base;
        int high, late_ps;
        bit above_now, hit_now;

        biased = ibias > 1e-6;
        high = connect ? 1 : 0;

        // Input stage and the two shares
        a_front = 1.0 - $exp(-dt * 2.0 * PI * bandwidth);
        a_timing = 1.0 - $exp(-dt / hit_tau);
        a_disc = 1.0 - $exp(-dt / disc_servo_tau);
        i_front += (in - i_front) * a_front;

        // The servo senses the current in the reset resistors, not the input,
        // so charge that reaches Cf before the hold is hardly taken as
        // baseline. In idle its proportional path cancels the resistor's pole
        // and the null follows the input with servo_tau, but that path lags
        // by SERVO_LAG. Acquisition is integral only.
        v_base = vcm + idle_offset;
        if (!hold) begin
            g = 0.0;
            if (soft_rst) g += 1.0 / r_soft;
            if (acquire) g += 1.0 / r_acquire;
            i_sense = (vout - v_base) * g / share[high][dac_code];
            i_null_integral += i_sense * dt / servo_tau;
            if (acquire) i_null_lead = 0.0;
            else i_null_lead += (i_sense * r_soft * cf[0] / servo_tau - i_null_lead) * (1.0 - $exp(-dt / SERVO_LAG));
            i_base = i_null_integral + i_null_lead;
        end
        i_timing += (i_front - i_timing) * a_timing;
        i_timing_base += (i_timing - i_timing_base) * a_disc;

        // Range units join C0 with no charge of their own
        if (connect && !connect_last) vout = v_base + (vout - v_base) * cf[0] / cf[1];
        connect_last = connect;
        c = cf[high];

        // Servo input switches at the hold
        if (hold && !hold_last) begin
            v_hold = vout;
            vout += q_pedestal[high] / c;
        end
        hold_last = hold;

        // Integrator
        // The share falls with the swing since the hold
        i_int = share[high][dac_code] * (i_front - i_base);
        if (hold) i_int *= 1.0 - share_droop[high] * (vout - v_hold);
        if (hold) i_int += i_residual[high];
        // The discharge source reaches its current discharge_lag late, as charge
        if (discharge && !discharge_last) discharge_since = $realtime * 1e-12;
        discharge_last = discharge;
        if (discharge && $realtime * 1e-12 - discharge_since >= discharge_lag)
            i_int -= i_discharge[range] * ibias / I_BIAS;
        g = 0.0;
        if (soft_rst) g += 1.0 / r_soft;
        if (acquire) g += 1.0 / r_acquire;
        if (hard_rst) g += 1.0 / r_hard;
        v_last = vout;
        vout = v_base + (vout - v_base) * $exp(-dt * g / c) + i_int * dt / c;
        if (vout > vout_max) vout = vout_max;
        if (vout < vout_min) vout = vout_min;

        // End comparator, timed from the crossing within the step
        threshold = vcm + end_offset;
        above_now = vout > threshold;
        if (above_now != above_raw) begin
            late_ps = $rtoi((vout - threshold) / (vout - v_last) * dt * 1e12);
            above_raw = above_now;
            above <= #($rtoi(end_delay * 1e12) - late_ps) biased ? above_now : 1'bx;
        end

        // Discriminator with hysteresis on its own baseline
        if (hit_raw) hit_now = (i_timing - i_timing_base) > hit_threshold * (1.0 - hit_hysteresis);
        else         hit_now = (i_timing - i_timing_base) > hit_threshold;
        if (hit_now != hit_raw) begin
            hit_raw = hit_now;
            hit <= #($rtoi(hit_delay * 1e12)) biased ? hit_now : 1'bx;
        end
    endtask

    // No bias: the comparators are dead
    always @(ibias)
        if (ibias > 1e-6) begin
            hit = hit_raw;
            above = above_raw;
        end else begin
            hit = 1'bx;
            above = 1'bx;
        end

endmodule
