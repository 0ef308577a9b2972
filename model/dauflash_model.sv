// Real-number model of the dauflash converter from its input to the thermometer outputs and the encoder clock.

`timescale 1ps / 1fs

// PARAMS holds a string but is left untyped, because Icarus cannot bind a string-typed parameter to
// the parameter of an instantiating module.
module dauflash_model #(
    parameter         PARAMS = "model.params",
    parameter integer SEED   = 1
) (
    input  wire         clk,      // rising edge starts track
    input  real         vin,      // V
    output logic [15:1] t,        // SR latch outputs
    output logic        enc_clk
);

    localparam int MAX_LEVELS = 64;

    // PARAMETERS, AS READ
    string  source, corner;
    integer seed_mismatch;
    real    vrefp, vrefn;
    real    tau_ns, track_ns, memory_frac;
    real    ped_vin[MAX_LEVELS];
    real    ped_mv[MAX_LEVELS];
    integer ped_levels;
    real    trip_v[15:1];
    real    delay_p_ps, delay_n_ps, memory_mv;
    real    clock_p_ns, clock_n_ns, decide_p_ns, decide_n_ns, regen_p_ns, regen_n_ns;
    real    enc_clk_ns, noise_mv;
    bit     loaded = 0;

    // STATE
    real    vh_end = 0.6;       // hold node at the end of the last hold, V
    real    vh_p, vh_n;         // each group's sample of the latest track, V
    real    noise;              // this sample's input noise, V
    integer noise_seed = SEED;

    // PARAMETER FILE
    function automatic bit is_number(string word);
        real value;
        byte c;
        if (word.len() == 0) return 0;
        for (int i = 0; i < word.len(); i++) begin
            c = word[i];
            if (!((c >= "0" && c <= "9") || c == "+" || c == "-" || c == "." || c == "e" || c == "E"))
                return 0;
        end
        return $sscanf(word, "%f", value) == 1;
    endfunction

    string words[$];    // the line being read

    task automatic split(input string line);
        int start;
        byte c;
        start = -1;
        words.delete();
        for (int i = 0; i <= line.len(); i++) begin
            c = (i < line.len()) ? line[i] : " ";
            if (c == "#" || c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13) begin   // tab, line feed, return
                if (start >= 0) words.push_back(line.substr(start, i - 1));
                start = -1;
                if (c == "#") break;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    function automatic real number(string name, int index);
        if (!is_number(words[index]))
            $fatal(1, "%s: %s: '%s' is not a number", PARAMS, name, words[index]);
        return words[index].atoreal();
    endfunction

    function automatic real scalar(string name);
        if (words.size() != 2)
            $fatal(1, "%s: %s takes one value, %0d given", PARAMS, name, words.size() - 1);
        return number(name, 1);
    endfunction

    localparam int NAMES = 22;
    string names [NAMES] = '{"source", "corner", "seed", "vrefp", "vrefn", "tau_ns",
        "track_ns", "memory_frac", "ped_vin", "ped_mv", "trip_v", "delay_p_ps", "delay_n_ps",
        "memory_mv", "clock_p_ns", "clock_n_ns", "decide_p_ns", "decide_n_ns", "regen_p_ns",
        "regen_n_ns", "enc_clk_ns", "noise_mv"};

    task automatic read_params();
        string line, name;
        bit seen[NAMES];
        integer handle, mv_levels, known;

        handle = $fopen(PARAMS, "r");
        if (handle == 0) $fatal(1, "cannot open the parameter file %s", PARAMS);
        while ($fgets(line, handle) > 0) begin
            split(line);
            if (words.size() == 0) continue;
            name = words[0];
            known = -1;
            for (int i = 0; i < NAMES; i++) if (names[i] == name) known = i;
            if (known < 0) $fatal(1, "%s: unknown parameter %s", PARAMS, name);
            if (seen[known]) $fatal(1, "%s: %s is given twice", PARAMS, name);
            seen[known] = 1;
            if (words.size() < 2) $fatal(1, "%s: %s has no value", PARAMS, name);
            if (name == "source") begin
                source = words[1];
                if (words.size() != 2 || !(source == "extracted" || source == "schematic"))
                    $fatal(1, "%s: source must be extracted or schematic", PARAMS);
            end else if (name == "corner")
                corner = words[1];
            else if (name == "seed")
                seed_mismatch = int'(scalar(name));
            else if (name == "vrefp")
                vrefp = scalar(name);
            else if (name == "vrefn")
                vrefn = scalar(name);
            else if (name == "tau_ns")
                tau_ns = scalar(name);
            else if (name == "track_ns")
                track_ns = scalar(name);
            else if (name == "memory_frac")
                memory_frac = scalar(name);
            else if (name == "ped_vin") begin
                ped_levels = words.size() - 1;
                if (ped_levels < 2 || ped_levels > MAX_LEVELS)
                    $fatal(1, "%s: ped_vin needs 2 to %0d levels", PARAMS, MAX_LEVELS);
                for (int i = 0; i < ped_levels; i++) ped_vin[i] = number(name, i + 1);
            end else if (name == "ped_mv") begin
                mv_levels = words.size() - 1;
                if (mv_levels > MAX_LEVELS) $fatal(1, "%s: ped_mv has too many values", PARAMS);
                for (int i = 0; i < mv_levels; i++) ped_mv[i] = number(name, i + 1);
            end else if (name == "trip_v") begin
                if (words.size() != 16)
                    $fatal(1, "%s: trip_v takes 15 values, %0d given", PARAMS, words.size() - 1);
                for (int k = 1; k <= 15; k++) trip_v[k] = number(name, k);
            end else if (name == "delay_p_ps")
                delay_p_ps = scalar(name);
            else if (name == "delay_n_ps")
                delay_n_ps = scalar(name);
            else if (name == "memory_mv")
                memory_mv = scalar(name);
            else if (name == "clock_p_ns")
                clock_p_ns = scalar(name);
            else if (name == "clock_n_ns")
                clock_n_ns = scalar(name);
            else if (name == "decide_p_ns")
                decide_p_ns = scalar(name);
            else if (name == "decide_n_ns")
                decide_n_ns = scalar(name);
            else if (name == "regen_p_ns")
                regen_p_ns = scalar(name);
            else if (name == "regen_n_ns")
                regen_n_ns = scalar(name);
            else if (name == "enc_clk_ns")
                enc_clk_ns = scalar(name);
            else if (name == "noise_mv")
                noise_mv = scalar(name);
        end
        $fclose(handle);

        // CONSISTENCY
        for (int i = 0; i < NAMES; i++)
            if (!seen[i]) $fatal(1, "%s: %s is missing", PARAMS, names[i]);
        if (mv_levels != ped_levels)
            $fatal(1, "%s: ped_mv has %0d values for %0d levels of ped_vin", PARAMS, mv_levels, ped_levels);
        for (int i = 1; i < ped_levels; i++)
            if (ped_vin[i] <= ped_vin[i - 1]) $fatal(1, "%s: ped_vin is not ascending", PARAMS);
        for (int k = 1; k <= 15; k++)
            if (trip_v[k] <= vrefn || trip_v[k] >= vrefp)
                $fatal(1, "%s: trip point %0d lies outside vrefn to vrefp", PARAMS, k);
        if (tau_ns <= 0 || track_ns <= 0 || noise_mv < 0)
            $fatal(1, "%s: tau_ns and track_ns must be positive and noise_mv not negative", PARAMS);
        if (track_ns + delay_p_ps * 1e-3 <= 0 || track_ns + delay_n_ps * 1e-3 <= 0)
            $fatal(1, "%s: a group samples before its track starts", PARAMS);
        if (track_ns + delay_p_ps * 1e-3 >= clock_p_ns || track_ns + delay_n_ps * 1e-3 >= clock_n_ns)
            $fatal(1, "%s: a group's clock comes before its sampling instant", PARAMS);
        if (enc_clk_ns - 0.1 <= clock_p_ns || enc_clk_ns - 0.1 <= clock_n_ns)
            $fatal(1, "%s: enc_clk_ns leaves no time to decide", PARAMS);
    endtask

    initial begin
        t = '0;
        enc_clk = 0;
        read_params();
        loaded = 1;
    end

    // PEDESTAL PLUS KICK
    // Linear between the measured levels and held at the end values outside them.
    function automatic real pedestal(real level);
        if (level <= ped_vin[0]) return ped_mv[0] * 1e-3;
        for (int i = 1; i < ped_levels; i++)
            if (level <= ped_vin[i])
                return 1e-3 * (ped_mv[i - 1] + (ped_mv[i] - ped_mv[i - 1])
                    * (level - ped_vin[i - 1]) / (ped_vin[i] - ped_vin[i - 1]));
        return ped_mv[ped_levels - 1] * 1e-3;
    endfunction

    // TRACK
    // The hold node follows vin through one pole tau_ns, and memory_frac of the last held value's
    // distance from the input at the start of track is left over. memory_frac is the whole residue,
    // the pole's own exp(-track_ns / tau_ns) included, so the pole starts from the input itself.
    // Between steps vin is taken as linear, for which the step below is exact.
    real step_ps;

    task automatic follow(inout real vh, inout real v_last, input real until_ps, input real from_ps);
        real now_ps, span, decay, slope_tau;
        now_ps = from_ps;
        while (now_ps < until_ps - 1e-6) begin
            span = (until_ps - now_ps < step_ps) ? until_ps - now_ps : step_ps;
            decay = $exp(-span / (tau_ns * 1e3));
            #(span);
            now_ps = now_ps + span;
            slope_tau = (vin - v_last) / span * tau_ns * 1e3;
            vh = vin - slope_tau + (vh - v_last + slope_tau) * decay;
            v_last = vin;
        end
    endtask

    always @(posedge clk) begin : track
        real vh, v_last, residue, first_ps, second_ps;
        bit  p_first;
        if (!loaded) wait (loaded);
        step_ps = tau_ns * 1e3 / 16;
        residue = memory_frac * (vh_end - vin);
        vh = vin;
        v_last = vin;
        noise = noise_mv * 1e-3 * $dist_normal(noise_seed, 0, 1000000) * 1e-6;

        // Each group's effective sampling instant, the earlier one first.
        p_first = delay_p_ps <= delay_n_ps;
        first_ps = track_ns * 1e3 + (p_first ? delay_p_ps : delay_n_ps);
        second_ps = track_ns * 1e3 + (p_first ? delay_n_ps : delay_p_ps);
        follow(vh, v_last, first_ps, 0.0);
        if (p_first) vh_p = vh + residue; else vh_n = vh + residue;
        follow(vh, v_last, second_ps, first_ps);
        if (p_first) vh_n = vh + residue; else vh_p = vh + residue;
    end

    // DECISIONS
    // A slice decides on its group's sample plus pedestal, kick and noise, against its own trip
    // point moved by its memory of the last decision. It needs decide - regen * ln(|overdrive| / 1 mV),
    // at least 0.2 ns, and one that has not decided by enc_clk_ns - 0.1 ns keeps its last output.
    task automatic decide(input int first, input int last, input real level, input real clock_ns,
                          input real decide_ns, input real regen_ns);
        real trip, overdrive_mv, time_ns;
        for (int k = first; k <= last; k++) begin
            trip = trip_v[k] + (t[k] ? memory_mv : -memory_mv) * 1e-3;
            overdrive_mv = (level - trip) * 1e3;
            if (overdrive_mv == 0.0) continue;
            time_ns = decide_ns - regen_ns * $ln(overdrive_mv < 0 ? -overdrive_mv : overdrive_mv);
            if (time_ns < 0.2) time_ns = 0.2;
            if (clock_ns + time_ns <= enc_clk_ns - 0.1)
                t[k] <= #(time_ns * 1e3) (overdrive_mv > 0);
        end
    endtask

    always @(posedge clk) begin : group_p
        real level;
        if (!loaded) wait (loaded);
        #(clock_p_ns * 1e3);
        level = vh_p + pedestal(vh_p) + noise;
        decide(1, 7, level, clock_p_ns, decide_p_ns, regen_p_ns);
    end

    always @(posedge clk) begin : group_n
        real level;
        if (!loaded) wait (loaded);
        #(clock_n_ns * 1e3);
        level = vh_n + pedestal(vh_n) + noise;
        decide(8, 15, level, clock_n_ns, decide_n_ns, regen_n_ns);
        vh_end = vh_n + pedestal(vh_n);
    end

    // ENCODER CLOCK
    // enc_clk repeats clk's high phase enc_clk_ns later.
    always @(posedge clk) if (loaded) enc_clk <= #(enc_clk_ns * 1e3) 1'b1;
    always @(negedge clk) if (loaded) enc_clk <= #(enc_clk_ns * 1e3) 1'b0;

endmodule
