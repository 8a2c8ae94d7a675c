// ---------------------------------------------------------------------------
// ratwake_model.sv  Real-number model of the whole receiver
// ---------------------------------------------------------------------------

module ratwake_model (
    input  logic         tick,
    input  logic         carrier,
    input  real          power_dbm,
    input  logic         noise_on,
    input  longint       seed,
    input  logic         rate,
    input  logic         len,
    input  logic [8:0]   thr,
    input  logic [255:0] cw,
    input  logic         rst_n,
    output real          voamp,
    output real          vthr,
    output logic         din,
    output logic         clk,
    output logic         ddin,
    output logic         en,
    output logic         wu
);

    real ladder;

    frontend_model frontend (
        .tick      (tick),
        .carrier   (carrier),
        .power_dbm (power_dbm),
        .ladder    (ladder)
    );

    bba_model bba (
        .tick     (tick),
        .noise_on (noise_on),
        .seed     (seed),
        .ladder   (ladder),
        .voamp    (voamp)
    );

    comparator_model comparator (
        .tick  (tick),
        .rate  (rate),
        .voamp (voamp),
        .din   (din),
        .vthr  (vthr)
    );

    cdr_model cdr (
        .tick (tick),
        .rate (rate),
        .din  (din),
        .en   (en),
        .clk  (clk),
        .ddin (ddin)
    );

    // logic RTL as it is synthesised
    ratwake_logic logic_core (.*);

endmodule
