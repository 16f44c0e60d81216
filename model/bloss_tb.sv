// Testbench of the Bloss model that clocks it and writes its output as a table.
`timescale 1ns / 1fs

module bloss_tb;
    bit clk;
    bit en = 1'b1;
    bit strobe;
    logic [2:0] code;
    real amplitude;
    real frequency;
    real rf_in;
    real if_out;

    // RUN CONDITIONS
    real fclk;
    real tck;
    real start;
    real stop;
    real step;          // output grid of a waveform run
    real read_early;    // reads this long before the clock falls
    integer count;      // reads of a read run
    integer code_value;
    real sleep_from;    // en low from here
    real sleep_until;   // to here, when both are given
    string mode;
    string path;
    bit configured;

    bloss chain (
        .clk(clk),
        .en(en),
        .code(code),
        .rf_amplitude(amplitude),
        .rf_frequency(frequency),
        .strobe(strobe),
        .rf_in(rf_in),
        .if_out(if_out)
    );

    function automatic real period();
        return 1.0 / fclk;
    endfunction

    // $realtime is copied before any arithmetic, because Verilator 5.046 rounds it inside a product.
    task automatic wait_until(input real t);
        real units;
        units = $realtime;
        if (t * 1e9 < units) $fatal(1, "time %g lies in the past", t);
        #(t * 1e9 - units);
    endtask

    // The output at time t, after the model has seen the strobe
    task automatic observe(input real t);
        wait_until(t);
        strobe = 1;
        #0.000001;
        strobe = 0;
    endtask

    initial begin
        integer channel;
        integer points;
        integer first;
        integer k;
        real t;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=wave|reads");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
        if (!$value$plusargs("code=%d", code_value)) $fatal(1, "no +code=N");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude=V");
        if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "no +frequency=HZ");
        if (!$value$plusargs("fclk=%f", fclk)) $fatal(1, "no +fclk=HZ");
        if (!$value$plusargs("tck=%f", tck)) $fatal(1, "no +tck=S");
        if (!$value$plusargs("start=%f", start)) $fatal(1, "no +start=S");
        if (code_value < 0 || code_value > 7) $fatal(1, "code %0d outside 0 to 7", code_value);
        code = 3'(code_value);
        channel = $fopen(path, "w");
        if (channel == 0) $fatal(1, "cannot write %s", path);
        configured = 1;

        // WAVEFORM
        // The carrier and the output on a uniform grid, as ngspice's wrdata writes them
        if (mode == "wave") begin
            if (!$value$plusargs("stop=%f", stop)) $fatal(1, "no +stop=S");
            if (!$value$plusargs("step=%f", step)) $fatal(1, "no +step=S");
            points = int'($floor((stop - start) / step)) + 1;
            for (k = 0; k < points; k++) begin
                t = start + k * step;
                observe(t);
                $fwrite(channel, "%.16e %.12e %.12e %.12e %.12e\n", t, rf_in / 2.0, -rf_in / 2.0, if_out / 2.0, -if_out / 2.0);
            end

        // READS
        // Once a period late in the rank-2 hold, at the times that conversion::reads uses
        end else if (mode == "reads") begin
            if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count=N");
            if (!$value$plusargs("read_early=%f", read_early)) $fatal(1, "no +read_early=S");
            first = int'($ceil((start - tck) / period() - 1e-6));
            for (k = 0; k < count; k++) begin
                t = tck + (first + k) * period() + period() / 2.0 - read_early;
                observe(t);
                $fwrite(channel, "%.16e %.12e %.12e\n", t, if_out / 2.0, -if_out / 2.0);
            end
        end else begin
            $fatal(1, "unknown mode %s", mode);
        end
        $fclose(channel);
        $finish;
    end

    // POWER-DOWN WINDOW
    initial begin
        bit from_given;
        bit until_given;
        from_given = $value$plusargs("sleep_from=%f", sleep_from);
        until_given = $value$plusargs("sleep_until=%f", sleep_until);
        if (from_given != until_given) $fatal(1, "+sleep_from and +sleep_until go together");
        if (from_given) begin
            if (sleep_from <= 0.0 || sleep_until <= sleep_from) $fatal(1, "the power-down window must lie after time zero and end after it starts");
            wait (configured);
            wait_until(sleep_from);
            en = 0;
            wait_until(sleep_until);
            en = 1;
        end
    end

    // CLOCK
    // Edges at absolute times, so that rounding to the time step cannot build up.
    initial begin
        integer k;
        wait (configured);
        for (k = 0; ; k++) begin
            wait_until(tck + k * period());
            clk = 1;
            wait_until(tck + k * period() + period() / 2.0);
            clk = 0;
        end
    end
endmodule
