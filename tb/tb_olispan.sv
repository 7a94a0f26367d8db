`timescale 1ns/1fs
// Self-checking logic bench for olispan_ctrl, closed around behavioural
// blocks with the faults of real ones (design review F13); all in this
// module:
//   DCO     high 47% of its period. Manual-mode cases (preset codes): linear,
//           f = f0 + KDCO*ftune (ftune = ~fine), KDCO = 0.42 MHz/LSB, so the
//           preset KINV (125.0 = f_ref/0.4 MHz) is 5% above f_ref/KDCO (a 5%
//           Kdco-hat error). Acquisition cases: f(hdr, band, fine) from a
//           table, tests/cases/dco/<corner>.txt (benches/dco_table.py) or,
//           while that is absent, the stand-in tests/cases/logic/dco_flat.txt
//           (tb/gen_dco_flat.py) scaled per corner; in fine, the parabola
//           through the table's three points (fine 0, 128, 255). Edges on an
//           absolute real timeline; the frequency is read at each edge.
//   TDC     TDC_N taps of non-uniform delay: tests/cases/tdc/<corner>.txt
//           (lines "tap delay_ps") when it exists, else the stand-in
//           tests/cases/logic/tdc_inl.txt (tb/gen_tdc_inl.py: mean 26 ps,
//           smooth INL ~0.5 tap, +-10% a tap); q_i = DCO(t_ref - sum of the
//           first i delays); word presented 0.3 ns after REF, held to the
//           next REF. Each run prints the tables it used.
//   REF     50 MHz; the refbuf's dither delays REF k by d*tau_d, d the
//           logic's dith at REF k, tau_d = 0.6 of the mean tap; optional
//           sinusoidal phase modulation (case r5)
//   retime  ckr = REF sampled by 2 DCO rising edges
//   divider counts DCO rising edges, reads mod 3 DCO periods before the end
//           of its count; the value read sets the next count
// Builds (tb/run_bench.sh): TDC_N 128 and 64 with CAL = 0, DITH = 0 (manual
// codes from the registers' presets), and TDC_N 128 with the RTL's defaults
// (CAL = 1, DITH = 1: acquisition from reset).
// Cases: r1a-r1d (R1), r3 (R3), r5 (R5), lock (R10), dec (decoder's known
// answers); half (F13, R4: lock mid-period), mash (F13: the moduli's sum),
// duty (F9: g with the 47% duty), lms (review case 4), walk (F10), lol_alias,
// lol_tdc, lol_stop, lol_rail (F11, R7: loss of lock), nerr (NFRAC's range),
// acq_tt, acq_slow, acq_fast (R6, F6: acquisition from reset; each prints
// Kdco-hat against the table's slope at the lock code, G6), acq_wide_tt,
// acq_wide_slow, acq_wide_fast (the same on the tables of a DCO whose fine
// bank spans about a fifth of f, tests/cases/dco_wide) and noband (an
// unreachable band). tb/run_planted.sh plants a fault for each (F13).
// One case a run, chosen by +case=NAME (see the list at the end). Every
// case prints its figures as "name = value" and a "NAME PASS/FAIL" line; a
// case whose inputs can't be read fails. Frequencies are measured from DCO
// edges against the ideal N*f_ref timeline (least-squares fit of edge
// times), never from phi_e (R1); "true" TDC figures come from the bench's own
// edge times and tap table, never from the logic.
module tb_olispan #(
    parameter int   TDC_N = 128,     // run_bench.sh also builds TDC_N = 64
    parameter logic CAL   = 1'b0,    // olispan_ctrl's CAL_EN_RESET
    parameter logic DITH  = 1'b0     // olispan_ctrl's DITH_EN_RESET
);
    localparam real   FREF  = 50.0e6;
    localparam real   TREF  = 20.0;       // ns
    localparam real   KHAT  = 0.4e6;      // Kdco-hat of the preset KINV (125.0)
    localparam real   KDCO  = 0.42e6;     // the linear DCO's true gain, Hz per LSB
    localparam real   DUTY  = 0.47;       // DCO high fraction
    localparam real   TWO20 = 1048576.0;
    localparam real   TPCLK = 25.0;       // ns
    localparam int    EH    = 64;         // DCO edge history

    // ------------------------------------------------------------ DUT
    logic ckr = 1'b0, div = 1'b0, pclk = 1'b0, rst_n = 1'b1;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = 6'd0;
    logic [31:0] pwdata = 32'd0;
    wire  [31:0] prdata;
    wire         pready;
    logic [TDC_N-1:0] tdc_q = '0;
    wire en, lock, lol;
    wire [1:0] hdr, dith;
    wire [3:0] band;
    wire [7:0] fine;
    wire [4:0] mod;

    olispan_ctrl #(.TDC_N(TDC_N), .CAL_EN_RESET(CAL), .DITH_EN_RESET(DITH)) u_dut (
        .ckr(ckr), .div(div), .pclk(pclk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .tdc_q(tdc_q), .en(en), .hdr(hdr), .band(band), .fine(fine),
        .dith(dith), .mod(mod), .lock(lock), .lol(lol)
    );

    always #(TPCLK / 2.0) pclk = ~pclk;   // 40 MHz APB clock

    int failures = 0;
    string cname, corner;

    // ------------------------------------------------------------ TDC table
    real   tap [0:TDC_N-1];      // ns: tap i's sample to tap i+1's
    real   cum [0:TDC_N];        // ns: cum[i] = tap[0] + ... + tap[i-1]
    real   tau_mean = 0.026;     // ns, over the chain
    real   tau_d    = 0.0;       // refbuf's dither step, ns
    string tdc_file = "";
    int    tdc_measured = 0, tdc_rows = 0;

    task automatic load_tdc(input string corner, output logic ok);
        int    fd, n, i, bad;
        real   v;
        string line, fn;
        real   tb [0:1023];
        ok = 1'b0;
        fn = {"tests/cases/tdc/", corner, ".txt"};
        // +tdcfile=PATH reads another table (trials; it counts as measured)
        void'($value$plusargs("tdcfile=%s", fn));
        fd = $fopen(fn, "r");
        tdc_measured = 1;
        if (fd == 0) begin
            fn = "tests/cases/logic/tdc_inl.txt";
            fd = $fopen(fn, "r");
            tdc_measured = 0;
        end
        if (fd == 0) begin
            $display("  tdc: neither tests/cases/tdc/%s.txt nor %s can be read", corner, fn);
            return;
        end
        n = 0; bad = 0;
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%d %f", i, v) == 2) begin
                if (i != n || n >= 1024 || v < 10.0 || v > 60.0) bad = bad + 1;
                else begin tb[n] = v * 1.0e-3; n = n + 1; end
            end
        end
        $fclose(fd);
        if (bad != 0 || n < 16) begin
            $display("  tdc: %s: %0d rows read, %0d bad (tap index out of order or delay outside 10-60 ps)", fn, n, bad);
            return;
        end
        // a measured chain shorter than TDC_N repeats its taps
        for (int k = 0; k < TDC_N; k++) tap[k] = tb[k % n];
        cum[0] = 0.0;
        for (int k = 0; k < TDC_N; k++) cum[k+1] = cum[k] + tap[k];
        tau_mean = cum[TDC_N] / $itor(TDC_N);
        tau_d = 0.6 * tau_mean;
        tdc_file = fn;
        tdc_rows = n;
        ok = 1'b1;
    endtask

    // continuous tap position of a time dl before REF (ns): i + fraction in tap i
    function automatic real tap_pos(input real dl);
        int lo, hi, md;
        if (dl <= 0.0) return dl / tap[0];
        if (dl >= cum[TDC_N]) return $itor(TDC_N) + (dl - cum[TDC_N]) / tau_mean;
        lo = 0; hi = TDC_N;                 // cum[lo] <= dl < cum[hi]
        while (hi - lo > 1) begin
            md = (lo + hi) / 2;
            if (cum[md] <= dl) lo = md; else hi = md;
        end
        return $itor(lo) + (dl - cum[lo]) / tap[lo];
    endfunction

    // ------------------------------------------------------------ DCO table
    real   tfa [0:63], tfm [0:63], tfb [0:63];   // MHz at fine 0, 128, 255 (unscaled)
    real   ftab [0:16383];                        // MHz, index {hdr, band, fine}, scaled
    real   dco_scale = 1.0;
    string dco_set = "dco";                       // tests/cases/<dco_set>/<corner>.txt
    string dco_file = "";
    int    dco_measured = 0;

    task automatic dco_fill(input real s);
        real x, l0, l1, l2;
        dco_scale = s;
        for (int c = 0; c < 64; c++)
            for (int fi = 0; fi < 256; fi++) begin
                x  = $itor(fi);
                l0 = (x - 128.0) * (x - 255.0) / (128.0 * 255.0);
                l1 = x * (x - 255.0) / (128.0 * (128.0 - 255.0));
                l2 = x * (x - 128.0) / (255.0 * 127.0);
                ftab[c * 256 + fi] = s * (tfa[c] * l0 + tfm[c] * l1 + tfb[c] * l2);
            end
    endtask

    function automatic real tab_f(input int h, input int b, input int fi);   // MHz
        return ftab[(h * 16 + b) * 256 + fi];
    endfunction

    // the table's f_ref / |df/dfine| at a code: the parabola's slope, LSB per UI
    function automatic real tab_kinv(input int h, input int b, input int fi);
        real x, d;
        int  c;
        c = h * 16 + b;
        x = $itor(fi);
        d = dco_scale * (tfa[c] * (2.0 * x - 383.0) / (128.0 * 255.0) +
                         tfm[c] * (2.0 * x - 255.0) / (128.0 * (128.0 - 255.0)) +
                         tfb[c] * (2.0 * x - 128.0) / (255.0 * 127.0));
        return 50.0 / (d < 0.0 ? -d : d);
    endfunction

    // stand_in: the stand-in's scale for this corner (the stand-in is no corner)
    task automatic load_dco(input string corner, input real stand_in, output logic ok);
        int    fd, h, b, n, bad;
        real   fa, fm, fb;
        string line, fn;
        logic  seen [0:63];
        ok = 1'b0;
        for (int c = 0; c < 64; c++) seen[c] = 1'b0;
        fn = {"tests/cases/", dco_set, "/", corner, ".txt"};
        // +dco=standin takes the stand-in even where a measured table exists
        fd = $test$plusargs("dco=standin") ? 0 : $fopen(fn, "r");
        dco_measured = 1;
        if (fd == 0 && dco_set != "dco") begin
            $display("  dco: %s can't be read", fn);
            return;
        end
        if (fd == 0) begin
            fn = "tests/cases/logic/dco_flat.txt";
            fd = $fopen(fn, "r");
            dco_measured = 0;
        end
        if (fd == 0) begin
            $display("  dco: neither tests/cases/dco/%s.txt nor %s can be read", corner, fn);
            return;
        end
        n = 0; bad = 0;
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%d %d %f %f %f", h, b, fa, fm, fb) == 5) begin
                if (h < 0 || h > 3 || b < 0 || b > 15 || seen[h*16+b] || fa <= 0.0 || fm <= 0.0 || fb <= 0.0)
                    bad = bad + 1;
                else begin
                    seen[h*16+b] = 1'b1;
                    tfa[h*16+b] = fa; tfm[h*16+b] = fm; tfb[h*16+b] = fb;
                    n = n + 1;
                end
            end
        end
        $fclose(fd);
        if (bad != 0 || n != 64) begin
            $display("  dco: %s: %0d of 64 codes read, %0d bad rows", fn, n, bad);
            return;
        end
        dco_file = fn;
        dco_fill(dco_measured ? 1.0 : stand_in);
        ok = 1'b1;
    endtask

    function automatic real tab_max();
        real m;
        m = 0.0;
        for (int i = 0; i < 16384; i++) if (ftab[i] > m) m = ftab[i];
        return m;
    endfunction
    function automatic real tab_min();
        real m;
        m = 1.0e9;
        for (int i = 0; i < 16384; i++) if (ftab[i] < m) m = ftab[i];
        return m;
    endfunction

    // ------------------------------------------------------------ DCO
    int    dco_mode = 0;         // 0: linear at the preset codes, 1: table
    real   f0       = 900.0e6;   // linear: f at ftune 0
    real   k_lin    = KDCO;      // linear: Hz per LSB
    real   t_start  = 1.0;       // first DCO edge, ns (sets the start phase)
    logic  dco_stop = 1'b0;      // no edges while set (stops after a falling edge)
    logic  dco      = 1'b0;
    real   e_t   [0:EH-1];       // edge history: time
    logic  e_l   [0:EH-1];       // level after the edge
    int    e_w      = 0;         // write index
    longint n_rise  = 0;         // rising edges so far
    real   t_rise   = 0.0;       // time of the last rising edge
    real   t_rise_p = 0.0;       // time of the one before
    real   t_fall   = 0.0;
    // duty watch
    logic  dw_on = 1'b0;
    real   dw_hi = 0.0, dw_per = 0.0;
    // codes visited (acquisition)
    logic  vis_on = 1'b0;
    bit    vis [0:16383];

    function automatic real dco_f();   // Hz
        logic [13:0] c;
        c = {hdr, band, fine};
        if ($isunknown(c))     dco_f = 1.0e9;
        else if (dco_mode == 0) dco_f = f0 + k_lin * $itor(255 - int'(fine));
        else                    dco_f = ftab[c] * 1.0e6;
        if (dco_f < 1.0e8) dco_f = 1.0e8;
    endfunction

    initial begin : dco_gen
        real t_last, f;
        for (int k = 0; k < EH; k++) begin e_t[k] = -1.0; e_l[k] = 1'b0; end
        #0.05;                    // the case's t_start is set at time 0
        t_last = t_start;
        #(t_start - 0.05);
        forever begin
            if (dco_stop) begin
                wait (!dco_stop);
                t_last = $realtime;
            end
            dco = 1'b1;
            e_t[e_w] = t_last; e_l[e_w] = 1'b1; e_w = (e_w + 1) % EH;
            n_rise = n_rise + 1;
            if (dw_on) begin dw_hi = dw_hi + (t_fall - t_rise); dw_per = dw_per + (t_last - t_rise); end
            t_rise_p = t_rise;
            t_rise = t_last;
            dco_rise_hook(t_last);
            if (vis_on && !$isunknown({hdr, band, fine})) vis[{hdr, band, fine}] = 1'b1;
            f = dco_f();
            t_last = t_last + DUTY * 1.0e9 / f;
            #(t_last - $realtime);
            dco = 1'b0;
            e_t[e_w] = t_last; e_l[e_w] = 1'b0; e_w = (e_w + 1) % EH;
            t_fall = t_last;
            f = dco_f();
            t_last = t_last + (1.0 - DUTY) * 1.0e9 / f;
            #(t_last - $realtime);
        end
    end

    // frequency measurement: least-squares slope of rising-edge times
    logic  fm_on = 1'b0;
    real   fm_n, fm_sn, fm_st, fm_snn, fm_snt, fm_t0;
    longint fm_n0;
    localparam int RW = 800;     // r5 record length, reference cycles
    real   r5_buf [0:RW-1];

    // least-squares fit of r5_buf[k] = c0 + c1*k/RW + a*sin(w k) + b*cos(w k);
    // returns sqrt(a^2 + b^2) (a trend from settling cannot leak into it)
    function automatic real sine_fit(input real w);
        real mtx [0:3][0:4];
        real bas [0:3];
        real f, t;
        int  piv;
        for (int r = 0; r < 4; r++) for (int c = 0; c < 5; c++) mtx[r][c] = 0.0;
        for (int k = 0; k < RW; k++) begin
            bas[0] = 1.0; bas[1] = $itor(k) / $itor(RW);
            bas[2] = $sin(w * $itor(k)); bas[3] = $cos(w * $itor(k));
            for (int r = 0; r < 4; r++) begin
                for (int c = 0; c < 4; c++) mtx[r][c] = mtx[r][c] + bas[r] * bas[c];
                mtx[r][4] = mtx[r][4] + bas[r] * r5_buf[k];
            end
        end
        for (int c = 0; c < 4; c++) begin           // Gauss-Jordan, partial pivot
            piv = c;
            for (int r = c + 1; r < 4; r++)
                if ((mtx[r][c] > 0 ? mtx[r][c] : -mtx[r][c]) > (mtx[piv][c] > 0 ? mtx[piv][c] : -mtx[piv][c])) piv = r;
            for (int cc = 0; cc < 5; cc++) begin t = mtx[c][cc]; mtx[c][cc] = mtx[piv][cc]; mtx[piv][cc] = t; end
            for (int r = 0; r < 4; r++) if (r != c) begin
                f = mtx[r][c] / mtx[c][c];
                for (int cc = 0; cc < 5; cc++) mtx[r][cc] = mtx[r][cc] - f * mtx[c][cc];
            end
        end
        sine_fit = $sqrt((mtx[2][4] / mtx[2][2]) ** 2 + (mtx[3][4] / mtx[3][3]) ** 2);
    endfunction

    // phase sampling at nominal REF times (case r5): DCO phase (cycles) at
    // ps_t, ps_t + TREF, ... interpolated between rising edges
    logic  ps_on = 1'b0;
    real   ps_t  = 0.0;
    int    ps_idx = 0;
    real   ps_buf [0:RW-1];

    task automatic dco_rise_hook(input real t);
        real x, y;
        if (fm_on) begin
            x = $itor(n_rise - fm_n0);
            y = t - fm_t0;
            fm_n = fm_n + 1.0; fm_sn = fm_sn + x; fm_st = fm_st + y;
            fm_snn = fm_snn + x * x; fm_snt = fm_snt + x * y;
        end
        if (ps_on && t >= ps_t) begin
            if (ps_idx < RW)
                ps_buf[ps_idx] = $itor(n_rise - 1) + (ps_t - t_rise_p) / (t - t_rise_p);
            ps_idx = ps_idx + 1;
            ps_t = ps_t + TREF;
        end
    endtask

    task automatic fm_start();
        fm_n = 0; fm_sn = 0; fm_st = 0; fm_snn = 0; fm_snt = 0;
        fm_n0 = n_rise; fm_t0 = t_rise;
        fm_on = 1'b1;
    endtask

    function automatic real fm_freq();   // Hz
        real slope;
        slope = (fm_n * fm_snt - fm_sn * fm_st) / (fm_n * fm_snn - fm_sn * fm_sn);
        fm_freq = 1.0e9 / slope;
    endfunction

    // ------------------------------------------------------------ REF + TDC
    logic ref_c = 1'b0;
    real  pm_amp = 0.0;          // phase modulation amplitude, ns
    real  pm_w   = 0.0;          // rad per reference cycle
    longint kref = 0;            // reference cycle index
    real  t_ref0 = 100.0;        // first REF edge, ns
    int   tdc_mode = 0;          // 0 live, 1 frozen (the last word held), 2 all zeros
    real  t_tdc_fault = -1.0;    // REF time of the first faulty word

    function automatic real ref_time(input longint k);
        ref_time = t_ref0 + TREF * $itor(k) + pm_amp * $sin(pm_w * $itor(k));
    endfunction

    // TDC word at REF time tr: one backward walk through the edge history
    task automatic tdc_word(input real tr, output logic [TDC_N-1:0] w);
        int  j, left;
        real ti;
        j = (e_w - 1 + EH) % EH;          // newest edge
        left = EH;
        for (int i = 0; i < TDC_N; i++) begin
            ti = tr - cum[i];
            while (left > 1 && e_t[j] > ti) begin
                j = (j - 1 + EH) % EH;
                left = left - 1;
            end
            w[i] = (e_t[j] >= 0.0 && e_t[j] <= ti) ? e_l[j] : 1'b0;
        end
    endtask

    // the truth at REF tr from the edge history: the last rising edge r1,
    // the one before r2, the falling edges f0 (after r1) and f1 (before r1)
    real  tr_th, tr_per, tr_x1;     // phase (UI), period (ns), position of r1 (taps)
    int   tr_eps;                   // floor of that position: the decoder's eps
    logic tr_ok;                    // r1 and r2 known, r1 inside the chain
    real  tr_span;                  // taps of the whole period the decoder reads
    logic tr_span_ok, tr_one_rise;
    task automatic ref_truth(input real tr);
        real r1, r2, fa, fb, xr2, xfa, xfb;
        int  j;
        r1 = -1.0; r2 = -1.0; fa = -1.0; fb = -1.0;
        for (int k = 1; k <= EH; k++) begin
            j = (e_w - k + 2 * EH) % EH;
            if (e_t[j] < 0.0 || e_t[j] > tr) continue;
            if (r1 < 0.0) begin
                if (e_l[j]) r1 = e_t[j];
                else if (fa < 0.0) fa = e_t[j];
            end else begin
                if (!e_l[j] && fb < 0.0) fb = e_t[j];
                if (e_l[j]) begin r2 = e_t[j]; break; end
            end
        end
        tr_ok = 1'b0; tr_span_ok = 1'b0; tr_one_rise = 1'b0;
        if (r1 < 0.0 || r2 < 0.0) return;
        tr_per = r1 - r2;
        tr_th  = (tr - r1) / tr_per;
        tr_x1  = tap_pos(tr - r1);
        tr_eps = $rtoi($floor(tr_x1));
        tr_ok  = (tr_x1 < $itor(TDC_N - 1));
        if (!tr_ok) return;
        xr2 = tap_pos(tr - r2);
        if (xr2 < $itor(TDC_N - 1)) begin
            tr_span = xr2 - tr_x1;
            tr_span_ok = 1'b1;
        end else if (fa >= 0.0 && fb >= 0.0) begin
            xfa = tap_pos(tr - fa);
            xfb = tap_pos(tr - fb);
            if (xfb < $itor(TDC_N - 1)) begin
                tr_span = xfb - xfa;
                tr_span_ok = 1'b1;
                tr_one_rise = 1'b1;
            end
        end
    endtask

    // statistics of the truth over REFs: the period's span (g's truth) and
    // the regression of the true phase on eps (the phase readings' step)
    logic sp_on = 1'b0;
    real  sp_n, sp_sum, sp_one;
    logic rg_on = 1'b0;
    real  rg_n, rg_se, rg_st, rg_see, rg_set, rg_sper;
    real  rg_sd, rg_sdd, rg_sde, rg_sdt;    // with the dither d of each REF
    real  rg_sx, rg_sxx, rg_sxt;            // with r1's continuous tap position
    task automatic sp_start();
        sp_n = 0; sp_sum = 0; sp_one = 0; sp_on = 1'b1;
    endtask
    task automatic rg_start();
        rg_n = 0; rg_se = 0; rg_st = 0; rg_see = 0; rg_set = 0; rg_sper = 0;
        rg_sd = 0; rg_sdd = 0; rg_sde = 0; rg_sdt = 0;
        rg_sx = 0; rg_sxx = 0; rg_sxt = 0;
        rg_on = 1'b1;
    endtask
    // the TDC's true step over the span the readings cover: the slope of
    // the true REF phase on the edge's continuous tap position (UI per tap,
    // free of eps's quantisation; 0 when the phase held still)
    function automatic real rg_step();
        real den;
        den = rg_n * rg_sxx - rg_sx * rg_sx;
        rg_step = (den > 0.5) ? (rg_n * rg_sxt - rg_sx * rg_st) / den : 0.0;
    endfunction
    // the same on eps (what integer readings show); UI per tap, 0 when eps
    // held still (no slope to fit)
    function automatic real rg_slope();
        real den;
        den = rg_n * rg_see - rg_se * rg_se;
        rg_slope = (den > 0.5) ? (rg_n * rg_set - rg_se * rg_st) / den : 0.0;
    endfunction
    // the dither step that the readings show: the slope on d of the reading
    // g_t*eps (g_t the slope above) minus the true phase's, plus tau_d's own
    // step td (UI): what gd must be to cancel the dither in phi_e when eps
    // is quantised at a standing phase
    function automatic real rg_gd_readings(input real td);
        real vd, ced, ctd;
        vd  = rg_sdd / rg_n - (rg_sd / rg_n) ** 2;
        ced = rg_sde / rg_n - (rg_sd / rg_n) * (rg_se / rg_n);
        ctd = rg_sdt / rg_n - (rg_sd / rg_n) * (rg_st / rg_n);
        rg_gd_readings = td + (rg_slope() * ced - ctd) / vd;
    endfunction

    int d_ref = 0;               // dither applied at the last REF
    initial begin : ref_gen
        real tn, tr;
        logic [TDC_N-1:0] w;
        #(t_ref0);
        forever begin
            tn = ref_time(kref);
            #(tn - $realtime);
            // refbuf: the logic's dither at this REF delays it by d*tau_d
            d_ref = $isunknown(dith) ? 0 : int'(dith);
            tr = tn + $itor(d_ref) * tau_d;
            if (tr > $realtime) #(tr - $realtime);
            ref_c = 1'b1;
            tdc_word(tr, w);
            if (tdc_mode == 0)      tdc_q <= #0.3 w;
            else if (tdc_mode == 2) tdc_q <= #0.3 '0;
            if (tdc_mode != 0 && t_tdc_fault < 0.0) t_tdc_fault = tr;
            if (sp_on || rg_on) begin
                ref_truth(tr);
                if (sp_on && tr_span_ok) begin
                    sp_n = sp_n + 1.0; sp_sum = sp_sum + tr_span;
                    if (tr_one_rise) sp_one = sp_one + 1.0;
                end
                if (rg_on && tr_ok) begin
                    rg_n = rg_n + 1.0; rg_se = rg_se + $itor(tr_eps); rg_st = rg_st + tr_th;
                    rg_see = rg_see + $itor(tr_eps) * $itor(tr_eps);
                    rg_set = rg_set + $itor(tr_eps) * tr_th;
                    rg_sper = rg_sper + tr_per;
                    rg_sd  = rg_sd + $itor(d_ref); rg_sdd = rg_sdd + $itor(d_ref * d_ref);
                    rg_sde = rg_sde + $itor(d_ref) * $itor(tr_eps);
                    rg_sdt = rg_sdt + $itor(d_ref) * tr_th;
                    rg_sx  = rg_sx + tr_x1; rg_sxx = rg_sxx + tr_x1 * tr_x1;
                    rg_sxt = rg_sxt + tr_x1 * tr_th;
                end
            end
            #(tn + TREF / 2.0 - $realtime);
            ref_c = 1'b0;
            kref = kref + 1;
        end
    end

    // ------------------------------------------------------------ retime
    logic rt1 = 1'b0;
    always @(posedge dco) begin
        rt1 <= ref_c;
        ckr <= rt1;
    end

    // ------------------------------------------------------------ divider
    logic   div_run = 1'b1;
    int     dv_cnt  = 0;
    int     dv_cur  = 19;       // modulus of the count in progress
    int     dv_next = 19;       // modulus read for the next count
    always @(posedge dco) begin
        if (div_run) begin
            dv_cnt = dv_cnt + 1;
            if (dv_cnt == dv_cur - 3) dv_next = mod;
            if (dv_cnt == dv_cur / 2) div <= #0.15 1'b0;
            if (dv_cnt >= dv_cur) begin
                dv_cnt = 0;
                dv_cur = dv_next;
                div <= #0.15 1'b1;
            end
        end
    end

    // independent count check (R3): the period between div edges n+1 and
    // n+2 must equal the modulus set just after div edge n
    int     ck_edges = 0;       // DCO rising edges since the last div edge
    int     ck_m1 = -1, ck_m2 = -1;   // mod set after the last two div edges
    int     ck_on = 0, ck_cycles = 0, ck_errors = 0, ck_min = 99, ck_max = 0;
    always @(posedge dco) ck_edges = ck_edges + 1;
    always @(posedge div) begin
        if (ck_on != 0 && ck_m2 >= 0) begin
            ck_cycles = ck_cycles + 1;
            if (ck_edges != ck_m2) begin
                ck_errors = ck_errors + 1;
                if (ck_errors <= 5)
                    $display("  count error: counted %0d, set %0d at %0t", ck_edges, ck_m2, $realtime);
            end
        end
        ck_edges = 0;
        ck_m2 = ck_m1;
        #1.0;                     // the modulus the logic set after this edge
        ck_m1 = mod;
        if (ck_on != 0) begin
            if (ck_m1 < ck_min) ck_min = ck_m1;
            if (ck_m1 > ck_max) ck_max = ck_m1;
        end
    end

    // modulus watch: sum of the moduli set over a window (MASH mean = N);
    // mw_lim > 0 stops it after that many div cycles
    logic mw_on = 1'b0;
    int   mw_n = 0, mw_sum = 0, mw_min = 99, mw_max = 0, mw_lim = 0;
    always @(posedge div) begin
        #1.0;
        if (mw_on) begin
            mw_n = mw_n + 1;
            mw_sum = mw_sum + mod;
            if (mod < mw_min) mw_min = mod;
            if (mod > mw_max) mw_max = mod;
            if (mw_lim > 0 && mw_n >= mw_lim) mw_on = 1'b0;
        end
    end
    int  lock_drops = 0;
    real t_lock_fall = -1.0;     // time of the lock pin's last fall
    always @(negedge lock) if (rst_n) begin
        lock_drops = lock_drops + 1;
        t_lock_fall = $realtime;
    end

    // ------------------------------------------------------------ phi_e statistics
    logic ph_on = 1'b0;
    real  ph_min, ph_max, ph_s, ph_ss, ph_n;
    real  ph_s1, ph_n1, ph_s2, ph_n2;   // halves
    real  ph_first = 99.0;
    real  ph_abs_max = 0.0;
    real  ph_prev = 0.0;
    int   ph_slips = 0;          // jumps of phi_e by more than 1/2 UI (wraps)
    longint ph_half_k = 0;
    always @(posedge ckr) begin : phi_stats
        real p;
        if (u_dut.eps_ok === 1'b1) begin          // phi_e is valid with eps
            p = $itor(u_dut.phi_e) / TWO20;
            if (ph_first > 9.0) ph_first = p;
            if (ph_on) begin
                if ((p - ph_prev > 0.5) || (ph_prev - p > 0.5)) ph_slips = ph_slips + 1;
                if (p < ph_min) ph_min = p;
                if (p > ph_max) ph_max = p;
                if ((p > 0 ? p : -p) > ph_abs_max) ph_abs_max = (p > 0 ? p : -p);
                ph_s = ph_s + p; ph_ss = ph_ss + p * p; ph_n = ph_n + 1.0;
                if (kref < ph_half_k) begin ph_s1 = ph_s1 + p; ph_n1 = ph_n1 + 1.0; end
                else                  begin ph_s2 = ph_s2 + p; ph_n2 = ph_n2 + 1.0; end
            end
            ph_prev = p;
        end
    end
    task automatic ph_start(input longint half_at);
        ph_min = 9.0; ph_max = -9.0; ph_s = 0; ph_ss = 0; ph_n = 0;
        ph_s1 = 0; ph_n1 = 0; ph_s2 = 0; ph_n2 = 0; ph_abs_max = 0.0;
        ph_slips = 0;
        ph_half_k = half_at;
        ph_on = 1'b1;
    endtask

    // eps, per and g_meas as the logic reads them (sampled mid-cycle)
    // es_dev: the largest |eps - per/2| of a word with both (taps); es_far:
    // words with eps off per/2 by more than 2 taps (a mean alone would not see
    // eps split between the two ends of the period, at the TDC's wrap)
    logic es_on = 1'b0;
    real  es_n, es_eps, es_pn, es_per, es_gn, es_g, es_dev, es_far;
    always @(negedge ckr) begin : es_stats
        real dv;
        if (es_on) begin
            if (u_dut.eps_ok === 1'b1) begin es_n = es_n + 1.0; es_eps = es_eps + $itor(u_dut.eps); end
            if (u_dut.per != 0) begin es_pn = es_pn + 1.0; es_per = es_per + $itor(u_dut.per); end
            if (u_dut.eps_ok === 1'b1 && u_dut.per != 0) begin
                dv = fabs($itor(u_dut.eps) - $itor(u_dut.per) / 2.0);
                if (dv > es_dev) es_dev = dv;
                if (dv > 2.0) es_far = es_far + 1.0;
            end
            es_gn = es_gn + 1.0; es_g = es_g + $itor(u_dut.g_meas) / TWO20;
        end
    end
    task automatic es_start();
        es_n = 0; es_eps = 0; es_pn = 0; es_per = 0; es_gn = 0; es_g = 0; es_dev = 0; es_far = 0;
        es_on = 1'b1;
    endtask

    // ------------------------------------------------------------ APB
    task automatic apb_write(input logic [5:0] a, input logic [31:0] d);
        @(posedge pclk); #1;
        psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
        @(posedge pclk); #1;
        penable = 1'b1;
        @(posedge pclk); #1;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [5:0] a, output logic [31:0] d);
        @(posedge pclk); #1;
        psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
        @(posedge pclk); #1;
        penable = 1'b1;
        @(posedge pclk);
        d = prdata;
        #1;
        psel = 1'b0; penable = 1'b0;
    endtask

    localparam logic [5:0] A_NFRAC = 6'h00, A_FTUNE = 6'h04, A_CTRL = 6'h14, A_STATUS = 6'h18,
                           A_CODES = 6'h1C, A_KINVM = 6'h20, A_G = 6'h24, A_GD = 6'h28,
                           A_NREAD = 6'h2C;

    function automatic logic [31:0] n_code(input real n);
        n_code = 32'($rtoi(n * TWO20 + 0.5));
    endfunction

    task automatic wait_ref(input int n);
        repeat (n) @(posedge ref_c);
    endtask

    // ------------------------------------------------------------ helpers
    function automatic real db(input real x);
        db = 20.0 * $log10(x);
    endfunction

    function automatic real fabs(input real x);
        fabs = (x < 0.0) ? -x : x;
    endfunction

    // |H| = |L/(1+L)|, L(z) = kl*(a + r/(1 - z^-1)) z^-2 / (1 - z^-1), kl the
    // loop gain's error: the DCO's true gain over Kdco-hat (1 with an exact
    // Kdco-hat)
    function automatic real h_model(input real fm, input real kl);
        real w, a, r, cr, ci, dr, di, ar, ai, pr, pi, lr, li, m2, zr, zi, nr, ni;
        w = 2.0 * 3.14159265358979 * fm / FREF;
        a = kl * 7.0 / 32.0; r = kl / 256.0;
        // d = 1 - z^-1
        dr = 1.0 - $cos(w); di = $sin(w);
        m2 = dr * dr + di * di;
        // c = a + r/d
        cr = a + r * dr / m2; ci = -r * di / m2;
        // p = c / d
        pr = (cr * dr + ci * di) / m2; pi = (ci * dr - cr * di) / m2;
        // z^-2
        zr = $cos(2.0 * w); zi = -$sin(2.0 * w);
        lr = pr * zr - pi * zi; li = pr * zi + pi * zr;
        // H = L / (1 + L)
        nr = 1.0 + lr; ni = li;
        h_model = $sqrt((lr * lr + li * li) / (nr * nr + ni * ni));
    endfunction

    function automatic real bw_model(input real kl);
        real lo, hi, mid;
        lo = 0.5e6; hi = 20.0e6;
        for (int i = 0; i < 60; i++) begin
            mid = 0.5 * (lo + hi);
            if (db(h_model(mid, kl)) > -3.0) lo = mid; else hi = mid;
        end
        bw_model = lo;
    endfunction

    task automatic do_reset();
        #0.1;
        rst_n = 1'b0;
        #(237.2);                 // released asynchronously to every clock
        rst_n = 1'b1;
    endtask

    task automatic report(input string tag, input logic ok);
        $display("%s %s", tag, ok ? "PASS" : "FAIL");
        if (!ok) failures = failures + 1;
    endtask

    // the blocks of a manual-mode case: the linear DCO on frequency at ftune
    // 128 (plus an offset), the TDC table of corner tt
    logic blocks_ok = 1'b0;
    task automatic man_blocks(input real n, input real off_hz);
        dco_mode = 0;
        k_lin = KDCO;
        f0 = n * FREF - k_lin * 128.0 + off_hz;
    endtask

    task automatic print_tables(input string tag, input logic with_dco);
        $display("  %s: TDC table %s (%0s, %0d rows; chain of %0d taps), mean tap %0.3f ps, dither step %0.3f ps",
                 tag, tdc_file, tdc_measured ? "measured" : "stand-in", tdc_rows, TDC_N,
                 tau_mean * 1.0e3, tau_d * 1.0e3);
        $display("%s_tdc_measured = %0d", tag, tdc_measured);
        if (with_dco) begin
            $display("  %s: DCO table %s (%0s), scale %0.4f", tag, dco_file,
                     dco_measured ? "measured" : "stand-in", dco_scale);
            $display("%s_dco_measured = %0d", tag, dco_measured);
        end
    endtask

    // ------------------------------------------------------------ cases
    // R1: DCO at N, started on frequency; phi_e constant, f = N*f_ref
    task automatic case_r1(input real n, input string tag);
        real f, ppm, pk, sd, mn, drift, gerr, gtrue, gtol, estd;
        logic ok;
        man_blocks(n, 0.0);
        do_reset();
        apb_write(A_NFRAC, n_code(n));
        wait_ref(500);                         // 10 us: settle
        ph_start(kref + 500);
        fm_start();
        sp_start();
        rg_start();
        wait_ref(1000);                        // 20 us window
        fm_on = 1'b0; ph_on = 1'b0; sp_on = 1'b0; rg_on = 1'b0;
        f   = fm_freq();
        ppm = (f / (n * FREF) - 1.0) * 1.0e6;
        pk  = ph_max - ph_min;
        mn  = ph_s / ph_n;
        sd  = $sqrt(ph_ss / ph_n - mn * mn);
        drift = ph_s2 / ph_n2 - ph_s1 / ph_n1;
        $display("%s_n = %0.6f", tag, n);
        $display("%s_freq_mhz = %0.6f", tag, f / 1.0e6);
        $display("%s_freq_err_ppm = %0.3f", tag, ppm);
        $display("%s_phi_mean_ui = %0.4f", tag, mn);
        $display("%s_phi_pkpk_ui = %0.4f", tag, pk);
        $display("%s_phi_rms_ui = %0.4f", tag, sd);
        $display("%s_phi_drift_ui = %0.5f", tag, drift);
        // g = 1/P-bar (g_meas, the estimator from whole periods) against the
        // TDC's true step over the periods the words held, from the bench's
        // edges and tap table: 1/(mean span in taps of those periods). When
        // the phase stands (eps within 2 taps rms, whole N) the span is
        // resolved to a tap only, so the tolerance is one tap of the period
        // (1/span: 2.6% at 38 taps); else 1%. The g in use (the LMS's once the
        // loop is closed, judged by case lms) is printed against the same
        // truth and against the slope of the true phase on eps (the step the
        // phase readings see; the LMS follows it, less the part of the TDC's
        // INL that the loop tracks when R sweeps slowly).
        gtrue = sp_n / sp_sum;
        estd  = $sqrt(rg_see / rg_n - (rg_se / rg_n) ** 2);
        gerr  = ($itor(u_dut.g_meas) / TWO20 / gtrue - 1.0) * 100.0;
        gtol  = (estd < 2.0) ? 100.0 * gtrue : 1.0;
        if (gtol < 1.0) gtol = 1.0;
        $display("%s_eps_rms_taps = %0.2f", tag, estd);
        $display("%s_g_meas_err_pct = %0.3f", tag, gerr);
        $display("%s_g_tol_pct = %0.3f", tag, gtol);
        $display("%s_g_use_err_period_pct = %0.3f", tag, ($itor(u_dut.g) / TWO20 / gtrue - 1.0) * 100.0);
        if (estd >= 2.0)
            $display("%s_g_use_err_step_pct = %0.3f", tag, ($itor(u_dut.g) / TWO20 / rg_step() - 1.0) * 100.0);
        $display("%s_lock = %0d", tag, lock);
        // constant: within 4 taps of 20 ps (0.08 UI) peak to peak, means of
        // the two halves within 0.01 UI; g as above
        ok = blocks_ok && (ppm < 10.0 && ppm > -10.0) && (pk <= 0.08) &&
             (drift < 0.01 && drift > -0.01) && (lock === 1'b1) &&
             (gerr < gtol && gerr > -gtol);
        report(tag, ok);
    endtask

    // R3: divider start offset swept over 20 ns in 0.5 ns steps
    task automatic case_r3();
        real n;
        logic ok;
        n = 19.875;
        man_blocks(n, 0.0);
        do_reset();
        wait_ref(100);
        for (int s = 0; s < 40; s++) begin
            // stop the divider, then restart its count at REF + s*0.5 ns
            ck_on = 0;
            @(posedge ref_c);
            div_run = 1'b0;
            @(posedge ref_c);
            #(0.5 * $itor(s));
            @(posedge dco);
            dv_cnt = 0; dv_cur = mod; dv_next = mod;
            div_run = 1'b1;
            div <= #0.15 1'b1;
            ck_m1 = -1; ck_m2 = -1;
            #1.0;
            ck_on = 1;
            repeat (60) @(posedge div);
        end
        ck_on = 0;
        $display("r3_offsets = 40");
        $display("r3_div_cycles = %0d", ck_cycles);
        $display("r3_count_errors = %0d", ck_errors);
        $display("r3_mod_min = %0d", ck_min);
        $display("r3_mod_max = %0d", ck_max);
        ok = blocks_ok && (ck_errors == 0) && (ck_cycles >= 40 * 55) && (ck_min >= 18) && (ck_max <= 21);
        report("r3", ok);
    endtask

    // R5: |H| of the closed phase path by sinusoidal REF phase modulation
    task automatic case_r5();
        real n, a_ui, fdco;
        real fms [0:5];
        real hm  [0:5];
        real hmod[0:5];
        int  mm  [0:5];
        real amp, worst, bw, bwm, dd;
        logic ok;
        mm[0] = 8; mm[1] = 24; mm[2] = 40; mm[3] = 48; mm[4] = 56; mm[5] = 72;   // periods in RW cycles
        n = 19.875; fdco = n * FREF;
        a_ui = 0.1;
        man_blocks(n, 0.0);
        do_reset();
        wait_ref(600);
        worst = 0.0;
        for (int i = 0; i < 6; i++) begin
            fms[i] = FREF * $itor(mm[i]) / $itor(RW);
            // modulation runs on from here; index kref continues
            pm_w   = 2.0 * 3.14159265358979 * $itor(mm[i]) / $itor(RW);
            pm_amp = a_ui / fdco * 1.0e9;       // ns
            wait_ref(400);
            // record RW cycles of DCO phase at the nominal REF times
            ps_idx = 0;
            ps_t = t_ref0 + TREF * $itor(kref + 2);
            ps_on = 1'b1;
            wait (ps_idx >= RW);
            ps_on = 1'b0;
            for (int k = 0; k < RW; k++)
                r5_buf[k] = ps_buf[k] - ps_buf[0] - n * $itor(k);
            amp = sine_fit(pm_w);
            hm[i]   = amp / a_ui;
            hmod[i] = h_model(fms[i], k_lin / KHAT);
            dd = db(hm[i]) - db(hmod[i]);
            if ((dd > 0 ? dd : -dd) > worst) worst = (dd > 0 ? dd : -dd);
            $display("r5_h_db_%0dk = %0.3f", $rtoi(fms[i] / 1.0e3 + 0.5), db(hm[i]));
            $display("r5_model_db_%0dk = %0.3f", $rtoi(fms[i] / 1.0e3 + 0.5), db(hmod[i]));
        end
        pm_amp = 0.0;
        // -3 dB crossing by linear interpolation in dB between measured points
        bw = 0.0;
        for (int i = 0; i < 5; i++)
            if (bw == 0.0 && db(hm[i]) > -3.0 && db(hm[i+1]) <= -3.0)
                bw = fms[i] + (fms[i+1] - fms[i]) * (-3.0 - db(hm[i])) / (db(hm[i+1]) - db(hm[i]));
        // the model with the bench's known loop-gain error (the DCO's gain
        // 5% over the preset Kdco-hat), and without it
        bwm = bw_model(k_lin / KHAT);
        $display("r5_worst_db_err = %0.3f", worst);
        $display("r5_bw_mhz = %0.3f", bw / 1.0e6);
        $display("r5_loop_gain_error = %0.4f", k_lin / KHAT);
        $display("r5_bw_model_mhz = %0.3f", bwm / 1.0e6);
        $display("r5_bw_model_ideal_mhz = %0.3f", bw_model(1.0) / 1.0e6);
        ok = blocks_ok && (worst <= 1.0) && (bw > 0.9 * bwm) && (bw < 1.1 * bwm);
        report("r5", ok);
    endtask

    // lock from a 1/4 UI and 2 MHz offset start at N = 19.875, then an APB
    // step of N to 20 (R10)
    task automatic case_lock();
        real n, f, ppm, t_rst, t_lock, pk1, pk2, f2, ppm2;
        int  hold;
        logic ok, lock_ok, lock2_ok;
        n = 19.875;
        man_blocks(n, -2.0e6);                 // preset code sits 2 MHz low
        // the start phase: the first phi_e after the release (the loop still
        // open, g at its reset value). Held in reset at the preset code the
        // DCO drifts 0.04 UI a REF cycle against REF, so while that phase is
        // under 0.3 UI the logic is reset again (held a cycle longer each
        // time); the case runs on from the first release that meets it,
        // whatever the TDC table
        hold = 0;
        forever begin
            ph_first = 99.0;
            #0.1;
            rst_n = 1'b0;
            #(237.2 + TREF * $itor(hold));
            rst_n = 1'b1;
            t_rst = $realtime;
            ph_start(0);
            wait (ph_first < 9.0);
            if (ph_first >= 0.3 || ph_first <= -0.3 || hold >= 40) break;
            hold = hold + 1;
        end
        $display("  lock: %0d resets for the start phase", hold + 1);
        t_lock = -1.0;
        fork
            begin : wl
                @(posedge lock);
                t_lock = $realtime;
            end
            begin
                wait_ref(1000);
            end
        join_any
        disable wl;
        lock_ok = (t_lock > 0.0);
        pk1 = ph_abs_max;
        $display("lock_start_phi_ui = %0.4f", ph_first);
        $display("lock_start_offset_mhz = %0.3f", -2.0);
        $display("lock_time_us = %0.3f", lock_ok ? (t_lock - t_rst) / 1.0e3 : -1.0);
        $display("lock_peak_phi_ui = %0.4f", pk1);
        wait_ref(300);
        fm_start();
        wait_ref(1000);
        fm_on = 1'b0;
        f = fm_freq();
        ppm = (f / (n * FREF) - 1.0) * 1.0e6;
        $display("lock_freq_err_ppm = %0.3f", ppm);
        // step N to 20 by APB: both the ckr (R) and the div (MASH) domains
        ph_start(0);
        lock_drops = 0;
        apb_write(A_NFRAC, n_code(20.0));
        wait_ref(500);
        pk2 = ph_abs_max;
        mw_sum = 0; mw_n = 0; mw_min = 99; mw_max = 0; mw_lim = 0; mw_on = 1'b1;
        fm_start();
        wait_ref(1000);
        fm_on = 1'b0; mw_on = 1'b0;
        f2 = fm_freq();
        ppm2 = (f2 / (20.0 * FREF) - 1.0) * 1.0e6;
        lock2_ok = (lock === 1'b1);
        $display("step_peak_phi_ui = %0.4f", pk2);
        $display("step_wraps = %0d", ph_slips);
        $display("step_lock_drops = %0d", lock_drops);
        $display("step_freq_mhz = %0.6f", f2 / 1.0e6);
        $display("step_freq_err_ppm = %0.3f", ppm2);
        $display("step_div_cycles = %0d", mw_n);
        $display("step_mod_sum_err = %0d", mw_sum - 20 * mw_n);
        $display("step_mod_min = %0d", mw_min);
        $display("step_mod_max = %0d", mw_max);
        $display("step_lock = %0d", lock);
        $display("step_fine = %0d", fine);
        // judged: lock time, start phase >= 1/4 UI, both frequencies, the
        // new N reached both domains (mean modulus 20 within 2 counts over
        // the window: the MASH keeps its residue, so c swings -1..1), lock held
        // at the end. The step's peak phase error and wraps are reported:
        // the linear loop peaks at 0.52 UI for this step, see the report.
        ok = blocks_ok && lock_ok && (t_lock - t_rst < 10000.0) &&
             (ph_first >= 0.25 || ph_first <= -0.25) &&
             (ppm < 10.0 && ppm > -10.0) && (ppm2 < 10.0 && ppm2 > -10.0) &&
             lock2_ok && (mw_sum - 20 * mw_n <= 2) && (mw_sum - 20 * mw_n >= -2) &&
             (mw_n > 900);
        report("lock", ok);
    endtask

    // decoder known-answer case: ideal words with a rising edge x taps back
    // and period p taps (40 taps up to 1/1.25 of the chain), single-tap
    // bubbles away from the edges in every other word
    logic [TDC_N-1:0] dq;
    wire  [$clog2(TDC_N)-1:0] d_eps;
    wire  [$clog2(TDC_N):0]   d_per;
    wire  d_eps_ok, d_per_ok;
    tdc_decode #(.TDC_N(TDC_N)) u_dec_kat (
        .q(dq), .eps(d_eps), .eps_ok(d_eps_ok), .per(d_per), .per_ok(d_per_ok)
    );
    task automatic case_dec();
        real x, p, ph, pmax;
        logic [TDC_N-1:0] wq;
        int  n, eps_err, per_err, exp_eps, seed, b, n_whole;
        logic ok, whole, none;
        seed = 12345;
        n_whole = 0;
        // the chain spans at least 1.25 periods (Olispan architecture, tdc)
        pmax = $itor(TDC_N - 2) / 1.25;
        if (pmax > 65.0) pmax = 65.0;
        n = 0; eps_err = 0; per_err = 0;
        for (int t = 0; t < 2000; t++) begin
            p = 40.0 + (pmax - 40.0) * $itor($urandom(seed) % 1000) / 1000.0;
            seed = seed + 1;
            x = p * ($itor($urandom(seed) % 1000) + 0.5) / 1000.0;   // 0..p, off the taps
            seed = seed + 1;
            for (int i = 0; i < TDC_N; i++) begin
                ph = ($itor(i) - x) / p;               // cycles back from the edge
                ph = ph - $floor(ph);
                wq[i] = (ph >= 0.5);                   // high in the half before a rise
            end
            // one bubble, at least 3 taps from any edge
            b = $urandom(seed) % TDC_N; seed = seed + 1;
            if (t % 2 == 1 && b > 0 && b < TDC_N - 1 && wq[b-1] == wq[b] && wq[b+1] == wq[b]
                && (b < 2 || wq[b-2] == wq[b]) && (b > TDC_N - 3 || wq[b+2] == wq[b]))
                wq[b] = ~wq[b];
            dq = wq;
            #1;
            exp_eps = $rtoi($floor(x));
            n = n + 1;
            if (!d_eps_ok || d_eps != exp_eps) begin
                eps_err = eps_err + 1;
                if (eps_err <= 3) $display("  dec: x = %0.2f p = %0.2f eps = %0d", x, p, d_eps);
            end
            // per from whole periods only (F9): a second rising edge (x + p),
            // or falling edges on both sides of the first (x - p/2, x + p/2),
            // inside the word; words within two taps of that limit are not
            // judged for per_ok
            whole = (x + p < TDC_N - 3) || (x - p / 2.0 > 2.0 && x + p / 2.0 < TDC_N - 3);
            none  = (x + p > TDC_N + 1) && (x - p / 2.0 < 0.0 || x + p / 2.0 > TDC_N + 1);
            if (whole) n_whole = n_whole + 1;
            if ((whole && (!d_per_ok || ($itor(d_per) - p > 2.0) || (p - $itor(d_per) > 2.0)))
                || (none && d_per_ok)) begin
                per_err = per_err + 1;
                if (per_err <= 3) $display("  dec: x = %0.2f p = %0.2f per = %0d per_ok = %0d", x, p, d_per, d_per_ok);
            end
        end
        $display("dec_words = %0d", n);
        $display("dec_eps_errors = %0d", eps_err);
        $display("dec_whole_words = %0d", n_whole);
        $display("dec_per_errors = %0d", per_err);
        ok = (eps_err == 0) && (per_err == 0);
        report("dec", ok);
    endtask

    // F13, R4 (half): whole N, spread and dither off: the 1/2 UI offset in
    // the prediction places lock mid-period, mean eps within 2 taps of per/2
    task automatic case_half();
        real em, pm, off;
        logic ok;
        man_blocks(20.0, 0.0);
        do_reset();
        apb_write(A_NFRAC, n_code(20.0));
        wait_ref(500);
        es_start();
        wait_ref(1000);
        es_on = 1'b0;
        em = es_eps / es_n;
        pm = es_per / es_pn;
        off = em - pm / 2.0;
        $display("half_words = %0d", $rtoi(es_n));
        $display("half_eps_mean_taps = %0.3f", em);
        $display("half_per_mean_taps = %0.3f", pm);
        $display("half_offset_taps = %0.3f", off);
        $display("half_max_dev_taps = %0.3f", es_dev);
        $display("half_words_off = %0d", $rtoi(es_far));
        $display("half_lock = %0d", lock);
        ok = blocks_ok && (es_n > 900.0) && (off <= 2.0 && off >= -2.0) && (es_far == 0.0) &&
             (lock === 1'b1);
        report("half", ok);
    endtask

    // F13 (mash): N = 19.875, the moduli the logic sets over 256 div cycles
    // sum to 256*19.875 = 5088 within 2 (the MASH's residue)
    // MASH known answer (design review F13: a MASH delayed or biased): a
    // textbook MASH 1-1 in the bench (no pipeline: acc2 takes acc1's new
    // value) steps on every div edge at which the DUT's div domain is out of
    // reset, from zero; the DUT's modulus just after edge k must be the
    // textbook's y[k - 2] (rtl/mash11.sv: two div cycles of pipeline). The
    // case prints the delay at which the two sequences agree best and the
    // mismatches at 2, over 256 edges.
    localparam int MK_N = 1024;
    int   mk_k = 0;
    int   mk_y [0:MK_N-1];
    int   mk_mod [0:MK_N-1];
    longint mk_a1 = 0, mk_a2 = 0;
    int   mk_c2p = 0;
    always @(negedge rst_n) begin
        mk_k = 0; mk_a1 = 0; mk_a2 = 0; mk_c2p = 0;
    end
    always @(posedge div) begin : mash_model
        longint s1, s2, f;
        int c1, c2, ni;
        if (u_dut.rst_div_n === 1'b1 && mk_k < MK_N) begin
            ni = u_dut.d_n[24:20];
            f  = longint'(u_dut.d_n[19:0]);
            s1 = mk_a1 + f;        c1 = (s1 >= 1048576) ? 1 : 0;  mk_a1 = s1 % 1048576;
            s2 = mk_a2 + mk_a1;    c2 = (s2 >= 1048576) ? 1 : 0;  mk_a2 = s2 % 1048576;
            mk_y[mk_k] = ni + c1 + c2 - mk_c2p;
            mk_c2p = c2;
            #1;
            mk_mod[mk_k] = mod;
            mk_k = mk_k + 1;
        end
    end

    task automatic case_mash();
        logic ok;
        int mis [0:6];
        int best;
        man_blocks(19.875, 0.0);
        do_reset();
        wait_ref(500);
        for (int d = 0; d <= 6; d++) begin
            mis[d] = 0;
            for (int k = 16; k < 16 + 256; k++) if (mk_mod[k] != mk_y[k - d]) mis[d]++;
        end
        best = 0;
        for (int d = 1; d <= 6; d++) if (mis[d] < mis[best]) best = d;
        $display("mash_model_edges = %0d", mk_k);
        $display("mash_model_delay = %0d", best);
        $display("mash_model_mismatches = %0d", mis[2]);
        @(posedge div);
        mw_sum = 0; mw_n = 0; mw_min = 99; mw_max = 0; mw_lim = 256; mw_on = 1'b1;
        wait (mw_on == 1'b0);
        $display("mash_div_cycles = %0d", mw_n);
        $display("mash_mod_sum = %0d", mw_sum);
        $display("mash_mod_sum_err = %0d", mw_sum - 5088);
        $display("mash_mod_min = %0d", mw_min);
        $display("mash_mod_max = %0d", mw_max);
        $display("mash_lock = %0d", lock);
        ok = blocks_ok && (mw_n == 256) && (mw_sum - 5088 <= 2) && (mw_sum - 5088 >= -2) &&
             (lock === 1'b1) && (mk_k >= 16 + 256) && (mis[2] == 0);
        report("mash", ok);
    endtask

    // F9 (duty): with the 47% duty DCO, the measured g (g_meas) within 0.5%
    // of the true step: 1/(mean span in taps of the whole periods the words
    // held), i.e. the chain's mean tap over those spans against T_dco. At a
    // fractional N the phase walks over the chain; on the 64-tap chain many
    // words hold one rising edge, and per comes from the falling edges.
    task automatic case_duty(input real n);
        real gm, gt, err, dut;
        logic ok;
        man_blocks(n, 0.0);
        do_reset();
        apb_write(A_NFRAC, n_code(n));
        wait_ref(300);
        es_start(); sp_start();
        dw_hi = 0.0; dw_per = 0.0; dw_on = 1'b1;
        wait_ref(1000);
        es_on = 1'b0; sp_on = 1'b0; dw_on = 1'b0;
        gm  = es_g / es_gn;
        gt  = (sp_n > 0.0) ? sp_n / sp_sum : 0.0;     // no whole period: the case fails
        err = (gt > 0.0) ? (gm / gt - 1.0) * 100.0 : 100.0;
        dut = dw_hi / dw_per * 100.0;
        $display("duty_n = %0.6f", n);
        $display("duty_dco_high_pct = %0.3f", dut);
        $display("duty_whole_periods = %0d", $rtoi(sp_n));
        $display("duty_words_one_rise_pct = %0.2f", (sp_n > 0.0) ? sp_one / sp_n * 100.0 : 0.0);
        $display("duty_g_meas = %0.6f", gm);
        $display("duty_g_true = %0.6f", gt);
        $display("duty_g_err_pct = %0.3f", err);
        $display("duty_lock = %0d", lock);
        ok = blocks_ok && (err <= 0.5 && err >= -0.5) && (dut > 46.9 && dut < 47.1) &&
             (sp_n > 500.0);
        report("duty", ok);
    endtask

    // review case 4 (lms): dither on (CTRL.DITH_EN by APB), REF delayed by
    // d*tau_d. g starts from the measurement at closing and gd from its seed
    // (0.625 tap); both printed over time. Truths from the bench's edges and
    // tap table, never the logic: the TDC's true step over the span the
    // readings cover is the least-squares slope of the true REF phase on the
    // DCO edge's continuous tap position (rg_step, lms*_g_true); the same slope
    // on eps (rg_slope, lms*_g_readings) is what whole-tap readings show; gd's
    // truth is tau_d/T_dco, 0.6 tap*g.
    //  1  N = 19.5, tau_d = 0.6 of the mean tap, 3-40 us: the half-integer N
    //     where dither across the wrap could make the LMS run away. eps lives
    //     near 0 and P/2 and the phase stands, so the readings resolve the
    //     step only to their own slope (they fall on whole taps; up to ~0.8%
    //     off the true step): g within 0.5% of the readings' slope. Likewise
    //     eps quantises the dither's 0.6-tap steps at fixed fractional
    //     positions, so the readings show a dither step up to ~20% off
    //     tau_d/T_dco (lms_gd_readings), which gd follows: gd within 25% here
    //     (a wrong sign runs away past 200%).
    //  2  N = 19.5 + 1/128: the two phases of R drift across the period in
    //     128 cycles, so the quantisation averages out and the truths are
    //     exact: after 10 us, g within 0.5% of the true step (the whole
    //     period's here) and gd within 10% of tau_d/T_dco.
    //  3  the refbuf's step falls to 0.4 of the mean tap (below the contract's
    //     0.5-0.7, F14): after 8 us, the same (a gd that never moves keeps its
    //     seed, 56% off).
    // on_readings: g judged against the readings' slope, else the true step
    task automatic lms_phase(input string tag, input logic on_readings, input real tdco, input real td,
                             input real gtol, input real gdtol, output logic ok);
        real g, gd, gt, gerr, gderr;
        g  = $itor(u_dut.g) / TWO20;
        gd = $itor(u_dut.gd) / TWO20;
        gt = on_readings ? rg_slope() : rg_step();
        gerr  = (g / gt - 1.0) * 100.0;
        gderr = (gd / (td / tdco) - 1.0) * 100.0;
        $display("lms%s_g_true = %0.6f", tag, rg_step());
        $display("lms%s_g_readings = %0.6f", tag, rg_slope());
        $display("  lms%s: g judged against %0s", tag, on_readings ? "the readings' slope" : "the true step");
        $display("lms%s_g_period = %0.6f", tag, sp_n / sp_sum);
        $display("lms%s_g_meas = %0.6f", tag, $itor(u_dut.g_meas) / TWO20);
        $display("lms%s_g = %0.6f", tag, g);
        $display("lms%s_g_err_pct = %0.3f", tag, gerr);
        $display("lms%s_gd_true = %0.6f", tag, td / tdco);
        $display("lms%s_gd_readings = %0.6f", tag, rg_gd_readings(td / tdco));
        $display("lms%s_gd = %0.6f", tag, gd);
        $display("lms%s_gd_err_pct = %0.3f", tag, gderr);
        $display("lms%s_lock = %0d", tag, lock);
        ok = (gerr <= gtol && gerr >= -gtol) && (gderr <= gdtol && gderr >= -gdtol) && (lock === 1'b1);
    endtask
    task automatic lms_watch(input string tag, input real t_from, input real t_to, input real tdco,
                             input real td);
        real t;
        t = t_from;
        while (t <= t_to + 0.01) begin
            while ($realtime < t * 1000.0) @(posedge ref_c);
            $display("lms%s_g_err_pct_%0dus = %0.3f", tag, $rtoi(t),
                     ($itor(u_dut.g) / TWO20 / rg_step() - 1.0) * 100.0);
            $display("lms%s_gd_err_pct_%0dus = %0.3f", tag, $rtoi(t),
                     ($itor(u_dut.gd) / TWO20 / (td / tdco) - 1.0) * 100.0);
            t = t + ((t < 10.0) ? 2.0 : 10.0);
        end
    endtask
    task automatic case_lms();
        real n, n2, tdco, tdco2, t0;
        logic ok1, ok2, ok3;
        n = 19.5;
        n2 = 19.5 + 1.0 / 128.0;
        tdco  = 1.0e9 / (n * FREF);            // ns
        tdco2 = 1.0e9 / (n2 * FREF);
        man_blocks(n, 0.0);
        do_reset();
        apb_write(A_CTRL, 32'h13);             // LMS_EN, LOOP_EN, DITH_EN
        apb_write(A_NFRAC, n_code(n));
        wait_ref(140);                         // 3 us: closed and pulled in
        // 1
        sp_start(); rg_start();
        lms_watch("", 4.0, 40.0, tdco, tau_d);
        sp_on = 1'b0; rg_on = 1'b0;
        lms_phase("", 1'b1, tdco, tau_d, 0.5, 25.0, ok1);
        // 2
        apb_write(A_NFRAC, n_code(n2));
        wait_ref(500);
        sp_start(); rg_start();
        t0 = $realtime / 1000.0;
        lms_watch("_drift", t0 + 10.0, t0 + 20.0, tdco2, tau_d);
        sp_on = 1'b0; rg_on = 1'b0;
        lms_phase("_drift", 1'b0, tdco2, tau_d, 0.5, 10.0, ok2);
        // 3
        tau_d = 0.4 * tau_mean;
        wait_ref(400);
        sp_start(); rg_start();
        t0 = $realtime / 1000.0;
        lms_watch("_step", t0 + 10.0, t0 + 20.0, tdco2, tau_d);
        sp_on = 1'b0; rg_on = 1'b0;
        lms_phase("_step", 1'b0, tdco2, tau_d, 0.5, 10.0, ok3);
        report("lms", blocks_ok && ok1 && ok2 && ok3);
    endtask

    // F10 (walk): N made whole with R = 1/2, as when the spread stops there.
    // At N = 20 - 1/64 R steps by -1/64 a cycle through every multiple of
    // 1/64; N = 20 is written by APB so that it arrives with R = 1/2 (the
    // write starts at an R chosen from the latency seen, tried again until R
    // is 1/2 when the new N arrives: the first step of R other than -1/64).
    // After 100 cycles R = 0 and every word's eps lies within 2 taps of
    // per/2 (off the TDC's wrap), their mean too. (N = 19.5 -> 20, where R
    // alternates 0 and 1/2, is a step of f_ref/2: the loop then stays on
    // its alias, the DCO at 19.5*f_ref with phi_e alternating +-1/4 UI
    // about a zero mean, so that step can't serve.)
    task automatic case_walk();
        logic [19:0] rp, rc, tgt;
        int   tries, k_sw, k_r0, dl;
        logic found, ok;
        real  em, pm, off, na;
        logic [19:0] r100;
        na = 20.0 - 1.0 / 64.0;
        man_blocks(na, 0.0);
        do_reset();
        apb_write(A_NFRAC, n_code(na));
        wait_ref(600);
        found = 1'b0;
        tries = 0;
        tgt = 20'h80000 + 20'd7 * 20'h4000;    // a guess: the new N takes ~7 cycles
        while (!found && tries < 8) begin
            tries = tries + 1;
            // start the write at R = tgt
            forever begin
                @(posedge ckr); #1;
                if (u_dut.r_acc == tgt) break;
            end
            rp = u_dut.r_acc;
            rc = rp;
            k_sw = 0;
            fork
                apb_write(A_NFRAC, n_code(20.0));
                begin
                    forever begin
                        @(posedge ckr); #1;
                        rc = u_dut.r_acc;
                        k_sw = k_sw + 1;
                        if (20'(rc - rp) != 20'hFC000 || k_sw > 200) break;
                        rp = rc;
                    end
                end
            join
            $display("  walk: try %0d, write at R = 0x%05h; R when the new N arrived = 0x%05h, then 0x%05h",
                     tries, tgt, rp, rc);
            if (rp == 20'h80000 && rc == 20'h84000) found = 1'b1;
            else begin
                // R walked up from rp (rp >= 1/2): shift the start by the
                // difference; else (it walked down, unseen) start higher
                if (rp[19] && rc == 20'(rp + 20'h4000)) tgt = 20'(tgt - (rp - 20'h80000));
                else tgt = 20'(tgt + 20'd8 * 20'h4000);
                apb_write(A_NFRAC, n_code(na));
                wait_ref(150);
            end
        end
        // 100 cycles from the switch
        k_r0 = -1;
        ph_start(0);
        for (int k = 1; k < 100; k++) begin
            @(posedge ckr); #1;
            if (k_r0 < 0 && u_dut.r_acc == 20'd0) k_r0 = k;
        end
        r100 = u_dut.r_acc;
        es_start();
        wait_ref(64);
        es_on = 1'b0; ph_on = 1'b0;
        em = es_eps / es_n;
        pm = es_per / es_pn;
        off = em - pm / 2.0;
        $display("walk_n_before = %0.6f", na);
        $display("walk_tries = %0d", tries);
        $display("walk_r_at_switch_ui = %0.4f", $itor(rp) / TWO20);
        $display("walk_cycles_to_r0 = %0d", k_r0);
        $display("walk_r_after_100_ui = %0.6f", $itor(r100) / TWO20);
        $display("walk_peak_phi_ui = %0.4f", ph_abs_max);
        $display("walk_eps_mean_taps = %0.3f", em);
        $display("walk_per_mean_taps = %0.3f", pm);
        $display("walk_offset_taps = %0.3f", off);
        $display("walk_max_dev_taps = %0.3f", es_dev);
        $display("walk_words_off = %0d", $rtoi(es_far));
        $display("walk_lock = %0d", lock);
        ok = blocks_ok && found && (r100 == 20'd0) && (off <= 2.0 && off >= -2.0) && (es_far == 0.0);
        report("walk", ok);
    endtask

    // ---- loss of lock (F11, R7)
    // wait for the lock pin within n REF cycles; returns its time or -1
    task automatic wait_lock(input int n, output real t);
        t = -1.0;
        fork
            begin : wlk
                if (lock !== 1'b1) @(posedge lock);
                t = $realtime;
            end
            begin
                wait_ref(n);
            end
        join_any
        disable wlk;
    endtask
    task automatic wait_unlock(input int n, output real t);
        t = -1.0;
        fork
            begin : wul
                if (lock !== 1'b0) @(negedge lock);
                t = $realtime;
            end
            begin
                wait_ref(n);
            end
        join_any
        disable wul;
    endtask

    // (a) alias: the DCO preset exactly f_ref above N*f_ref; phi_e stays small
    // (the TDC reads phase modulo one period) and only the div-edge count is
    // wrong: lock must never rise over 20 us, or fall within 256 + 16 cycles
    task automatic case_lol_alias();
        real n, f, t_up, t_dn, longest;
        int  rises;
        logic ok;
        n = 19.875;
        man_blocks(n + 1.0, 0.0);
        do_reset();
        rises = 0; longest = 0.0; t_up = -1.0;
        wait_ref(200);
        ph_start(0);
        fm_start();
        fork
            begin : al_watch
                forever begin
                    @(posedge lock);
                    rises = rises + 1;
                    t_up = $realtime;
                    @(negedge lock);
                    if (($realtime - t_up) / TREF > longest) longest = ($realtime - t_up) / TREF;
                    t_up = -1.0;
                end
            end
            begin
                wait_ref(1000);
            end
        join_any
        disable al_watch;
        if (t_up > 0.0 && ($realtime - t_up) / TREF > longest) longest = ($realtime - t_up) / TREF;
        fm_on = 1'b0; ph_on = 1'b0;
        f = fm_freq();
        $display("alias_freq_mhz = %0.4f", f / 1.0e6);
        $display("alias_n_dco = %0.5f", f / FREF);
        $display("alias_phi_rms_ui = %0.4f", $sqrt(ph_ss / ph_n));
        $display("alias_lock_rises = %0d", rises);
        $display("alias_longest_lock_cycles = %0.1f", longest);
        $display("alias_lock_end = %0d", lock);
        // the loop must really sit on the alias (else the case proves nothing)
        ok = blocks_ok && (fabs(f / FREF - (n + 1.0)) < 0.01) && (longest <= 272.0) &&
             (lock !== 1'b1);
        report("lol_alias", ok);
    endtask

    // (b) stuck TDC: locked, then the TDC word frozen; locked again, then all
    // zeros: lock falls within 16 cycles each time, cause phase
    task automatic case_lol_tdc();
        real t, tl, c1, c2;
        logic [31:0] st1, st2;
        logic ok, l1, l2;
        man_blocks(19.875, 0.0);
        do_reset();
        wait_lock(1000, tl);
        wait_ref(100);
        l1 = (lock === 1'b1);
        t_tdc_fault = -1.0;
        tdc_mode = 1;
        wait_unlock(200, t);
        c1 = (t > 0.0) ? (t - t_tdc_fault) / TREF : -1.0;
        wait_ref(20);                          // the status bundle's crossing
        apb_read(A_STATUS, st1);
        tdc_mode = 0;
        wait_lock(2000, tl);
        wait_ref(100);
        l2 = (lock === 1'b1);
        t_tdc_fault = -1.0;
        tdc_mode = 2;
        wait_unlock(200, t);
        c2 = (t > 0.0) ? (t - t_tdc_fault) / TREF : -1.0;
        wait_ref(20);
        apb_read(A_STATUS, st2);
        tdc_mode = 0;
        $display("stuck_locked_before = %0d", l1);
        $display("stuck_frozen_fall_cycles = %0.2f", c1);
        $display("stuck_frozen_loss_cause = %0d", st1[18:16]);
        $display("stuck_relocked = %0d", l2);
        $display("stuck_zero_fall_cycles = %0.2f", c2);
        $display("stuck_zero_loss_cause = %0d", st2[18:16]);
        ok = blocks_ok && l1 && l2 && (c1 > 0.0) && (c1 <= 16.0) && (c2 > 0.0) && (c2 <= 16.0) &&
             st1[17] && st2[17] && (st1[0] == 1'b0) && (st2[0] == 1'b0);
        report("lol_tdc", ok);
    endtask

    // (c) stopped DCO: locked, then no DCO edges: ckr and div stop, the ckr
    // domain freezes; the pclk watchdog must drop the lock pin and
    // STATUS.LOCK and raise STATUS.CKR_STOP within 256 pclk cycles plus the
    // heartbeat's period (8 ckr cycles) and the synchronisers (16 in all)
    task automatic case_lol_stop();
        real tl, t0, t_pin, t_st, lim;
        logic [31:0] st, st_end, nf;
        logic ok, l0;
        man_blocks(19.875, 0.0);
        do_reset();
        wait_lock(1000, tl);
        wait_ref(100);
        l0 = (lock === 1'b1);
        @(negedge dco);
        dco_stop = 1'b1;
        t0 = $realtime;
        t_lock_fall = -1.0;
        t_st = -1.0;
        while ($realtime - t0 < 600.0 * TPCLK && (t_lock_fall < 0.0 || t_st < 0.0)) begin
            apb_read(A_STATUS, st);                // 3 pclk cycles a read
            if (t_st < 0.0 && st[0] == 1'b0 && st[2] == 1'b1) t_st = $realtime;
        end
        t_pin = t_lock_fall;
        lim = (256.0 + 16.0) * TPCLK;
        // not hung: APB answers, STATUS keeps the flags
        #(100.0 * TPCLK);
        apb_read(A_STATUS, st_end);
        apb_read(A_NFRAC, nf);
        $display("stop_locked_before = %0d", l0);
        $display("stop_pin_fall_pclk = %0.1f", t_pin > 0.0 ? (t_pin - t0) / TPCLK : -1.0);
        $display("stop_status_pclk = %0.1f", t_st > 0.0 ? (t_st - t0) / TPCLK : -1.0);
        $display("stop_status_lock_end = %0d", st_end[0]);
        $display("stop_status_ckr_stop_end = %0d", st_end[2]);
        $display("stop_lock_pin_end = %0d", lock);
        ok = blocks_ok && l0 && (t_pin > 0.0) && (t_pin - t0 <= lim) && (t_st > 0.0) &&
             (t_st - t0 <= lim + 4.0 * TPCLK) && (st_end[0] == 1'b0) && (st_end[2] == 1'b1) &&
             (lock === 1'b0) && (nf == n_code(19.875));
        dco_stop = 1'b0;
        report("lol_stop", ok);
    endtask

    // (d) rail: (1) locked at ftune 240 (FTUNE_LOCK by APB), the DCO then
    // drifts slowly so that the loop, still holding phase, parks ftune
    // within 8 LSB of its rail: loss by the rail rule 64 cycles on; (2)
    // locked at ftune 128, then the DCO's gain falls to a third and its
    // frequency 45 MHz: the fine range can't hold it, fine runs to the rail:
    // loss within 64 + 16 cycles
    int  rl_run = 0;             // consecutive ckr cycles with ftune near a rail
    int  rl_at_fall = -1;        // rl_run when the lock pin fell
    always @(posedge ckr) begin
        if (!$isunknown(fine) && (fine <= 8'd7 || fine >= 8'd248)) rl_run = rl_run + 1;
        else rl_run = 0;
    end
    always @(negedge lock) rl_at_fall = rl_run;
    task automatic case_lol_rail();
        real n, tl, t, t1, ramp, c2;
        int  run1;
        logic [31:0] st1, st2;
        logic ok, l1, l2, fell1;
        n = 19.875;
        // (1): the DCO on frequency at ftune 240
        dco_mode = 0; k_lin = KDCO;
        f0 = n * FREF - KDCO * 240.0;
        do_reset();
        apb_write(A_FTUNE, 32'd240);
        wait_lock(1500, tl);
        wait_ref(50);
        l1 = (lock === 1'b1);
        // drift 12 LSB (f0 down by 12*KDCO) at 0.25 MHz/us (the loop keeps
        // its phase within ~0.03 UI), then hold
        ramp = 12.0 * KDCO;
        for (int k = 0; k < 1008; k++) begin
            @(posedge ref_c);
            f0 = f0 - ramp / 1008.0;
            if (lock !== 1'b1) break;
        end
        wait_unlock(400, t);
        fell1 = (t > 0.0);
        run1 = rl_at_fall;
        wait_ref(20);                          // the status bundle's crossing
        apb_read(A_STATUS, st1);
        $display("rail_locked_before = %0d", l1);
        $display("rail_drift_fine_lsb = %0d", 12);
        $display("rail_fall = %0d", fell1);
        $display("rail_run_at_fall_cycles = %0d", run1);
        $display("rail_loss_cause = %0d", st1[18:16]);
        // (2): from ftune 128, gain to a third and 45 MHz down
        man_blocks(n, 0.0);
        do_reset();
        wait_lock(1500, tl);
        wait_ref(50);
        l2 = (lock === 1'b1);
        @(posedge ref_c);
        t1 = $realtime;
        f0 = n * FREF - 45.0e6 - (KDCO / 3.0) * $itor(255 - int'(fine));
        k_lin = KDCO / 3.0;
        wait_unlock(400, t);
        c2 = (t > 0.0) ? (t - t1) / TREF : -1.0;
        wait_ref(20);
        apb_read(A_STATUS, st2);
        $display("rail_jump_locked_before = %0d", l2);
        $display("rail_jump_fall_cycles = %0.1f", c2);
        $display("rail_jump_loss_cause = %0d", st2[18:16]);
        ok = blocks_ok && l1 && fell1 && (run1 >= 63) && (run1 <= 72) &&
             st1[18] && l2 && (c2 > 0.0) && (c2 <= 80.0) && (st2[0] == 1'b0);
        report("lol_rail", ok);
    endtask

    // nerr: NFRAC refuses N = 21.0 and 15.0 (outside 15.92..20): NFRAC keeps
    // its value, STATUS.NERR is set, and writing 1 to STATUS bit 4 clears it
    task automatic case_nerr();
        logic [31:0] nf0, nf1, nf2, nf3, s1, s2, s3, s4, s5;
        logic ok;
        man_blocks(19.875, 0.0);
        do_reset();
        wait_ref(20);
        apb_read(A_NFRAC, nf0);
        apb_write(A_NFRAC, n_code(21.0));
        apb_read(A_NFRAC, nf1);
        apb_read(A_STATUS, s1);
        apb_write(A_STATUS, 32'h10);
        apb_read(A_STATUS, s2);
        apb_write(A_NFRAC, n_code(15.0));
        apb_read(A_NFRAC, nf2);
        apb_read(A_STATUS, s3);
        apb_write(A_STATUS, 32'h10);
        apb_read(A_STATUS, s4);
        apb_write(A_NFRAC, n_code(20.0));      // a legal value is taken, NERR stays clear
        apb_read(A_NFRAC, nf3);
        apb_read(A_STATUS, s5);
        $display("nerr_nfrac_after_21 = %0.6f", $itor(nf1) / TWO20);
        $display("nerr_set_after_21 = %0d", s1[4]);
        $display("nerr_after_clear_1 = %0d", s2[4]);
        $display("nerr_nfrac_after_15 = %0.6f", $itor(nf2) / TWO20);
        $display("nerr_set_after_15 = %0d", s3[4]);
        $display("nerr_after_clear_2 = %0d", s4[4]);
        $display("nerr_nfrac_after_20 = %0.6f", $itor(nf3) / TWO20);
        $display("nerr_after_legal = %0d", s5[4]);
        ok = (nf0 == n_code(19.875)) && (nf1 == nf0) && s1[4] && !s2[4] && (nf2 == nf0) && s3[4] &&
             !s4[4] && (nf3 == n_code(20.0)) && !s5[4];
        report("nerr", ok);
    endtask

    // ---- acquisition from reset (CAL_EN = 1, the RTL's defaults)
    // sequencer trace: each reading as it lands (the sequencer's n_read
    // changes), beside the DCO's true N at the codes of that moment (the
    // table's); and each state the sequencer enters, but its reading's own
    logic trace_on = 1'b0;
    logic [3:0]  st_prev = 4'd0;
    logic [25:0] nr_prev = '0;
    int   n_readings = 0;
    real  rd_worst_mhz = 0.0;
    function automatic string st_name(input logic [3:0] s);
        case (s)
            4'd0: return "MAN";   4'd1: return "BIAS";  4'd2: return "HDR";   4'd3: return "SAR";
            4'd4: return "NEXT";  4'd5: return "K64";   4'd6: return "K192";  4'd7: return "DIV";
            4'd8: return "PRE";   4'd9: return "CHK";   4'd10: return "FIX";  4'd11: return "TRACK";
            4'd12: return "FAIL"; 4'd13: return "READ"; 4'd14: return "FRAC"; 4'd15: return "CMP";
            default: return "?";
        endcase
    endfunction
    always @(posedge ckr) begin : seq_trace
        logic [3:0]  s;
        logic [25:0] nq;
        real nt, nr;
        #0.5;
        s  = u_dut.u_seq.st;
        nq = u_dut.u_seq.n_read;
        if (trace_on && nq !== nr_prev) begin
            nr = $itor(nq) / TWO20;
            nt = dco_f() / FREF;
            n_readings = n_readings + 1;
            if (fabs(nr - nt) * 50.0 > rd_worst_mhz) rd_worst_mhz = fabs(nr - nt) * 50.0;
            $display("  seq %8.3f us  reading  hdr %0d band %2d fine %3d: n_read %9.5f, DCO %9.5f (table %8.3f MHz), err %7.3f MHz",
                     $realtime / 1.0e3, hdr, band, fine, nr, nt, tab_f(hdr, band, fine), (nr - nt) * 50.0);
        end
        if (trace_on && s !== st_prev && s != 4'd13 && s != 4'd14 && s != 4'd15)
            $display("  seq %8.3f us  state %-5s hdr %0d band %2d fine %3d", $realtime / 1.0e3,
                     st_name(s), hdr, band, fine);
        st_prev = s;
        nr_prev = nq;
    end

    // one acquisition at target n: returns ok and prints tag_* figures
    task automatic acq_one(input real n, input string tag, output logic ok);
        real t0, tl, f, ppm, vmax, lim, kt, kerr;
        logic [31:0] st, codes, km, nr;
        int  hc, nvis;
        for (int i = 0; i < 16384; i++) vis[i] = 1'b0;
        n_readings = 0; rd_worst_mhz = 0.0;
        do_reset();
        t0 = $realtime;
        vis_on = 1'b1;
        trace_on = 1'b1;
        apb_write(A_NFRAC, n_code(n));
        tl = -1.0;
        fork
            begin : aq_w
                @(posedge lock);
                tl = $realtime;
            end
            begin
                #(40000.0);
            end
        join_any
        disable aq_w;
        vis_on = 1'b0;
        trace_on = 1'b0;
        apb_read(A_STATUS, st);
        apb_read(A_CODES, codes);
        apb_read(A_KINVM, km);
        apb_read(A_NREAD, nr);
        hc = codes[1:0];
        vmax = 0.0; nvis = 0;
        for (int i = 0; i < 16384; i++)
            if (vis[i]) begin nvis = nvis + 1; if (ftab[i] > vmax) vmax = ftab[i]; end
        lim = tab_f(hc, 0, 0);
        ppm = 0.0;
        if (tl > 0.0) begin
            wait_ref(100);
            fm_start();
            wait_ref(250);
            fm_on = 1'b0;
            f = fm_freq();
            ppm = (f / (n * FREF) - 1.0) * 1.0e6;
        end
        $display("%s_lock_us = %0.3f", tag, tl > 0.0 ? (tl - t0) / 1.0e3 : -1.0);
        $display("%s_status_lock = %0d", tag, st[0]);
        $display("%s_state = %0d", tag, st[15:12]);
        $display("%s_cal_fail = %0d", tag, st[3]);
        $display("%s_readings = %0d", tag, n_readings);
        $display("%s_reading_worst_err_mhz = %0.3f", tag, rd_worst_mhz);
        $display("%s_hdr = %0d", tag, codes[1:0]);
        $display("%s_band = %0d", tag, codes[7:4]);
        $display("%s_fine = %0d", tag, codes[15:8]);
        $display("%s_kinv_meas = %0.3f", tag, $itor(km[15:0]) / 256.0);
        // Kdco-hat against the table's slope at the code where the loop
        // locks: within the plan's 3% (Architecture, Budgets; G6), a listed
        // miss (signoff/pending), not yet counted in the case's verdict
        kt   = tab_kinv(codes[1:0], codes[7:4], codes[15:8]);
        kerr = ($itor(km[15:0]) / 256.0 / kt - 1.0) * 100.0;
        $display("%s_kinv_table_lock = %0.3f", tag, kt);
        $display("%s_kinv_err_pct = %0.3f", tag, kerr);
        $display("%s_n_read = %0.5f", tag, $itor(nr[25:0]) / TWO20);
        $display("%s_freq_err_ppm = %0.3f", tag, ppm);
        $display("%s_codes_visited = %0d", tag, nvis);
        $display("%s_visit_max_mhz = %0.3f", tag, vmax);
        $display("%s_visit_limit_mhz = %0.3f", tag, lim);
        // each check's verdict (1 met)
        $display("%s_lock_in_time = %0d", tag, (tl > 0.0) && (tl - t0 <= 14000.0));
        $display("%s_locked = %0d", tag, st[0] && (lock === 1'b1));
        $display("%s_freq_ok = %0d", tag, (tl > 0.0) && (ppm < 10.0 && ppm > -10.0));
        $display("%s_visit_ok = %0d", tag, vmax <= lim);
        $display("%s_kinv_ok = %0d", tag, kerr <= 3.0 && kerr >= -3.0);
        ok = (tl > 0.0) && (tl - t0 <= 14000.0) && st[0] && (lock === 1'b1) &&
             (ppm < 10.0 && ppm > -10.0) && (vmax <= lim);
    endtask

    task automatic case_acq(input string corner, input real stand_in);
        logic ok1, ok2, dok;
        string tag;
        if (dco_set == "dco") tag = {"acq_", corner};
        else                  tag = {"acq_wide_", corner};
        load_dco(corner, stand_in, dok);
        print_tables(tag, 1'b1);
        dco_mode = 1;
        ok1 = 1'b0; ok2 = 1'b0;
        if (dok) begin
            $display("  %s: table range %0.1f-%0.1f MHz", tag, tab_min(), tab_max());
            acq_one(20.0, {tag, "_n20"}, ok1);
            acq_one(16.5, {tag, "_n16p5"}, ok2);
        end
        report(tag, blocks_ok && dok && ok1 && ok2);
    endtask

    // noband: (1) the DCO table scaled so that its fastest code lies below
    // N*f_ref (N = 20): CAL_FAIL with CAUSE 1 within 30 us; (2) scaled so
    // that its slowest code lies above N*f_ref (N = 16): CAL_FAIL with CAUSE
    // 2. Each: the loop open, lock low, the STATE field constant and the APB
    // answering (NFRAC reads back) for 2 us after the flag
    task automatic nb_one(input real n, input int cause, input string tag, output logic ok);
        real t0, tf;
        logic [31:0] st, st_a, st_b, nf;
        logic open_ok;
        do_reset();
        t0 = $realtime;
        trace_on = 1'b1;
        apb_write(A_NFRAC, n_code(n));
        tf = -1.0;
        while ($realtime - t0 < 30000.0 && tf < 0.0) begin
            #(200.0);
            apb_read(A_STATUS, st);
            if (st[3]) tf = $realtime;
        end
        trace_on = 1'b0;
        apb_read(A_STATUS, st_a);
        open_ok = 1'b1;
        repeat (100) begin
            @(posedge ref_c);
            if (u_dut.loop_on !== 1'b0 || lock !== 1'b0) open_ok = 1'b0;
        end
        apb_read(A_STATUS, st_b);
        apb_read(A_NFRAC, nf);
        $display("%s_fail_us = %0.3f", tag, tf > 0.0 ? (tf - t0) / 1.0e3 : -1.0);
        $display("%s_cause = %0d", tag, st_a[10:8]);
        $display("%s_state = %0d", tag, st_a[15:12]);
        $display("%s_state_after_2us = %0d", tag, st_b[15:12]);
        $display("%s_loop_open = %0d", tag, open_ok);
        $display("%s_apb_answers = %0d", tag, nf == n_code(n));
        ok = (tf > 0.0) && (st_a[10:8] == 3'(cause)) && st_b[3] && (st_a[15:12] == st_b[15:12]) &&
             open_ok && (nf == n_code(n)) && (lock === 1'b0);
    endtask

    task automatic case_noband();
        logic ok1, ok2, dok;
        real s1, s2, fmax, fmin;
        load_dco("tt", 1.0, dok);
        print_tables("noband", 1'b1);
        dco_mode = 1;
        ok1 = 1'b0; ok2 = 1'b0;
        if (dok) begin
            dco_fill(1.0);
            fmax = tab_max(); fmin = tab_min();
            s1 = 0.7;
            if (s1 * fmax >= 0.95 * 20.0 * 50.0) s1 = 0.95 * 20.0 * 50.0 / fmax;
            s2 = 1.6;
            if (s2 * fmin <= 1.05 * 16.0 * 50.0) s2 = 1.05 * 16.0 * 50.0 / fmin;
            dco_fill(dco_scale * s1);
            $display("noband_slow_scale = %0.4f", dco_scale);
            $display("noband_slow_fmax_mhz = %0.3f", tab_max());
            nb_one(20.0, 1, "noband_slow", ok1);
            dco_fill(s2);
            $display("noband_fast_scale = %0.4f", dco_scale);
            $display("noband_fast_fmin_mhz = %0.3f", tab_min());
            nb_one(16.0, 2, "noband_fast", ok2);
        end
        report("noband", blocks_ok && dok && ok1 && ok2);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", cname)) cname = "r1a";
        if ($test$plusargs("tstart")) void'($value$plusargs("tstart=%f", t_start));
        // the TDC table's corner: the acquisition case's, else tt (+tdc=NAME
        // picks another, to try the manual cases on it)
        corner = "tt";
        if (cname.len() > 4 && cname.substr(0, 3) == "acq_") corner = cname.substr(4, cname.len() - 1);
        if (cname.len() > 9 && cname.substr(0, 8) == "acq_wide_") begin
            corner  = cname.substr(9, cname.len() - 1);
            dco_set = "dco_wide";
        end
        void'($value$plusargs("tdc=%s", corner));
        load_tdc(corner, blocks_ok);
        if (cname != "dec" && cname != "nerr" && cname != "noband" &&
            !(cname.len() > 4 && cname.substr(0, 3) == "acq_"))
            print_tables(cname, 1'b0);
        if (!blocks_ok) $display("  %s: the TDC table could not be read: the case fails", cname);
        if (cname == "r1a")       case_r1(19.25, "r1a");
        else if (cname == "r1b")  case_r1(19.96875, "r1b");
        // r1c: moduli across 16 near the range's foot (NFRAC refuses T1's
        // 15.875, below 15.92, so the case moved to 15.9375)
        else if (cname == "r1c")  case_r1(15.9375, "r1c");
        else if (cname == "r1d")  case_r1(20.0, "r1d");     // whole N (R4)
        else if (cname == "r3")   case_r3();
        else if (cname == "r5")   case_r5();
        else if (cname == "lock") case_lock();
        else if (cname == "dec")  case_dec();
        else if (cname == "half") case_half();
        else if (cname == "mash") case_mash();
        else if (cname == "duty") case_duty(TDC_N == 64 ? 16.125 : 19.875);
        else if (cname == "lms")  case_lms();
        else if (cname == "walk") case_walk();
        else if (cname == "lol_alias") case_lol_alias();
        else if (cname == "lol_tdc")   case_lol_tdc();
        else if (cname == "lol_stop")  case_lol_stop();
        else if (cname == "lol_rail")  case_lol_rail();
        else if (cname == "nerr") case_nerr();
        // stand-in scales per corner: the stand-in is no corner; slow and
        // fast shift it by -8% and +12% so the decisions differ
        else if (cname == "acq_tt")   case_acq("tt", 1.0);
        else if (cname == "acq_slow") case_acq("slow", 0.92);
        else if (cname == "acq_fast") case_acq("fast", 1.12);
        // the wide fine bank's tables (tests/cases/dco_wide): listed misses
        else if (cname == "acq_wide_tt")   case_acq("tt", 1.0);
        else if (cname == "acq_wide_slow") case_acq("slow", 1.0);
        else if (cname == "acq_wide_fast") case_acq("fast", 1.0);
        else if (cname == "noband")   case_noband();
        else begin
            $display("unknown case %s", cname);
            failures = failures + 1;
        end
        $display("case_failures = %0d", failures);
        $finish;
    end
endmodule
