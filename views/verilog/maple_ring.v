// -----------------------------------------------------------------------------
// maple_ring.v: behavioural ring from extracted tap delays
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module maple_ring #(
    parameter string TAPS = "maple_ring.taps"
) (
    inout  wire        VDD,
    inout  wire        VSS,
    input  wire        VCTRL,
    output wire [43:0] TP,
    output wire [43:0] TN,
    output wire        CNT_CLK
);
    localparam PAIRS = 44, STAGES = 11, CODES = 88;

    real       period, rise [0:PAIRS-1], fall [0:PAIRS-1], cnt_rise, cnt_fall;
    reg [43:0] tp;
    reg        cnt;
    reg        loaded = 0;
    string     path;

    assign TP = tp;
    assign TN = ~tp;
    assign CNT_CLK = cnt;

    // -------------------------------------------------------------------------
    // Tap-delay file
    // -------------------------------------------------------------------------
    function automatic real distance(input real time_ps, input real place_ps);
        real offset;
        offset = time_ps - place_ps;
        offset = offset - period * $floor(offset / period + 0.5);
        return offset < 0 ? -offset : offset;
    endfunction

    task automatic refuse(input int line, input string reason);
        $fatal(1, "%s:%0d: %s", path, line, reason);
    endtask

    // A testbench may set path to another file at time 0, so the read waits one delta.
    initial begin : read
        int    file, line, index, found;
        real   first, second;
        string text, extra;

        #0;
        if (path == "") path = TAPS;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open the tap-delay file", path);

        line = 1;
        if ($fgets(text, file) == 0) refuse(line, "empty");
        if ($sscanf(text, "period %f %s", period, extra) != 1 || !(period > 0))
            refuse(line, "expected period and a positive time in ps");

        for (int pair = 0; pair < PAIRS; pair++) begin
            line++;
            if ($fgets(text, file) == 0) refuse(line, "ends before the last pair");
            found = $sscanf(text, "pair %d %f %f %s", index, first, second, extra);
            if (found != 3 || index != pair) refuse(line, $sformatf("expected pair %0d and two times", pair));
            if (!(first >= 0 && first < period && second >= 0 && second < period))
                refuse(line, "a time outside 0 to the period");
            rise[pair] = first;
            fall[pair] = second;
        end

        line++;
        if ($fgets(text, file) == 0) refuse(line, "ends before the cnt line");
        if ($sscanf(text, "cnt %f %f %s", cnt_rise, cnt_fall, extra) != 2)
            refuse(line, "expected cnt and two times");
        if (!(cnt_rise >= 0 && cnt_rise < period && cnt_fall >= 0 && cnt_fall < period) || cnt_rise == cnt_fall)
            refuse(line, "CNT_CLK times outside 0 to the period or equal");
        while ($fgets(text, file) != 0) begin
            line++;
            if ($sscanf(text, "%s", extra) == 1) refuse(line, "text after the cnt line");
        end
        $fclose(file);

        // Every pair must sit within a quarter period of its place in an ideal ring, TP rising
        // first in even stages and falling first in odd ones, so that a swapped pair is refused.
        if (rise[0] != 0) refuse(2, "pair 0 must rise at 0");
        for (int pair = 0; pair < PAIRS; pair++) begin
            first = pair * period / CODES + ((pair / (PAIRS / STAGES)) % 2) * period / 2;
            if (!(distance(rise[pair], first) < period / 4 && distance(fall[pair], first + period / 2) < period / 4))
                refuse(pair + 2, $sformatf("pair %0d is more than a quarter period from its place", pair));
        end

        // levels just before time 0, so that an edge at time 0 is a real edge
        for (int pair = 0; pair < PAIRS; pair++) tp[pair] = rise[pair] > fall[pair];
        cnt = cnt_rise > cnt_fall;
        loaded = 1;
    end

    // -------------------------------------------------------------------------
    // Edges
    // -------------------------------------------------------------------------
    task automatic toggle(input real up, input real down, input int pair);
        real first, second;
        bit  level;

        level = up < down;
        first = level ? up : down;
        second = level ? down : up;
        for (longint cycle = 0; ; cycle++) begin
            #(first + cycle * period - $realtime);
            if (pair < 0) cnt = level; else tp[pair] = level;
            #(second + cycle * period - $realtime);
            if (pair < 0) cnt = !level; else tp[pair] = !level;
        end
    endtask

    for (genvar pair = 0; pair < PAIRS; pair++) begin : edges
        initial begin
            wait (loaded);
            toggle(rise[pair], fall[pair], pair);
        end
    end

    initial begin
        wait (loaded);
        toggle(cnt_rise, cnt_fall, -1);
    end
endmodule
