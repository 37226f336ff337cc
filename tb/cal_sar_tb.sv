// ------------------------------------------------------------------
// cal_sar_tb.sv  calibration logic around a converter model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real C_FB      = 10.0;
    localparam real C_UNIT    = 0.2;
    localparam int  STARTUP   = 24;
    localparam int  STEP      = 28;
    localparam int  RESET     = 4;
    localparam int  COUNTED   = 24;
    localparam int  THRESHOLD = 161;
    localparam int  LOCK      = STARTUP + 5 * STEP;
    localparam int  RUN       = LOCK + 16;

    // swap order, x^15 + x^14 + 1 from seed 5A3C
    localparam logic [14:0] SEED        = 15'h5A3C;
    localparam int          PERIOD      = 32767;
    localparam int          LONGEST_RUN = 15;
    localparam int          PAIRS       = 2 * PERIOD + 16;

    // what the bit line carries in reset cycles
    typedef enum {HELD, LOW, HIGH, UNKNOWN, FLOATING} reset_bit_t;

    // kept code before each step, and the final code in entry 5
    typedef logic [5:0][4:0] codes_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       bit_in = 1'bx;
    logic       force_en = 1'b0;
    logic [4:0] force_code = 5'd0;
    logic       swaprnd = 1'b0;
    wire  [4:0] zoom;
    wire        int_rst;
    wire        done;
    wire        swap_random;
    wire        swap_next;
    wire        swap_after;
    wire  [4:0] forced_zoom;
    wire        forced_int_rst;
    wire        forced_done;
    wire        forced_swap_random;
    wire        forced_swap_next;
    wire        forced_swap_after;

    cal_sar dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .bit_in      (bit_in),
        .force_en    (force_en),
        .force_code  (force_code),
        .swaprnd     (swaprnd),
        .zoom        (zoom),
        .int_rst     (int_rst),
        .done        (done),
        .swap_random (swap_random),
        .swap_next   (swap_next),
        .swap_after  (swap_after)
    );

    // A second instance is held in FORCE from power-up and takes the other swap mode.
    cal_sar forced (
        .clk         (clk),
        .rst_n       (rst_n),
        .bit_in      (bit_in),
        .force_en    (1'b1),
        .force_code  (force_code),
        .swaprnd     (!swaprnd),
        .zoom        (forced_zoom),
        .int_rst     (forced_int_rst),
        .done        (forced_done),
        .swap_random (forced_swap_random),
        .swap_next   (forced_swap_next),
        .swap_after  (forced_swap_after)
    );

    // A third instance has RSTN low from time zero and no clock edge, as in
    // the converter decks, where the supply ramps before the first cycle.
    logic       cold_rst_n = 1'b0;
    wire  [4:0] cold_zoom;
    wire        cold_int_rst;
    wire        cold_done;
    wire        cold_swap_random;
    wire        cold_swap_next;
    wire        cold_swap_after;

    cal_sar cold (
        .clk         (1'b0),
        .rst_n       (cold_rst_n),
        .bit_in      (1'b0),
        .force_en    (1'b0),
        .force_code  (5'd0),
        .swaprnd     (1'b0),
        .zoom        (cold_zoom),
        .int_rst     (cold_int_rst),
        .done        (cold_done),
        .swap_random (cold_swap_random),
        .swap_next   (cold_swap_next),
        .swap_after  (cold_swap_after)
    );

    // A fourth instance sees RSTN fall and rise with no clock edge between,
    // as when the phases start only after release.
    logic       late_clk   = 1'b0;
    logic       late_rst_n = 1'b1;
    wire  [4:0] late_zoom;
    wire        late_int_rst;
    wire        late_done;
    wire        late_swap_random;
    wire        late_swap_next;
    wire        late_swap_after;

    cal_sar late (
        .clk         (late_clk),
        .rst_n       (late_rst_n),
        .bit_in      (1'b0),
        .force_en    (1'b0),
        .force_code  (5'd0),
        .swaprnd     (1'b1),
        .zoom        (late_zoom),
        .int_rst     (late_int_rst),
        .done        (late_done),
        .swap_random (late_swap_random),
        .swap_next   (late_swap_next),
        .swap_after  (late_swap_after)
    );

    int failures        = 0;
    int unknown_outputs = 0;
    int errors          = 0;
    bit watch           = 1'b0;

    // converter model
    real  x1 = 0.0;
    real  x2 = 0.0;
    logic latch = 1'b0;
    logic stuck_bit;
    bit   stuck = 1'b0;
    int   stuck_x_every = 0;

    // outputs seen at P1
    logic [4:0] seen_zoom;
    logic       seen_int_rst;
    logic       seen_done;

    // ------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------

    int      edges = 0;
    int      lock_edges = -1;
    realtime last_fall = -1.0;
    realtime last_pin  = -1.0;
    int      stray_moves = 0;

    always @(negedge clk) begin
        edges++;
        last_fall = $realtime;
    end

    always @(posedge done)
        if (lock_edges < 0)
            lock_edges = edges;

    always @(rst_n or force_en)
        last_pin = $realtime;

    // Only the P2 falling edge, RSTN or FORCE may move int_rst.
    always @(int_rst)
        if (watch && $realtime != last_fall && $realtime != last_pin) begin
            stray_moves++;
            $display("miss: int_rst moved at %0t ns, inside a cycle", $realtime);
        end

    // The swap outputs move only at the P2 falling edge or RSTN, and the mode only in reset.
    always @(swap_next or swap_after or forced_swap_next or forced_swap_after)
        if (watch && $realtime != last_fall && $realtime != last_pin) begin
            stray_moves++;
            $display("miss: swap outputs moved at %0t ns, inside a cycle", $realtime);
        end

    always @(swap_random or forced_swap_random)
        if (watch && rst_n === 1'b1) begin
            stray_moves++;
            $display("miss: swap_random moved at %0t ns with RSTN high", $realtime);
        end

    // Icarus returns 1 from $isunknown of a concatenation, so reduce instead.
    function automatic bit unknown(input logic [9:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic bit outputs_unknown();
        return unknown({zoom, int_rst, done, swap_random, swap_next, swap_after})
            || unknown({forced_zoom, forced_int_rst, forced_done, forced_swap_random, forced_swap_next,
                        forced_swap_after});
    endfunction

    // Outputs are checked 1 ps after they move, once every delta of the step has settled.
    always @(zoom or int_rst or done or swap_random or swap_next or swap_after or
             forced_zoom or forced_int_rst or forced_done or forced_swap_random or
             forced_swap_next or forced_swap_after)
        if (watch)
            fork
                #0.001 if (outputs_unknown()) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 10)
                        $display("miss: unknown output at %0t ns: zoom %b int_rst %b done %b swap %b%b%b, forced %b %b %b swap %b%b%b",
                                 $realtime, zoom, int_rst, done, swap_random, swap_next, swap_after,
                                 forced_zoom, forced_int_rst, forced_done,
                                 forced_swap_random, forced_swap_next, forced_swap_after);
                end
            join_none

    // ------------------------------------------------------------------
    // Swap sequence
    // ------------------------------------------------------------------

    // first state of each pair after release, from the recurrence of x^15 + x^14 + 1
    bit order[PAIRS];

    initial
        for (int k = 0; k < PAIRS; k++)
            order[k] = (k < 15) ? SEED[14 - k] : order[k - 14] ^ order[k - 15];

    // state after edge j since release, j = 0 for an edge in reset
    function automatic logic expected_state(input int j);
        if (j < 2)
            return j[0];
        return order[j / 2 - 1] ^ j[0];
    endfunction

    int   swap_edge      = -1;
    int   observed_pairs = 0;
    logic observed[PAIRS];
    bit   follow         = 1'b1;
    int   swap_misses    = 0;
    logic previous_next;
    logic previous_after;

    task automatic swap_miss(input string what);
        errors++;
        swap_misses++;
        if (swap_misses <= 20)
            $display("miss: %s at %0t ns, edge %0d after release: next %b after %b mode %b, forced %b %b %b",
                     what, $realtime, swap_edge, swap_next, swap_after, swap_random,
                     forced_swap_next, forced_swap_after, forced_swap_random);
    endtask

    // Outputs are checked 1 ns after each P2 falling edge.
    always @(negedge clk) begin : swap_monitor
        bit in_reset;
        in_reset = (rst_n !== 1'b1);
        #1;
        if (in_reset) begin
            swap_edge = 0;
            observed_pairs = 0;
            if (swap_next !== 1'b0 || swap_after !== 1'b1)
                swap_miss("swap state in reset");
            if (swap_random !== swaprnd || forced_swap_random !== !swaprnd)
                swap_miss("mode not loaded in reset");
        end else if (swap_edge >= 0) begin
            swap_edge++;
            if (swap_next !== previous_after)
                swap_miss("swap_next differs from the previous swap_after");
            if (swap_edge % 2 == 1 && swap_next !== !previous_next)
                swap_miss("pair without one of each state");
            if (swap_edge % 2 == 0 && swap_edge / 2 <= PAIRS) begin
                observed[swap_edge / 2 - 1] = swap_next;
                observed_pairs = swap_edge / 2;
            end
            if (follow) begin
                if (swap_edge / 2 >= PAIRS)
                    swap_miss("sequence beyond the reference");
                else if (swap_next !== expected_state(swap_edge) || swap_after !== expected_state(swap_edge + 1))
                    swap_miss($sformatf("sequence differs from the reference, expected %b %b",
                                        expected_state(swap_edge), expected_state(swap_edge + 1)));
            end
        end
        if (watch && (forced_swap_next !== swap_next || forced_swap_after !== swap_after))
            swap_miss("sequence differs under FORCE");
        previous_next = swap_next;
        previous_after = swap_after;
    end

    // Smallest shift that repeats the sequence, and its longest run of equal states
    logic checked[PAIRS];

    task automatic sequence_figures(input int pairs, output int period, output int longest);
        int  run;
        bit  repeats;
        period = 0;
        for (int shift = 1; shift <= pairs / 2 && period == 0; shift++) begin
            repeats = 1'b1;
            for (int k = 0; k + shift < pairs && repeats; k++)
                if (checked[k] !== checked[k + shift])
                    repeats = 1'b0;
            if (repeats)
                period = shift;
        end
        longest = 0;
        run = 0;
        for (int k = 0; k < pairs; k++) begin
            if (checked[k] !== 1'b0 && checked[k] !== 1'b1) begin
                longest = pairs;
                return;
            end
            run = (k > 0 && checked[k] === checked[k - 1]) ? run + 1 : 1;
            if (run > longest)
                longest = run;
        end
    endtask

    task automatic swap_mode_is(input string what, input logic want);
        if (swap_random !== want || forced_swap_random !== !want) begin
            errors++;
            $display("miss: %s: swap_random %b, forced %b, expected %b", what, swap_random, forced_swap_random, want);
        end
    endtask

    task automatic swap_reset_is(input string what);
        if (swap_next !== 1'b0 || swap_after !== 1'b1 || forced_swap_next !== 1'b0 || forced_swap_after !== 1'b1) begin
            errors++;
            $display("miss: %s: swap_next %b swap_after %b, forced %b %b, expected 0 1",
                     what, swap_next, swap_after, forced_swap_next, forced_swap_after);
        end
    endtask

    // ------------------------------------------------------------------
    // Loop model
    // ------------------------------------------------------------------

    // Second-order loop, comparator on 2 X1 + X2, X2 takes half of X1 after the feedback.
    task automatic loop_step(inout real a, inout real b, input real mu, output logic decision);
        real y;
        a = a + mu;
        y = 2.0 * a + b;
        decision = (y > 0.0);
        a = a - (decision ? 1.0 : -1.0);
        b = b + 0.5 * a;
    endtask

    function automatic string label(input reset_bit_t mode);
        case (mode)
            LOW:      return "0";
            HIGH:     return "1";
            UNKNOWN:  return "x";
            FLOATING: return "z";
            default:  return "held";
        endcase
    endfunction

    function automatic real density(input real cx, input int code);
        return (cx - C_UNIT * code) / C_FB;
    endfunction

    // SAR on the same model with exactly the 24 released bits of each step
    task automatic reference(input real cx, output codes_t kept);
        real  a;
        real  b;
        int   sum;
        int   trial;
        logic decision;
        kept[0] = 5'd0;
        for (int step = 0; step < 5; step++) begin
            trial = kept[step] | 5'(16 >> step);
            a = 0.0;
            b = 0.0;
            sum = 0;
            for (int k = 1; k <= COUNTED; k++) begin
                loop_step(a, b, density(cx, trial), decision);
                if (decision)
                    sum += COUNTED + 1 - k;
            end
            kept[step + 1] = (sum >= THRESHOLD) ? trial : kept[step];
        end
    endtask

    // One 1 us cycle: P1 10 to 480 ns, PL at 482 ns, P2 505 to 990 ns.
    task automatic cycle(input real cx, input reset_bit_t mode);
        bit reset;
        #(10 - $time % 1000);
        seen_zoom    = zoom;
        seen_int_rst = int_rst;
        seen_done    = done;
        if (watch && outputs_unknown()) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("miss: unknown output at P1, %0t ns", $realtime);
        end

        reset = (int_rst !== 1'b0);
        if (reset) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            loop_step(x1, x2, density(cx, zoom), latch);
        end

        #472;
        if (stuck && stuck_x_every > 0 && edges % stuck_x_every == 0)
            bit_in = 1'bx;
        else if (stuck)
            bit_in = stuck_bit;
        else if (!reset || mode == HELD)
            bit_in = latch;
        else if (mode == LOW)
            bit_in = 1'b0;
        else if (mode == HIGH)
            bit_in = 1'b1;
        else if (mode == UNKNOWN)
            bit_in = 1'bx;
        else
            bit_in = 1'bz;

        #23 clk = 1'b1;
        #485 clk = 1'b0;
        #10;
    endtask

    task automatic expect_now(input string what, input logic [4:0] z, input logic r, input logic d);
        #1;
        if (zoom !== z || int_rst !== r || done !== d) begin
            errors++;
            $display("miss: %s: zoom %b int_rst %b done %b, expected %b %b %b",
                     what, zoom, int_rst, done, z, r, d);
        end
    endtask

    // ------------------------------------------------------------------
    // Calibration run, checked cycle by cycle
    // ------------------------------------------------------------------

    int locked_code;

    task automatic calibrate(input real cx, input reset_bit_t mode, input codes_t kept);
        logic [4:0] want_zoom;
        logic       want_int_rst;
        logic       want_done;
        int         step;
        int         offset;
        bit         reported = 1'b0;

        edges = 0;
        lock_edges = -1;
        for (int c = 0; c < RUN; c++) begin
            cycle(cx, mode);
            if (c < STARTUP) begin
                want_zoom = 5'd0;
                want_int_rst = 1'b1;
                want_done = 1'b0;
            end else if (c < LOCK) begin
                step = (c - STARTUP) / STEP;
                offset = (c - STARTUP) % STEP;
                want_zoom = kept[step] | 5'(16 >> step);
                want_int_rst = (offset < RESET);
                want_done = 1'b0;
            end else begin
                want_zoom = kept[5];
                want_int_rst = 1'b0;
                want_done = 1'b1;
            end
            if (seen_zoom !== want_zoom || seen_int_rst !== want_int_rst || seen_done !== want_done) begin
                errors++;
                if (!reported)
                    $display("miss: cycle %0d: zoom %b int_rst %b done %b, expected %b %b %b",
                             c, seen_zoom, seen_int_rst, seen_done, want_zoom, want_int_rst, want_done);
                reported = 1'b1;
            end
        end
        locked_code = seen_zoom;
        if (lock_edges != LOCK) begin
            errors++;
            $display("miss: done after %0d edges, expected %0d", lock_edges, LOCK);
        end
    endtask

    task automatic hold_reset(input int cycles, input real cx);
        rst_n = 1'b0;
        expect_now("reset", force_en ? force_code : 5'd0, 1'b1, 1'b0);
        swap_reset_is("reset");
        for (int c = 0; c < cycles; c++)
            cycle(cx, HELD);
    endtask

    task automatic verdict(input string name);
        $display("case %-22s %s", name, errors == 0 ? "pass" : "FAIL");
        if (errors != 0)
            failures++;
        errors = 0;
    endtask

    task automatic report(input string name, input real cx, input bit range_check);
        real   mu;
        string lock;
        mu = density(cx, locked_code);
        if (range_check && (mu < 0.02 || mu > 0.14)) begin
            errors++;
            $display("miss: %s locked at mu %0.4f", name, mu);
        end
        lock = "none";
        if (lock_edges >= 0)
            lock = $sformatf("%0d", lock_edges);
        $display("case %-22s cx %4.2f pF  code %2d  mu %7.4f  lock %4s  %s",
                 name, cx, locked_code, mu, lock, errors == 0 ? "pass" : "FAIL");
        if (errors != 0)
            failures++;
        errors = 0;
    endtask

    // standard case from reset release
    task automatic sensor_case(input string name, input real cx, input reset_bit_t mode, input int expected);
        codes_t kept;
        reference(cx, kept);
        if (kept[5] != expected) begin
            errors++;
            $display("miss: %s reference code %0d, expected %0d", name, kept[5], expected);
        end
        hold_reset(3, cx);
        rst_n = 1'b1;
        calibrate(cx, mode, kept);
        if (locked_code != kept[5]) begin
            errors++;
            $display("miss: %s locked code %0d, reference %0d", name, locked_code, kept[5]);
        end
        if (locked_code != expected) begin
            errors++;
            $display("miss: %s locked code %0d, expected %0d", name, locked_code, expected);
        end
        report(name, cx, 1'b1);
    endtask

    // ------------------------------------------------------------------
    // Release without a clock edge in reset
    // ------------------------------------------------------------------

    // RSTN is low from 0.1 to 2.1 us and P2 starts after it; every
    // output, the swap mode among them, is checked at each P1 of 200 cycles.
    bit late_finished = 1'b0;

    initial begin : release_without_clock
        int late_misses;
        int late_unknown;
        bit late_passed;
        late_misses = 0;
        late_unknown = 0;
        #100 late_rst_n = 1'b0;
        #2000 late_rst_n = 1'b1;
        repeat (200) begin
            #10;
            if (unknown({late_zoom, late_int_rst, late_done, late_swap_random, late_swap_next, late_swap_after}))
                late_unknown++;
            if (late_swap_random !== 1'b1)
                late_misses++;
            #495 late_clk = 1'b1;
            #485 late_clk = 1'b0;
            #10;
        end
        late_passed = (late_unknown == 0 && late_misses == 0);
        if (!late_passed) begin
            $display("miss: release without a clock edge: %0d of 200 cycles with an unknown output, swap mode wrong in %0d",
                     late_unknown, late_misses);
            failures++;
        end
        $display("case %-22s %s", "release_without_clock", late_passed ? "pass" : "FAIL");
        unknown_outputs += late_unknown;
        late_finished = 1'b1;
    end

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    codes_t     kept;
    int         held_code;
    int         zero_pair;
    reset_bit_t mode;

    initial begin

        $timeformat(-9, 0, "", 0);

        // RSTN low from time zero holds the integrators before any clock edge
        #1;
        if (cold_int_rst !== 1'b1) begin
            errors++;
            $display("miss: int_rst %b with RSTN low from time zero and no clock edge", cold_int_rst);
        end
        verdict("reset_without_clock");

        // power-up from unknown registers
        rst_n = 1'b0;
        watch = 1'b1;
        expect_now("power-up reset", 5'd0, 1'b1, 1'b0);
        swap_reset_is("power-up reset");
        cycle(0.6, UNKNOWN);
        swap_mode_is("power-up reset", 1'b0);
        verdict("power_up_reset");

        // standoffs with a 0.6 pF signal, and more sensors
        sensor_case("standoff_0p0", 0.6, HELD, 0);
        sensor_case("standoff_2p5", 3.1, HELD, 12);
        sensor_case("standoff_5p0", 5.6, HELD, 24);
        sensor_case("sensor_0p30", 0.3, HELD, 0);
        sensor_case("sensor_1p65", 1.65, HELD, 4);
        sensor_case("sensor_3p30", 3.3, HELD, 13);
        sensor_case("sensor_4p47", 4.47, HELD, 19);
        sensor_case("sensor_6p25", 6.25, HELD, 27);
        sensor_case("sensor_7p05", 7.05, HELD, 31);

        // reset-cycle bits 0, 1, X and Z in every step
        for (int i = 0; i < 3; i++) begin
            real   cx;
            string standoff;
            int    code;
            cx = 0.6 + 2.5 * i;
            standoff = (i == 0) ? "0p0" : (i == 1) ? "2p5" : "5p0";
            code = (i == 0) ? 0 : (i == 1) ? 12 : 24;
            sensor_case({"reset_bits_", standoff, "_", label(HELD)}, cx, HELD, code);
            held_code = locked_code;
            mode = LOW;
            repeat (4) begin
                sensor_case({"reset_bits_", standoff, "_", label(mode)}, cx, mode, code);
                if (locked_code != held_code) begin
                    failures++;
                    $display("miss: reset bits %s moved the code from %0d to %0d", label(mode), held_code, locked_code);
                end
                mode = mode.next();
            end
        end

        // bit line unknown or floating for a whole calibration
        stuck = 1'b1;
        stuck_bit = 1'bx;
        hold_reset(3, 3.1);
        rst_n = 1'b1;
        kept = '0;
        calibrate(3.1, HELD, kept);
        report("bit_stuck_x", 3.1, 1'b0);

        stuck_bit = 1'bz;
        hold_reset(3, 3.1);
        rst_n = 1'b1;
        calibrate(3.1, HELD, kept);
        report("bit_stuck_z", 3.1, 1'b0);

        stuck_bit = 1'b1;
        hold_reset(3, 3.1);
        rst_n = 1'b1;
        kept = {5'd31, 5'd30, 5'd28, 5'd24, 5'd16, 5'd0};
        calibrate(3.1, HELD, kept);
        report("bit_stuck_1", 3.1, 1'b0);

        // An X among ones must still leave each trial kept.
        stuck_x_every = 5;
        hold_reset(3, 3.1);
        rst_n = 1'b1;
        calibrate(3.1, HELD, kept);
        report("bit_x_among_ones", 3.1, 1'b0);
        stuck_x_every = 0;
        stuck = 1'b0;

        // forced code from the first cycle, SAR idle
        hold_reset(2, 6.6);
        force_code = 5'd10;
        force_en = 1'b1;
        expect_now("forced in reset", 5'd10, 1'b1, 1'b0);
        hold_reset(8, 6.6);
        rst_n = 1'b1;
        expect_now("forced release", 5'd10, 1'b0, 1'b0);
        edges = 0;
        lock_edges = -1;
        for (int c = 0; c < RUN; c++) begin
            cycle(6.6, HELD);
            if (seen_zoom !== 5'd10 || seen_int_rst !== 1'b0 || seen_done !== 1'b0) begin
                errors++;
                $display("miss: forced cycle %0d: zoom %b int_rst %b done %b", c, seen_zoom, seen_int_rst, seen_done);
            end
        end
        #300 force_code = 5'd21;
        expect_now("forced code change", 5'd21, 1'b0, 1'b0);
        #699;
        locked_code = zoom;
        report("force_held", 6.6, 1'b0);

        // released force starts the SAR
        force_en = 1'b0;
        expect_now("force released", 5'd0, 1'b1, 1'b0);
        reference(3.1, kept);
        calibrate(3.1, HELD, kept);
        if (locked_code != kept[5])
            errors++;
        report("force_released", 3.1, 1'b1);

        // force after lock, then a second calibration
        force_code = 5'd3;
        force_en = 1'b1;
        expect_now("forced after lock", 5'd3, 1'b0, 1'b0);
        repeat (4) cycle(3.1, HELD);
        force_en = 1'b0;
        expect_now("force released again", 5'd0, 1'b1, 1'b0);
        calibrate(3.1, HELD, kept);
        report("force_after_lock", 3.1, 1'b1);

        // reset inside a step and after lock
        reference(5.6, kept);
        hold_reset(3, 5.6);
        rst_n = 1'b1;
        repeat (STARTUP + 2 * STEP + 10) cycle(5.6, HELD);
        #300 rst_n = 1'b0;
        expect_now("reset inside a step", 5'd0, 1'b1, 1'b0);
        swap_reset_is("reset inside a step");
        #699;
        hold_reset(2, 5.6);
        rst_n = 1'b1;
        calibrate(5.6, HELD, kept);
        #300 rst_n = 1'b0;
        expect_now("reset after lock", 5'd0, 1'b1, 1'b0);
        swap_reset_is("reset after lock");
        #699;
        report("reset_in_run", 5.6, 1'b1);

        // SWAPRND raised and lowered with RSTN high, taken at the next reset
        swaprnd = 1'b0;
        hold_reset(2, 3.1);
        swap_mode_is("reset with SWAPRND low", 1'b0);
        for (int i = 0; i < 2; i++) begin
            rst_n = 1'b1;
            repeat (3) cycle(3.1, HELD);
            #300 swaprnd = !swaprnd;
            #700;
            repeat (6) cycle(3.1, HELD);
            swap_mode_is("SWAPRND moved with RSTN high", !swaprnd);
            hold_reset(1, 3.1);
            swap_mode_is("first edge of the next reset", swaprnd);
            hold_reset(1, 3.1);
        end
        rst_n = 1'b1;
        repeat (8) cycle(3.1, HELD);
        verdict("swap_mode");

        // A zero LFSR state reloads the seed at the next pair.
        hold_reset(2, 3.1);
        rst_n = 1'b1;
        repeat (7) cycle(3.1, HELD);
        if (swap_edge % 2 != 0)
            cycle(3.1, HELD);
        zero_pair = swap_edge / 2;
        follow = 1'b0;
        #300;
        force dut.lfsr = '0;
        force forced.lfsr = '0;
        #1;
        release dut.lfsr;
        release forced.lfsr;
        #699;
        repeat (80) cycle(3.1, HELD);
        for (int k = zero_pair; k < zero_pair + 39; k++)
            if (observed[k] !== ((k == zero_pair) ? 1'b0 : order[k - zero_pair - 1])) begin
                errors++;
                $display("miss: pair %0d after the zero state is %b, expected %b", k, observed[k],
                         (k == zero_pair) ? 1'b0 : order[k - zero_pair - 1]);
            end
        hold_reset(2, 3.1);
        follow = 1'b1;
        verdict("swap_zero_state");

        // The figures must reject a short period and a stuck sequence.
        begin
            int period;
            int longest;

            for (int k = 0; k < PAIRS; k++)
                checked[k] = order[k];
            sequence_figures(PAIRS, period, longest);
            if (period != PERIOD || longest != LONGEST_RUN) begin
                errors++;
                $display("miss: reference order has period %0d and longest run %0d", period, longest);
            end

            for (int k = 0; k < PAIRS; k++)
                checked[k] = order[k % (PERIOD / 7)];
            sequence_figures(PAIRS, period, longest);
            if (period != PERIOD / 7) begin
                errors++;
                $display("miss: order of period %0d measured as %0d", PERIOD / 7, period);
            end

            for (int k = 0; k < PAIRS; k++)
                checked[k] = (k < 40000) ? order[k] : 1'b0;
            sequence_figures(PAIRS, period, longest);
            if (period == PERIOD || longest <= LONGEST_RUN) begin
                errors++;
                $display("miss: stuck order measured with period %0d and longest run %0d", period, longest);
            end
            verdict("swap_figures");

            // two whole periods from release, FORCE low here and high in the second instance
            swaprnd = 1'b1;
            hold_reset(2, 3.1);
            rst_n = 1'b1;
            repeat (2 * (2 * PERIOD + 8)) cycle(3.1, HELD);
            for (int k = 0; k < observed_pairs; k++)
                checked[k] = observed[k];
            sequence_figures(observed_pairs, period, longest);
            if (observed_pairs < 2 * PERIOD) begin
                errors++;
                $display("miss: only %0d pairs observed", observed_pairs);
            end
            if (period != PERIOD) begin
                errors++;
                $display("miss: swap order period %0d pairs, expected %0d", period, PERIOD);
            end
            if (longest > LONGEST_RUN) begin
                errors++;
                $display("miss: swap order holds a run of %0d equal pairs", longest);
            end
            $display("case %-22s pairs %0d  period %0d  longest run %0d  %s", "swap_sequence",
                     observed_pairs, period, longest, errors == 0 ? "pass" : "FAIL");
            if (errors != 0)
                failures++;
            errors = 0;
        end

        // output edges
        errors = stray_moves;
        verdict("output_edges");

        wait (late_finished);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
