// ---------------------------------------------------------------------------
// cdr_model.sv  Gated ring oscillator and delay element
// ---------------------------------------------------------------------------

module cdr_model (
    input  logic tick,
    input  logic rate,
    input  logic din,
    input  logic en,
    output logic clk,
    output logic ddin
);

    import model_pkg::*;

    real  period        [2];
    real  high_time     [2];
    real  delay         [2];
    real  restart       [2];
    real  enable_start  [2];
    real  stop          [2];
    real  now;
    real  edge_time;
    real  next_rise;
    real  next_fall;
    logic last_din;
    logic gate;
    logic last_gate;
    logic last_en;
    bit   ready = 1'b0;

    // -----------------------------------------------------------------------
    // Setup
    // -----------------------------------------------------------------------

    function automatic void setup();
        for (int r = 0; r < 2; r++) begin
            period[r]       = value($sformatf("oscillator_period_s_rate%0d", r));
            high_time[r]    = value($sformatf("clock_high_s_rate%0d", r));
            delay[r]        = value($sformatf("delay_element_s_rate%0d", r));
            restart[r]      = value($sformatf("restart_s_rate%0d", r));
            enable_start[r] = value($sformatf("first_edge_enable_s_rate%0d", r));
            stop[r]         = value($sformatf("clock_stop_s_rate%0d", r));
        end
        now        = 0.0;
        edge_time  = -1.0;
        last_din   = 1'b0;
        last_gate  = 1'b0;
        last_en    = 1'b0;
        next_rise  = -1.0;
        next_fall  = -1.0;
    endfunction

    // -----------------------------------------------------------------------
    // Delay element, gate and ring
    // -----------------------------------------------------------------------

    // DDIN follows DIN once DIN has held for the delay element, so a shorter
    // pulse is lost, as in the starved stage. G = XNOR(DIN, DDIN) and EN
    // hold the ring. CLK falls the bench's stop time after the hold starts,
    // and rises the restart time after G releases the ring (the enable time
    // when EN releases it), then every period.
    always_ff @(posedge tick or negedge tick) begin
        if (!ready) begin
            setup();
            clk   <= 1'b0;
            ddin  <= 1'b0;
            ready  = 1'b1;
        end else begin
            now += step_s;

            // inertial delay element
            if (din != last_din) begin
                last_din  = din;
                edge_time = now;
            end
            if (ddin != last_din && now - edge_time >= delay[rate])
                ddin <= last_din;
            gate = ddin == last_din;

            // hold and release
            if (!(gate && en)) begin
                if (last_gate && last_en) next_fall = now + stop[rate];
                next_rise = -1.0;
            end else if (!(last_gate && last_en)) begin
                next_rise = now + (last_gate ? enable_start[rate] : restart[rate]);
            end
            last_gate = gate;
            last_en   = en;

            // ring edges
            if (next_rise >= 0.0 && now >= next_rise) begin
                clk       <= 1'b1;
                next_fall  = next_rise + high_time[rate];
                next_rise += period[rate];
            end else if (next_fall >= 0.0 && now >= next_fall) begin
                clk       <= 1'b0;
                next_fall  = -1.0;
            end
        end
    end

endmodule
