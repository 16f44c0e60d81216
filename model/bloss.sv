// Real-number model of the Bloss chain from rfp minus rfn to ifp minus ifn.
`timescale 1ns / 1fs

module bloss (
    input  logic       clk,
    input  logic       en,            // low powers the chain down
    input  logic [2:0] code,
    input  real        rf_amplitude,  // rfp minus rfn, peak
    input  real        rf_frequency,
    input  logic       strobe,
    output real        rf_in,         // rfp minus rfn at the last strobe
    output real        if_out         // ifp minus ifn at the last strobe
);
    localparam real PI = 3.14159265358979323846;

    // FITTED PARAMETERS
    real buffer_gain;
    real track_pole;       // Hz
    real hold_gain;        // held level at the rank-2 copy over the tracked one
    real sample_delay;     // clock edge to the sampling instant, s
    real transfer_delay;   // sampling instant to the rank-2 step, s
    real rank2_gain;
    real rank2_offset;     // V, at the VGA input
    real wake_time;        // s, en rising to a settled output
    real vga_gain[8];
    real vga_pole[8];      // Hz
    real vga_cubic[8];     // 1/V^2
    real vga_quintic[8];   // 1/V^4
    real vga_limit[8];     // V, input beyond which the output is flat
    real vga_offset[8];    // V
    real vga_highpass[8];  // Hz, the servo's corner, 0 without a servo

    // RUN CONDITIONS
    real jitter;           // rms, s
    logic [63:0] state;

    // STATE
    bit running;           // set by the first rising edge
    real track_start;
    real held;
    real update_time;
    real start_level;
    real target;
    real servo_start;      // the servo's low-pass of the output at update_time
    bit settled;           // set at the first rank-2 step
    bit slept;             // set when en falls
    real awake_at;         // s, when the output is settled again after en rose

    // $realtime is copied before any arithmetic, because Verilator 5.046 rounds it to whole
    // units inside a product.
    function automatic real now();
        real units;
        units = $realtime;
        return units * 1e-9;
    endfunction

    // GAUSSIAN CLOCK JITTER
    // xorshift64* and Box-Muller, so that every simulator draws the same numbers for a seed
    function automatic real uniform();
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // TANK, BUFFER AND RANK-1 TRACK
    function automatic real carrier(input real t);
        return rf_amplitude * $sin(2.0 * PI * rf_frequency * t);
    endfunction

    // Steady one-pole response of the tracking path to the carrier
    function automatic real tracking(input real t);
        real ratio;
        ratio = rf_frequency / track_pole;
        return buffer_gain * rf_amplitude / $sqrt(1.0 + ratio * ratio)
            * $sin(2.0 * PI * rf_frequency * t - $atan(ratio));
    endfunction

    // C1 since the track began: the steady response plus the decay of what was held before
    function automatic real rank1(input real t);
        return tracking(t) + (held - tracking(track_start))
            * $exp(-2.0 * PI * track_pole * (t - track_start));
    endfunction

    // VGA
    function automatic real compress(input real x);
        real clipped;
        clipped = x;
        if (clipped > vga_limit[code]) clipped = vga_limit[code];
        if (clipped < -vga_limit[code]) clipped = -vga_limit[code];
        return clipped * (1.0 + clipped * clipped * (vga_cubic[code] + clipped * clipped * vga_quintic[code]));
    endfunction

    // The output stage heads for target with the VGA pole.
    function automatic real stage(input real t);
        return target + (start_level - target) * $exp(-2.0 * PI * vga_pole[code] * (t - update_time));
    endfunction

    // OFFSET SERVO
    // A first-order high-pass is the stage less its own low-pass at the corner. The low-pass of
    // the stage's exponential is solved in closed form, so that it needs no time step.
    function automatic real servo(input real t);
        real elapsed;
        real share;
        if (vga_highpass[code] == 0.0) return 0.0;
        elapsed = t - update_time;
        share = vga_highpass[code] / (vga_highpass[code] - vga_pole[code]);
        return target + (start_level - target) * share * $exp(-2.0 * PI * vga_pole[code] * elapsed)
            + (servo_start - target - (start_level - target) * share) * $exp(-2.0 * PI * vga_highpass[code] * elapsed);
    endfunction

    function automatic real vga(input real t);
        return stage(t) - servo(t);
    endfunction

    // PARAMETERS
    localparam integer FRONT = 8;
    localparam integer COUNT = FRONT + 7 * 8;

    function automatic string parameter_name(input integer slot);
        string prefix;
        case (slot)
            0: return "buffer_gain";
            1: return "track_pole";
            2: return "hold_gain";
            3: return "sample_delay";
            4: return "transfer_delay";
            5: return "rank2_gain";
            6: return "rank2_offset";
            7: return "wake_time";
            default: ;
        endcase
        case ((slot - FRONT) / 8)
            0: prefix = "vga_gain";
            1: prefix = "vga_pole";
            2: prefix = "vga_cubic";
            3: prefix = "vga_quintic";
            4: prefix = "vga_limit";
            5: prefix = "vga_offset";
            default: prefix = "vga_highpass";
        endcase
        return $sformatf("%s_%0d", prefix, (slot - FRONT) % 8);
    endfunction

    // Every name once, each with one number, and no other.
    task automatic load(input string path);
        integer channel;
        integer items;
        integer slot;
        integer found;
        integer k;
        string name;
        real value;
        real values[COUNT];
        bit seen[COUNT];
        channel = $fopen(path, "r");
        if (channel == 0) $fatal(1, "no parameter file %s", path);
        for (slot = 0; slot < COUNT; slot++) seen[slot] = 0;
        while (!$feof(channel)) begin
            items = $fscanf(channel, " %s %f ", name, value);
            if (items == -1) break;
            if (items != 2) $fatal(1, "%s: garbled line at %s", path, name);
            found = -1;
            for (slot = 0; slot < COUNT; slot++) begin
                if (name == parameter_name(slot)) found = slot;
            end
            if (found < 0) $fatal(1, "%s: %s is no parameter of the model", path, name);
            if (seen[found]) $fatal(1, "%s: %s is given twice", path, name);
            seen[found] = 1;
            values[found] = value;
        end
        $fclose(channel);
        for (slot = 0; slot < COUNT; slot++) begin
            if (!seen[slot]) $fatal(1, "%s names no %s", path, parameter_name(slot));
        end

        buffer_gain = values[0];
        track_pole = values[1];
        hold_gain = values[2];
        sample_delay = values[3];
        transfer_delay = values[4];
        rank2_gain = values[5];
        rank2_offset = values[6];
        wake_time = values[7];
        for (k = 0; k < 8; k++) begin
            vga_gain[k] = values[FRONT + k];
            vga_pole[k] = values[FRONT + 8 + k];
            vga_cubic[k] = values[FRONT + 16 + k];
            vga_quintic[k] = values[FRONT + 24 + k];
            vga_limit[k] = values[FRONT + 32 + k];
            vga_offset[k] = values[FRONT + 40 + k];
            vga_highpass[k] = values[FRONT + 48 + k];
        end
        if (track_pole <= 0.0) $fatal(1, "%s: track_pole must be positive", path);
        if (wake_time < 0.0) $fatal(1, "%s: wake_time must not be negative", path);
        for (k = 0; k < 8; k++) begin
            if (vga_pole[k] <= 0.0 || vga_limit[k] <= 0.0) $fatal(1, "%s: code %0d needs a positive pole and limit", path, k);
            if (vga_highpass[k] < 0.0 || vga_highpass[k] >= vga_pole[k]) $fatal(1, "%s: code %0d needs a high-pass corner from 0 to below its pole", path, k);
        end
    endtask

    initial begin
        string path;
        longint seed;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
        load(path);
        if (!$value$plusargs("jitter=%f", jitter)) jitter = 0.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        state = 64'(seed) ^ 64'h9E3779B97F4A7C15;
        held = 0.0;
        track_start = 0.0;
        update_time = 0.0;
        start_level = 0.0;
        target = 0.0;
        servo_start = 0.0;
        settled = 0;
        slept = 0;
        awake_at = 0.0;
        rf_in = 0.0;
        if_out = 0.0;
    end

    // POWER-DOWN
    // en low drops the held samples and the servo's state, and the outputs sit at zero. After
    // en rises the output is taken as unsettled, and reads zero, for the fitted wake-up time;
    // the chain then starts as from its operating point. en high from time zero is awake.
    function automatic bit awake();
        return en && (!slept || now() >= awake_at);
    endfunction

    always @(negedge en) begin
        slept = 1;
        running = 0;
        settled = 0;
        held = 0.0;
    end

    always @(posedge en) begin
        if (slept) awake_at = now() + wake_time;
    end

    // CLOCK EDGES
    // Rank 1 tracks while the clock is high and samples on its falling edge, late by the
    // phase generator's delay and jittered.
    always @(posedge clk) begin
        if (awake()) begin
            track_start = now() + sample_delay;
            running = 1;
        end
    end

    // A falling edge before the first rising one is the clock's first value, not an edge.
    always @(negedge clk) begin
        real edge_time;
        real sample_time;
        if (running && awake()) begin
            edge_time = now();
            sample_time = edge_time + sample_delay + jitter * gauss();
            held = rank1(sample_time);
            if (sample_time + transfer_delay <= edge_time) $fatal(1, "the rank-2 step falls before the clock edge");
            #((sample_time + transfer_delay - edge_time) * 1e9);

            // en may have fallen during the transfer.
            if (awake()) begin
                // The servo starts settled on the VGA's output at zero input, as the transistor
                // benches start from an operating point that solves it before the clock runs. The
                // offset that the clocked ranks add (rank2_offset) then decays with the corner.
                if (!settled) begin
                    target = vga_gain[code] * compress(rank2_offset) + vga_offset[code];
                    start_level = target;
                    servo_start = vga_offset[code];
                    settled = 1;
                end

                // Rank 2 copies the held sample, and the VGA output heads for its new level.
                servo_start = servo(sample_time + transfer_delay);
                start_level = stage(sample_time + transfer_delay);
                update_time = sample_time + transfer_delay;
                target = vga_gain[code] * compress(rank2_gain * hold_gain * held + rank2_offset) + vga_offset[code];
            end
        end
    end

    // OUTPUT
    always @(posedge strobe) begin
        rf_in = carrier(now());
        if_out = (awake() && settled) ? vga(now()) : 0.0;
    end
endmodule
