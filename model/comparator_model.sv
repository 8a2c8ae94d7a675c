// ---------------------------------------------------------------------------
// comparator_model.sv  Threshold filter and trimmed slicer
// ---------------------------------------------------------------------------

module comparator_model (
    input  logic tick,
    input  logic rate,
    input  real  voamp,
    output logic din,
    output real  vthr
);

    import model_pkg::*;

    localparam int  GRID       = 4096;
    localparam real RESOLUTION = 1e-4;

    real trip;
    real rest;
    real tau       [2];
    real slew      [2];
    real slew_step [2];
    real slew_tau  [2];
    real overdrive_points [$];
    real rise_points      [$];
    real fall_points      [$];
    real rise_speed       [GRID];
    real fall_speed       [GRID];
    real progress;
    bit  ready = 1'b0;

    // -----------------------------------------------------------------------
    // Response time against overdrive
    // -----------------------------------------------------------------------

    // The slicer is an integrator that needs the bench's response time to
    // cross from one decision to the other at a steady overdrive, so a
    // short noise excursion moves it only part of the way. Below the
    // smallest measured overdrive the time grows as 1/overdrive, and the
    // speeds are tabulated on a 0.1 mV grid to keep logarithms out of
    // the step.
    function automatic real response_time(real overdrive, ref real times[$]);
        real smallest;
        smallest = overdrive_points[0];
        if (overdrive <= smallest)
            return $exp(times[0]) * smallest / (overdrive > 1e-9 ? overdrive : 1e-9);
        if (overdrive >= overdrive_points[overdrive_points.size() - 1])
            return $exp(times[times.size() - 1]);
        return $exp(interpolate(overdrive_points, times, overdrive));
    endfunction

    function automatic real speed(real overdrive, ref real speeds[GRID]);
        int index;
        if (overdrive >= (GRID - 1) * RESOLUTION) return speeds[GRID - 1];
        // whole and at least zero here, so truncation is the floor
        index = $rtoi(overdrive / RESOLUTION);
        return speeds[index] + (speeds[index + 1] - speeds[index]) *
               (overdrive / RESOLUTION - index);
    endfunction

    // -----------------------------------------------------------------------
    // Setup
    // -----------------------------------------------------------------------

    function automatic void setup();
        check_table("comparator_overdrive_v", "comparator_delay_rise_s");
        check_table("comparator_overdrive_v", "comparator_delay_fall_s");
        trip    = value("comparator_trip_v");
        tau[0]  = value("threshold_tau_s_rate0");
        tau[1]  = value("threshold_tau_s_rate1");
        slew[0] = value("threshold_slew_v_per_s_rate0");
        slew[1] = value("threshold_slew_v_per_s_rate1");
        rest    = value("voamp_idle_v");
        for (int r = 0; r < 2; r++) begin
            slew_step[r] = step_s * slew[r];
            slew_tau[r]  = slew[r] * tau[r];
        end
        read_table("comparator_overdrive_v", overdrive_points);
        read_table("comparator_delay_rise_s", rise_points);
        read_table("comparator_delay_fall_s", fall_points);
        foreach (overdrive_points[k]) begin
            rise_points[k] = $ln(rise_points[k]);
            fall_points[k] = $ln(fall_points[k]);
        end
        rise_speed[0] = 0.0;
        fall_speed[0] = 0.0;
        for (int k = 1; k < GRID; k++) begin
            rise_speed[k] = step_s / response_time(k * RESOLUTION, rise_points);
            fall_speed[k] = step_s / response_time(k * RESOLUTION, fall_points);
        end
        progress = -1.0;
    endfunction

    // -----------------------------------------------------------------------
    // Threshold and decision
    // -----------------------------------------------------------------------

    always_ff @(posedge tick or negedge tick) begin
        real difference;
        real overdrive;
        real next_threshold;

        if (!ready) begin
            setup();
            vthr  <= rest;
            din   <= 1'b0;
            ready  = 1'b1;
        end else begin
            // rate-switched threshold transconductor
            difference     = voamp - vthr;
            next_threshold = vthr + slew_step[rate] * soft_limit(difference / slew_tau[rate]);

            // DIN is high while VOAMP sits below VTHR by more than the trip
            overdrive = trip - difference;
            if (overdrive > 0.0)
                progress += speed(overdrive, rise_speed);
            else
                progress -= speed(-overdrive, fall_speed);
            if (progress >  1.0) progress =  1.0;
            if (progress < -1.0) progress = -1.0;

            vthr <= next_threshold;
            if (progress > 0.0 && !din) din <= 1'b1;
            if (progress < 0.0 &&  din) din <= 1'b0;
        end
    end

endmodule
