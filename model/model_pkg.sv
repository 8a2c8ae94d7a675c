// ---------------------------------------------------------------------------
// model_pkg.sv  Parameter store, tables and noise of the model
// ---------------------------------------------------------------------------

package model_pkg;

    // -----------------------------------------------------------------------
    // Time step
    // -----------------------------------------------------------------------

    real step_s = 0.0;

    // -----------------------------------------------------------------------
    // Parameter store
    // -----------------------------------------------------------------------

    // A name given once is a scalar, a name repeated in order is a table,
    // and a line starting with # is a comment.
    real entries [string][$];

    function automatic void load(string path);
        int    file;
        int    fields;
        string line;
        string name;
        real   number;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        while ($fgets(line, file) != 0) begin
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%s %e", name, number);
            if (fields != 2) $fatal(1, "model: unreadable line in %s: %s", path, line);
            entries[name].push_back(number);
        end
        $fclose(file);
    endfunction

    function automatic real value(string name);
        if (!entries.exists(name))     $fatal(1, "model: parameter %s missing", name);
        if (entries[name].size() != 1) $fatal(1, "model: parameter %s is a table", name);
        return entries[name][0];
    endfunction

    function automatic int table_size(string name);
        if (!entries.exists(name)) $fatal(1, "model: table %s missing", name);
        return entries[name].size();
    endfunction

    function automatic void read_table(string name, ref real points[$]);
        if (!entries.exists(name)) $fatal(1, "model: table %s missing", name);
        points = entries[name];
    endfunction

    // -----------------------------------------------------------------------
    // Table lookup
    // -----------------------------------------------------------------------

    // Piecewise-linear y(x) on rising x, with the end segments extended.
    function automatic real interpolate(ref real x_points[$], ref real y_points[$], input real x);
        int k;
        k = 1;
        while (k < x_points.size() - 1 && x > x_points[k]) k++;
        return y_points[k - 1] + (y_points[k] - y_points[k - 1]) *
               (x - x_points[k - 1]) / (x_points[k] - x_points[k - 1]);
    endfunction

    function automatic void check_table(string x_name, string y_name);
        if (table_size(x_name) < 2 || table_size(x_name) != table_size(y_name))
            $fatal(1, "model: tables %s and %s differ or are too short", x_name, y_name);
        for (int k = 1; k < entries[x_name].size(); k++)
            if (entries[x_name][k] <= entries[x_name][k - 1])
                $fatal(1, "model: table %s does not rise", x_name);
    endfunction

    // -----------------------------------------------------------------------
    // Gaussian noise
    // -----------------------------------------------------------------------

    // xorshift64* for uniforms, Marsaglia's polar method for pairs of unit
    // normals, which needs no sine or cosine
    typedef struct {
        logic [63:0] state;
        real         spare;
        bit          has_spare;
    } noise_t;

    function automatic void seed_noise(ref noise_t source, input longint seed);
        source.state     = 64'h9E3779B97F4A7C15 ^ seed;
        if (source.state == 0) source.state = 64'd1;
        source.has_spare = 1'b0;
    endfunction

    function automatic real uniform(ref noise_t source);
        logic [63:0] x;
        x = source.state;
        x = x ^ (x >> 12);
        x = x ^ (x << 25);
        x = x ^ (x >> 27);
        source.state = x;
        x = x * 64'h2545F4914F6CDD1D;
        return (real'(x[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal(ref noise_t source);
        real u;
        real v;
        real square;
        real scale;
        if (source.has_spare) begin
            source.has_spare = 1'b0;
            return source.spare;
        end
        // each draw a statement, which Verilator inlines without a lambda
        do begin
            u      = uniform(source);
            u      = 2.0 * u - 1.0;
            v      = uniform(source);
            v      = 2.0 * v - 1.0;
            square = u * u + v * v;
        end while (square >= 1.0 || square == 0.0);
        scale            = $sqrt(-2.0 * $ln(square) / square);
        source.spare     = v * scale;
        source.has_spare = 1'b1;
        return u * scale;
    endfunction

    // -----------------------------------------------------------------------
    // Saturation
    // -----------------------------------------------------------------------

    // Lambert's continued fraction to the third term, within 3 % of tanh
    // and exact at its limits, for the per-step slew laws.
    function automatic real soft_limit(real x);
        real square;
        if (x >  3.0) return  1.0;
        if (x < -3.0) return -1.0;
        square = x * x;
        return x * (27.0 + square) / (27.0 + 9.0 * square);
    endfunction

endpackage
