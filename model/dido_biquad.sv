// Real-number model of dido_biquad. Currents in A, voltages in V, times in s.
// n1 and n2 are taken against vcm, and every output is the current that leaves its pin
// into the next stage.
module dido_biquad #(
    parameter real R_LOAD = 10e3,          // next stage of each pin
    parameter int STEPS_PER_PERIOD = 2000  // integration steps in one period of f0
) (
    input  logic clk,
    input  logic rng,                      // high for the 100 kHz range
    input  real  iin,                      // photocurrent at the next clock edge
    output real  lp,
    output real  bp,
    output real  hp,
    output real  br,
    output real  ap,
    output real  step_s,
    output real  f0_hz                     // the loop's own f0 from its parameters
);
    localparam real PI = 3.14159265358979;
    localparam int NSTATE = 12;

    // parameters of one range, from the transistor block bench
    typedef struct {
        // follower: its copies of the pin current and their common pole pair
        real fa, za_br, za_hp, za_ap, fn_hz, fq;
        // integrating nodes, and what each receives at balance besides the follower's copy
        real c11, c12, c21, c22, g1, g2, off_n1, off_n2;
        // each node's RC branch, through the lead capacitors into the diode nodes
        real cb1, tb1, cb2, tb2;
        // loop units: damping (OTA1 into n1), integrating (OTA1 into n2), loop (OTA2 into n1)
        real gm1, i1, gm2a, i2a, gm2b, i2b;
        // output units: gain, full-scale current and pole
        real gm_lp, is_lp, fp_lp;
        real gm_bp, is_bp, fp_bp;
        real gm_br, is_br, fp_br;
        real gm_hp1, is_hp1, fp_hp1;
        real gm_hp2, is_hp2, fp_hp2;
        real gm_ap, is_ap, fp_ap;
        // output conductance of each pin, and its current at balance besides the follower's copy
        real go_lp, go_bp, go_br, go_hp, go_ap;
        real off_lp, off_bp, off_br, off_hp, off_ap;
    } range_t;

    range_t ranges[2];
    real steps[2];
    real f0s[2];

    // state: follower copy and its slope, n1, n2, the inner node of each RC branch, the six output units
    typedef real state_t[NSTATE];
    localparam int S_Y = 0, S_DY = 1, S_V1 = 2, S_V2 = 3, S_B1 = 4, S_B2 = 5;
    localparam int S_LP = 6, S_BP = 7, S_BR = 8, S_HP1 = 9, S_HP2 = 10, S_AP = 11;

    state_t x;
    real iin_last;

    // parameter file

    real given[string];

    function automatic real get(string name);
        if (!given.exists(name)) $fatal(1, "model: parameter %s missing", name);
        return given[name];
    endfunction

    function automatic range_t load(string r);
        range_t q;
        q.fa = get({r, "_fa"});       q.za_br = get({r, "_za_br"});
        q.za_hp = get({r, "_za_hp"}); q.za_ap = get({r, "_za_ap"});
        q.fn_hz = get({r, "_fn_hz"}); q.fq = get({r, "_fq"});
        q.c11 = get({r, "_c11"});     q.c12 = get({r, "_c12"});
        q.c21 = get({r, "_c21"});     q.c22 = get({r, "_c22"});
        q.g1 = get({r, "_g1"});       q.g2 = get({r, "_g2"});
        q.off_n1 = get({r, "_off_n1"}); q.off_n2 = get({r, "_off_n2"});
        q.cb1 = get({r, "_cb1"});     q.tb1 = get({r, "_tb1"});
        q.cb2 = get({r, "_cb2"});     q.tb2 = get({r, "_tb2"});
        q.gm1 = get({r, "_gm1"});     q.i1 = get({r, "_i1"});
        q.gm2a = get({r, "_gm2a"});   q.i2a = get({r, "_i2a"});
        q.gm2b = get({r, "_gm2b"});   q.i2b = get({r, "_i2b"});
        q.gm_lp = get({r, "_gm_lp"});   q.is_lp = get({r, "_is_lp"});   q.fp_lp = get({r, "_fp_lp"});
        q.gm_bp = get({r, "_gm_bp"});   q.is_bp = get({r, "_is_bp"});   q.fp_bp = get({r, "_fp_bp"});
        q.gm_br = get({r, "_gm_br"});   q.is_br = get({r, "_is_br"});   q.fp_br = get({r, "_fp_br"});
        q.gm_hp1 = get({r, "_gm_hp1"}); q.is_hp1 = get({r, "_is_hp1"}); q.fp_hp1 = get({r, "_fp_hp1"});
        q.gm_hp2 = get({r, "_gm_hp2"}); q.is_hp2 = get({r, "_is_hp2"}); q.fp_hp2 = get({r, "_fp_hp2"});
        q.gm_ap = get({r, "_gm_ap"});   q.is_ap = get({r, "_is_ap"});   q.fp_ap = get({r, "_fp_ap"});
        q.go_lp = get({r, "_go_lp"}); q.go_bp = get({r, "_go_bp"}); q.go_br = get({r, "_go_br"});
        q.go_hp = get({r, "_go_hp"}); q.go_ap = get({r, "_go_ap"});
        q.off_lp = get({r, "_off_lp"}); q.off_bp = get({r, "_off_bp"}); q.off_br = get({r, "_off_br"});
        q.off_hp = get({r, "_off_hp"}); q.off_ap = get({r, "_off_ap"});
        if (q.c11 * q.c22 - q.c12 * q.c21 <= 0.0 || q.gm2a * q.gm2b <= 0.0 || q.fn_hz <= 0.0 || q.fq <= 0.0
            || q.tb1 <= 0.0 || q.tb2 <= 0.0)
            $fatal(1, "model: parameters of the %s range give no biquad", r);
        return q;
    endfunction

    // words of a line, split at blanks
    function automatic void split(string line, ref string words[$]);
        string word = "";
        words.delete();
        for (int n = 0; n < line.len(); n++) begin
            if (line[n] inside {" ", "\t", "\n", "\r"}) begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else word = {word, line[n]};
        end
        if (word.len() > 0) words.push_back(word);
    endfunction

    function automatic bit is_number(string text);
        bit digit = 0;
        foreach (text[n]) begin
            if (text[n] inside {["0":"9"]}) digit = 1;
            else if (!(text[n] inside {".", "e", "E", "+", "-"})) return 0;
        end
        return digit;
    endfunction

    initial begin
        string path, line;
        string words[$];
        int fd;
        real value;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        while ($fgets(line, fd) != 0) begin
            split(line, words);
            if (words.size() == 0 || words[0][0] == "#") continue;
            if (words.size() != 2 || !is_number(words[1]) || $sscanf(words[1], "%f", value) != 1)
                $fatal(1, "model: %s: cannot read the line '%s'", path, line);
            given[words[0]] = value;
        end
        $fclose(fd);
        ranges[0] = load("lo");
        ranges[1] = load("hi");

        // The step is a fixed share of each range's own f0, because the fastest pole in
        // either range (an output unit at 33 to 47 f0) then lies below a fortieth of the
        // sampling rate, and a tone at 100 f0 still gets 20 steps a period.
        foreach (ranges[r]) begin
            f0s[r] = $sqrt(ranges[r].gm2a * ranges[r].gm2b
                           / (ranges[r].c11 * ranges[r].c22 - ranges[r].c12 * ranges[r].c21)) / (2.0 * PI);
            steps[r] = 1.0 / (STEPS_PER_PERIOD * f0s[r]);
        end
        for (int n = 0; n < NSTATE; n++) x[n] = 0.0;
        iin_last = 0.0;
    end

    assign step_s = steps[rng ? 1 : 0];
    assign f0_hz = f0s[rng ? 1 : 0];

    // equations

    // a differential pair's unit: gm at balance, full-scale current i_full
    function automatic real unit(real gm, real i_full, real v);
        return i_full * $tanh(gm * v / i_full);
    endfunction

    function automatic state_t slope(range_t p, state_t s, real i);
        state_t d;
        real wn, i1, i2;

        // follower copy, a pole pair at fn with quality fq
        wn = 2.0 * PI * p.fn_hz;
        d[S_Y] = s[S_DY];
        d[S_DY] = wn * wn * (i - s[S_Y]) - wn / p.fq * s[S_DY];

        // node currents of n1 and n2 with the loop open
        i1 = p.fa * s[S_Y] + p.off_n1 - unit(p.gm1, p.i1, s[S_V1]) - unit(p.gm2b, p.i2b, s[S_V2])
             - p.g1 * s[S_V1] - p.cb1 / p.tb1 * (s[S_V1] - s[S_B1]);
        i2 = unit(p.gm2a, p.i2a, s[S_V1]) + p.off_n2 - p.g2 * s[S_V2] - p.cb2 / p.tb2 * (s[S_V2] - s[S_B2]);
        d[S_B1] = (s[S_V1] - s[S_B1]) / p.tb1;
        d[S_B2] = (s[S_V2] - s[S_B2]) / p.tb2;

        // C dv/dt = i, with the coupling of each node into the other
        d[S_V1] = (p.c22 * i1 - p.c12 * i2) / (p.c11 * p.c22 - p.c12 * p.c21);
        d[S_V2] = (p.c11 * i2 - p.c21 * i1) / (p.c11 * p.c22 - p.c12 * p.c21);

        // output units, each a single pole
        d[S_LP] = 2.0 * PI * p.fp_lp * (unit(p.gm_lp, p.is_lp, s[S_V2]) - s[S_LP]);
        d[S_BP] = 2.0 * PI * p.fp_bp * (unit(p.gm_bp, p.is_bp, s[S_V1]) - s[S_BP]);
        d[S_BR] = 2.0 * PI * p.fp_br * (unit(p.gm_br, p.is_br, s[S_V1]) - s[S_BR]);
        d[S_HP1] = 2.0 * PI * p.fp_hp1 * (unit(p.gm_hp1, p.is_hp1, s[S_V1]) - s[S_HP1]);
        d[S_HP2] = 2.0 * PI * p.fp_hp2 * (unit(p.gm_hp2, p.is_hp2, s[S_V2]) - s[S_HP2]);
        d[S_AP] = 2.0 * PI * p.fp_ap * (unit(p.gm_ap, p.is_ap, s[S_V1]) - s[S_AP]);
        return d;
    endfunction

    function automatic state_t add(state_t s, state_t d, real k);
        state_t r;
        for (int n = 0; n < NSTATE; n++) r[n] = s[n] + k * d[n];
        return r;
    endfunction

    // the pin currents into the next stages
    function automatic real into_load(real i_short, real go);
        return i_short / (1.0 + go * R_LOAD);
    endfunction

    // Classical Runge-Kutta with the input interpolated linearly across the step, so that a
    // tone keeps its phase up to the output units' poles. A range step keeps the state.
    always @(posedge clk) begin
        automatic range_t p = ranges[rng ? 1 : 0];
        automatic real h = steps[rng ? 1 : 0];
        automatic real mid = (iin_last + iin) / 2.0;
        automatic state_t k1 = slope(p, x, iin_last);
        automatic state_t k2 = slope(p, add(x, k1, h / 2.0), mid);
        automatic state_t k3 = slope(p, add(x, k2, h / 2.0), mid);
        automatic state_t k4 = slope(p, add(x, k3, h), iin);
        for (int n = 0; n < NSTATE; n++) x[n] <= x[n] + h / 6.0 * (k1[n] + 2.0 * k2[n] + 2.0 * k3[n] + k4[n]);
        iin_last <= iin;
    end

    always_comb begin
        automatic range_t p = ranges[rng ? 1 : 0];
        lp = into_load(x[S_LP] + p.off_lp, p.go_lp);
        bp = into_load(x[S_BP] + p.off_bp, p.go_bp);
        br = into_load(p.za_br * x[S_Y] + x[S_BR] + p.off_br, p.go_br);
        hp = into_load(p.za_hp * x[S_Y] + x[S_HP1] + x[S_HP2] + p.off_hp, p.go_hp);
        ap = into_load(p.za_ap * x[S_Y] + x[S_AP] + p.off_ap, p.go_ap);
    end
endmodule
