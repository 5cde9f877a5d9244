// -----------------------------------------------------------------------------
// density_sampler.v: code-density testbench of the maple_ring model
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module density_sampler;
    localparam PAIRS = 44, CODES = 88;

    wire [43:0] TP, TN;
    wire        CNT_CLK;
    supply1     VDD;
    supply0     VSS;

    maple_ring dut (.VDD(VDD), .VSS(VSS), .VCTRL(1'b0), .TP(TP), .TN(TN), .CNT_CLK(CNT_CLK));

    // The decode table is read by an unconnected second instance, so its file is checked like the
    // model's. It is the model's own file unless +table names another one.
    maple_ring reference (.VDD(VDD), .VSS(VSS), .VCTRL(1'b0), .TP(), .TN(), .CNT_CLK());

    string     taps, table_file, hits_file, out_file, trace_file;
    real       strobe;
    int        trace;

    // -------------------------------------------------------------------------
    // Counters
    // -------------------------------------------------------------------------
    longint rises = 0, falls = 0;
    reg     clock_was = 1'bx;

    always @(CNT_CLK) begin
        if (clock_was === 1'b0 && CNT_CLK === 1'b1) rises++;
        if (clock_was === 1'b1 && CNT_CLK === 1'b0) falls++;
        clock_was = CNT_CLK;
    end

    // -------------------------------------------------------------------------
    // Decode table
    // -------------------------------------------------------------------------
    reg [43:0] states [0:CODES-1];
    real       starts [0:CODES-1];
    bit        by_rise [0:CODES-1];
    int        lag [0:CODES-1];

    // state after each of the 88 crossings in time order; pair 0 rising is code 0
    task automatic build_table;
        real when [0:CODES-1];
        int  rank [0:CODES-1];

        for (int pair = 0; pair < PAIRS; pair++) begin
            when[2 * pair] = reference.rise[pair];
            when[2 * pair + 1] = reference.fall[pair];
        end
        for (int crossing = 0; crossing < CODES; crossing++) begin
            rank[crossing] = 0;
            for (int other = 0; other < CODES; other++)
                if (when[other] < when[crossing] || (when[other] == when[crossing] && other < crossing))
                    rank[crossing]++;
            starts[rank[crossing]] = when[crossing];
        end
        for (int code = 0; code < CODES; code++)
            for (int pair = 0; pair < PAIRS; pair++)
                states[code][pair] = rank[2 * pair] < rank[2 * pair + 1]
                    ? rank[2 * pair] <= code && code < rank[2 * pair + 1]
                    : !(rank[2 * pair + 1] <= code && code < rank[2 * pair]);

        // Coarse count of a code is the rising-edge counter in the middle half of the period and
        // the falling-edge counter elsewhere, less one where the code starts after that edge.
        // Each counter must therefore keep still across the codes that use it.
        if (reference.cnt_rise > starts[CODES / 4] && reference.cnt_rise < starts[3 * CODES / 4])
            $fatal(1, "%s: CNT_CLK rises within the middle half of the codes", table_file);
        if (reference.cnt_fall < starts[CODES / 4] || reference.cnt_fall > starts[3 * CODES / 4])
            $fatal(1, "%s: CNT_CLK falls outside the middle half of the codes", table_file);
        for (int code = 0; code < CODES; code++) begin
            by_rise[code] = code >= CODES / 4 && code < 3 * CODES / 4;
            lag[code] = starts[code] >= (by_rise[code] ? reference.cnt_rise : reference.cnt_fall);
        end
    endtask

    // search onward from the last code, since sorted hits mostly stay in it
    function automatic int decode(input [43:0] state, input int last);
        for (int step = 1; step < CODES; step++)
            if (states[(last + step) % CODES] == state) return (last + step) % CODES;
        return -1;
    endfunction

    // -------------------------------------------------------------------------
    // Hits
    // -------------------------------------------------------------------------
    real hit [];

    task automatic read_hits;
        int    file, count;
        real   time_ps;
        string text, extra;

        file = $fopen(hits_file, "r");
        if (file == 0) $fatal(1, "%s: cannot open the hits file", hits_file);
        if ($fgets(text, file) == 0 || $sscanf(text, "count %d %s", count, extra) != 1 || count < 1)
            $fatal(1, "%s:1: expected count and a positive number", hits_file);
        hit = new[count];
        for (int index = 0; index < count; index++) begin
            if ($fgets(text, file) == 0) $fatal(1, "%s: %0d hits, the count says %0d", hits_file, index, count);
            if ($sscanf(text, "%f %s", time_ps, extra) != 1 || !(time_ps >= 0))
                $fatal(1, "%s:%0d: expected one time in ps", hits_file, index + 2);
            hit[index] = time_ps;
            if (index > 0 && hit[index] < hit[index - 1])
                $fatal(1, "%s:%0d: time falls", hits_file, index + 2);
        end
        while ($fgets(text, file) != 0)
            if ($sscanf(text, "%s", extra) == 1) $fatal(1, "%s: more hits than the count", hits_file);
        $fclose(file);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    longint histogram [0:CODES-1];
    longint bad = 0, code_sum = 0;

    initial begin : run
        int     next [0:1], last [0:1], stream, fine, out;
        int     start_fine [];
        longint start_full [];
        longint full;

        if (!$value$plusargs("taps=%s", taps)) $fatal(1, "+taps=FILE is missing");
        if (!$value$plusargs("hits=%s", hits_file)) $fatal(1, "+hits=FILE is missing");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "+out=FILE is missing");
        if (!$value$plusargs("strobe_ps=%f", strobe) || !(strobe > 0)) $fatal(1, "+strobe_ps must be a positive time");
        if (!$value$plusargs("table=%s", table_file)) table_file = taps;
        trace = 0;
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace = $fopen(trace_file, "w");
            if (trace == 0) $fatal(1, "%s: cannot write the trace", trace_file);
        end
        dut.path = taps;
        reference.path = table_file;

        wait (dut.loaded && reference.loaded);
        build_table;
        read_hits;
        start_fine = new[hit.size()];
        start_full = new[hit.size()];
        foreach (histogram[code]) histogram[code] = 0;
        next = '{0, 0};
        last = '{0, 0};

        // Starts (stream 0) and stops (stream 1) are merged in time, so every stop follows its own
        // start. The sample waits one delta for the edges due at the same time.
        while (next[1] < hit.size()) begin
            stream = next[0] < hit.size() && hit[next[0]] <= hit[next[1]] + strobe ? 0 : 1;
            #(hit[next[stream]] + stream * strobe - $realtime);
            #0 fine = states[last[stream]] == TP ? last[stream] : decode(TP, last[stream]);
            if (fine >= 0) begin
                last[stream] = fine;
                full = CODES * ((by_rise[fine] ? rises : falls) - lag[fine]) + fine;
            end
            if (trace != 0) $fdisplay(trace, "%.3f %0d %0d %0d %0d", $realtime, fine, rises, falls, full);

            if (stream == 0) begin
                start_fine[next[0]] = fine;
                start_full[next[0]] = full;
            end else if (fine < 0 || start_fine[next[1]] < 0) bad++;
            else begin
                histogram[start_fine[next[1]]]++;
                code_sum += full - start_full[next[1]];
            end
            next[stream]++;
        end

        out = $fopen(out_file, "w");
        if (out == 0) $fatal(1, "%s: cannot write the counts", out_file);
        $fdisplay(out, "hits %0d", hit.size());
        $fdisplay(out, "bad %0d", bad);
        $fdisplay(out, "strobe_ps %.3f", strobe);
        $fdisplay(out, "code_sum %0d", code_sum);
        for (int code = 0; code < CODES; code++) $fdisplay(out, "code %0d %0d", code, histogram[code]);
        $fclose(out);
        if (trace != 0) $fclose(trace);
        $finish;
    end
endmodule
