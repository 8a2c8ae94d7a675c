// ---------------------------------------------------------------------------
// frontend_model.sv  Match, detector ladders and replica bias
// ---------------------------------------------------------------------------

module frontend_model (
    input  logic tick,
    input  logic carrier,
    input  real  power_dbm,
    output real  ladder
);

    import model_pkg::*;

    real power_points [$];
    real level_points [$];
    real polarity;
    real decay;
    real settled;
    real last_power;
    bit  ready = 1'b0;

    // -----------------------------------------------------------------------
    // Conversion at 433 MHz
    // -----------------------------------------------------------------------

    // The ladder difference is interpolated as a power law between the
    // bench's points, and below the lowest point it keeps square law
    // (ladder difference proportional to input power).
    function automatic real conversion(real power);
        real lowest;
        lowest = power_points[0];
        if (power < lowest)
            return polarity * $exp(level_points[0] + (power - lowest) * $ln(10.0) / 10.0);
        return polarity * $exp(interpolate(power_points, level_points, power));
    endfunction

    // -----------------------------------------------------------------------
    // Setup
    // -----------------------------------------------------------------------

    function automatic void setup();
        check_table("frontend_power_dbm", "frontend_ladder_v");
        read_table("frontend_power_dbm", power_points);
        read_table("frontend_ladder_v", level_points);
        polarity = level_points[0] < 0.0 ? -1.0 : 1.0;
        foreach (level_points[k]) begin
            if (level_points[k] * polarity <= 0.0)
                $fatal(1, "model: ladder difference changes sign over power");
            level_points[k] = $ln(polarity * level_points[k]);
        end
        decay      = $exp(-step_s / value("ladder_tau_s"));
        last_power = power_dbm;
        settled    = conversion(power_dbm);
    endfunction

    // -----------------------------------------------------------------------
    // Ladder pole
    // -----------------------------------------------------------------------

    always_ff @(posedge tick or negedge tick) begin
        if (!ready) begin
            setup();
            ladder <= 0.0;
            ready   = 1'b1;
        end else begin
            if (power_dbm != last_power) begin
                settled    = conversion(power_dbm);
                last_power = power_dbm;
            end
            ladder <= (carrier ? settled : 0.0) + (ladder - (carrier ? settled : 0.0)) * decay;
        end
    end

endmodule
