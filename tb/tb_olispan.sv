`timescale 1ns/1fs
// Self-checking logic bench for olispan_ctrl, closed around behavioural
// models (all in this module):
//   DCO     real-valued phase, f = f0 + K*ftune, ftune = ~fine, K = 0.4 MHz/LSB;
//           edges scheduled on an absolute real timeline (no rounding drift)
//   TDC     tau = 20 ps, TDC_N taps: at REF rising, q_i = DCO(t_ref - i*tau),
//           word presented 0.3 ns after REF and held to the next REF
//   retime  ckr = REF sampled by 2 DCO rising edges
//   divider counts DCO rising edges, reads mod 3 DCO periods before the end
//           of its count; the value read sets the next count
//   REF     50 MHz, optional sinusoidal phase modulation (case r5)
// One case a run, chosen by +case=NAME: r1a r1b r1c r1d r3 r5 lock dec.
// Every case prints its figures as "name = value" and a PASS/FAIL line.
// Frequencies are measured from DCO edges against the ideal N*f_ref
// timeline (least-squares fit of edge times), never from phi_e (R1).
module tb_olispan #(
    parameter int TDC_N = 128       // run_bench.sh also builds TDC_N = 64
);
    localparam real   FREF  = 50.0e6;
    localparam real   TREF  = 20.0;       // ns
    localparam real   KDCO  = 0.4e6;      // Hz per LSB
    localparam real   TAU   = 0.020;      // ns per tap
    localparam real   TWO20 = 1048576.0;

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

    olispan_ctrl #(.TDC_N(TDC_N)) u_dut (
        .ckr(ckr), .div(div), .pclk(pclk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .tdc_q(tdc_q), .en(en), .hdr(hdr), .band(band), .fine(fine),
        .dith(dith), .mod(mod), .lock(lock), .lol(lol)
    );

    always #12.5 pclk = ~pclk;   // 40 MHz APB clock

    // ------------------------------------------------------------ DCO
    real   f0       = 900.0e6;   // set per case
    real   t_start  = 1.0;       // first DCO edge, ns (sets the start phase)
    logic  dco      = 1'b0;
    real   e_t   [0:15];         // edge history: time
    logic  e_l   [0:15];         // level after the edge
    int    e_w      = 0;         // write index
    longint n_rise  = 0;         // rising edges so far
    real   t_rise   = 0.0;       // time of the last rising edge
    real   t_rise_p = 0.0;       // time of the one before

    function automatic real dco_level_at(input real t);
        int j;
        dco_level_at = 0.0;
        for (int k = 1; k <= 16; k++) begin
            j = (e_w - k + 32) % 16;
            if (e_t[j] <= t) begin
                dco_level_at = e_l[j] ? 1.0 : 0.0;
                return dco_level_at;
            end
        end
    endfunction

    initial begin : dco_gen
        real t_last, half, f;
        for (int k = 0; k < 16; k++) begin e_t[k] = -1.0; e_l[k] = 1'b0; end
        t_last = t_start;
        #(t_start);
        forever begin
            dco = ~dco;
            e_t[e_w] = t_last; e_l[e_w] = dco; e_w = (e_w + 1) % 16;
            if (dco) begin
                n_rise = n_rise + 1;
                t_rise_p = t_rise;
                t_rise = t_last;
                dco_rise_hook(t_last);
            end
            f = f0 + KDCO * $itor(~fine);
            half = 0.5e9 / f;
            t_last = t_last + half;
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

    function automatic real ref_time(input longint k);
        ref_time = t_ref0 + TREF * $itor(k) + pm_amp * $sin(pm_w * $itor(k));
    endfunction

    // TDC word at REF time tr: one backward walk through the edge history
    task automatic tdc_word(input real tr, output logic [TDC_N-1:0] w);
        int  j, left;
        real ti;
        j = (e_w - 1 + 16) % 16;          // newest edge
        left = 16;
        for (int i = 0; i < TDC_N; i++) begin
            ti = tr - TAU * $itor(i);
            while (left > 1 && e_t[j] > ti) begin
                j = (j - 1 + 16) % 16;
                left = left - 1;
            end
            w[i] = (e_t[j] <= ti) ? e_l[j] : 1'b0;
        end
    endtask

    initial begin : ref_gen
        real tr;
        logic [TDC_N-1:0] w;
        #(t_ref0);
        forever begin
            tr = ref_time(kref);
            #(tr - $realtime);
            ref_c = 1'b1;
            tdc_word(tr, w);
            tdc_q <= #0.3 w;
            #(TREF / 2.0);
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

    // modulus watch: sum of the moduli set over a window (MASH mean = N)
    logic mw_on = 1'b0;
    int   mw_n = 0, mw_sum = 0, mw_min = 99, mw_max = 0;
    always @(posedge div) begin
        #1.0;
        if (mw_on) begin
            mw_n = mw_n + 1;
            mw_sum = mw_sum + mod;
            if (mod < mw_min) mw_min = mod;
            if (mod > mw_max) mw_max = mod;
        end
    end
    int lock_drops = 0;
    always @(negedge lock) if (rst_n) lock_drops = lock_drops + 1;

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
        if (u_dut.phi_ok) begin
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

    function automatic logic [31:0] n_code(input real n);
        n_code = 32'($rtoi(n * TWO20 + 0.5));
    endfunction

    task automatic wait_ref(input int n);
        repeat (n) @(posedge ref_c);
    endtask

    // ------------------------------------------------------------ helpers
    int failures = 0;
    string cname;

    function automatic real db(input real x);
        db = 20.0 * $log10(x);
    endfunction

    // |H| = |L/(1+L)|, L(z) = (a + r/(1 - z^-1)) z^-2 / (1 - z^-1)
    function automatic real h_model(input real fm);
        real w, a, r, cr, ci, dr, di, ar, ai, pr, pi, lr, li, m2, zr, zi, nr, ni;
        w = 2.0 * 3.14159265358979 * fm / FREF;
        a = 7.0 / 32.0; r = 1.0 / 256.0;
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

    function automatic real bw_model();
        real lo, hi, mid;
        lo = 0.5e6; hi = 20.0e6;
        for (int i = 0; i < 60; i++) begin
            mid = 0.5 * (lo + hi);
            if (db(h_model(mid)) > -3.0) lo = mid; else hi = mid;
        end
        bw_model = lo;
    endfunction

    task automatic do_reset();
        #0.1;
        rst_n = 1'b0;
        #(237.2);                 // released asynchronously to every clock
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------ cases
    // R1: ideal DCO at N, started on frequency; phi_e constant, f = N*f_ref
    task automatic case_r1(input real n, input string tag);
        real f, ppm, pk, sd, mn, drift, gerr;
        logic ok;
        f0 = n * FREF - KDCO * 128.0;
        do_reset();
        apb_write(6'h00, n_code(n));
        wait_ref(500);                         // 10 us: settle
        ph_start(kref + 500);
        fm_start();
        wait_ref(1000);                        // 20 us window
        fm_on = 1'b0; ph_on = 1'b0;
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
        gerr = ($itor(u_dut.g) / TWO20 / (TAU * 1.0e-9 * f) - 1.0) * 100.0;
        $display("%s_g_err_pct = %0.3f", tag, gerr);
        $display("%s_lock = %0d", tag, lock);
        // constant: within 4 taps (0.08 UI) peak to peak, means of the two halves
        // within half a tap (0.01 UI);
        // g = 1/P-bar within 1% of tau/T_dco
        ok = (ppm < 10.0 && ppm > -10.0) && (pk <= 0.08) &&
             (drift < 0.01 && drift > -0.01) && (lock === 1'b1) &&
             (gerr < 1.0 && gerr > -1.0);
        report(tag, ok);
    endtask

    // R3: divider start offset swept over 20 ns in 0.5 ns steps
    task automatic case_r3();
        real n;
        logic ok;
        n = 19.875;
        f0 = n * FREF - KDCO * 128.0;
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
        ok = (ck_errors == 0) && (ck_cycles >= 40 * 55) && (ck_min >= 18) && (ck_max <= 21);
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
        f0 = n * FREF - KDCO * 128.0;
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
            hmod[i] = h_model(fms[i]);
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
        bwm = bw_model();
        $display("r5_worst_db_err = %0.3f", worst);
        $display("r5_bw_mhz = %0.3f", bw / 1.0e6);
        $display("r5_bw_model_mhz = %0.3f", bwm / 1.0e6);
        ok = (worst <= 1.0) && (bw > 0.9 * bwm) && (bw < 1.1 * bwm);
        report("r5", ok);
    endtask

    // lock from a 1/4 UI and 2 MHz offset start at N = 19.875, then an APB
    // step of N to 20 (R10)
    task automatic case_lock();
        real n, f, ppm, t_rst, t_lock, pk1, pk2, f2, ppm2;
        logic ok, lock_ok, lock2_ok;
        n = 19.875;
        f0 = n * FREF - KDCO * 128.0 - 2.0e6;   // preset code sits 2 MHz low
        do_reset();
        t_rst = $realtime;
        t_lock = -1.0;
        ph_start(0);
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
        apb_write(6'h00, n_code(20.0));
        wait_ref(500);
        pk2 = ph_abs_max;
        mw_sum = 0; mw_n = 0; mw_min = 99; mw_max = 0; mw_on = 1'b1;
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
        ok = lock_ok && (t_lock - t_rst < 10000.0) &&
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

    task automatic report(input string tag, input logic ok);
        $display("%s %s", tag, ok ? "PASS" : "FAIL");
        if (!ok) failures = failures + 1;
    endtask

    initial begin
        if (!$value$plusargs("case=%s", cname)) cname = "r1a";
        if ($test$plusargs("tstart")) void'($value$plusargs("tstart=%f", t_start));
        if (cname == "r1a")       case_r1(19.25, "r1a");
        else if (cname == "r1b")  case_r1(19.96875, "r1b");
        else if (cname == "r1c")  case_r1(15.875, "r1c");   // T1's N, moduli across 16
        else if (cname == "r1d")  case_r1(20.0, "r1d");     // whole N (R4)
        else if (cname == "r3")   case_r3();
        else if (cname == "r5")   case_r5();
        else if (cname == "lock") case_lock();
        else if (cname == "dec")  case_dec();
        else begin
            $display("unknown case %s", cname);
            failures = failures + 1;
        end
                $display("case_failures = %0d", failures);
        $finish;
    end
endmodule
