// bist_tb: the March C- controller around the timed model, four harnesses (docs/benches.md, bist_tb).
`timescale 1ns/1ps

// CORNER: the model's corner as the timing table's index (0 tt, 1 ss_cold, 2 ff_hot, 3 fs_cold,
// 4 sf_hot): Icarus 13 cannot pass a string parameter on to an instance ("Unable to bind
// variable"), so each corner's model is its own instance below, with its name as a literal.
module bist_harness #(parameter integer CORNER = 0, parameter real VDD_V = 1.8,
                      parameter bit LATE = 1'b0);
`include "io_budget.svh"            // BUD_PERIOD, BUD_OUT_MIN_*, BUD_OUT_MAX_* (ns)

  // Each macro-facing output's delay, clock to the model's pin.
  localparam real DEL_WE = LATE ? BUD_OUT_MAX_WE : BUD_OUT_MIN_WE;
  localparam real DEL_WA = LATE ? BUD_OUT_MAX_WA : BUD_OUT_MIN_WA;
  localparam real DEL_D  = LATE ? BUD_OUT_MAX_D  : BUD_OUT_MIN_D;
  localparam real DEL_RE = LATE ? BUD_OUT_MAX_RE : BUD_OUT_MIN_RE;
  localparam real DEL_RA = LATE ? BUD_OUT_MAX_RA : BUD_OUT_MIN_RA;

  // March C- over five backgrounds: 16 + 4 x 32 + 16 accesses a background, one an edge from
  // the start edge on; the last read (start edge + 799) is compared two edges later.
  localparam integer EXP_ACCESSES = 5 * (16 + 4 * 32 + 16);   // 800
  localparam integer EXP_READS = 5 * (4 * 16 + 16);           // 400
  localparam integer EXP_CYCLES = EXP_ACCESSES - 1 + 2;       // 801
  localparam integer RUN_LIMIT = 2 * EXP_CYCLES;              // edges before a run counts as hung
  localparam real T_FAULT = 1.0;    // ns after each edge: the fault acts on the array then, after
                                    // the edge's write and past every hold window (0.3 ns at most),
                                    // so the next edge's read sees it, as a defective cell shows

  function automatic string corner_name(input integer c);
    case (c)
      0: corner_name = "tt";
      1: corner_name = "ss_cold";
      2: corner_name = "ff_hot";
      3: corner_name = "fs_cold";
      4: corner_name = "sf_hot";
      default: corner_name = "unknown";
    endcase
  endfunction
  function automatic string tag;
    if (LATE) tag = $sformatf("%s %.2f V, late", corner_name(CORNER), VDD_V);
    else      tag = $sformatf("%s %.2f V, early", corner_name(CORNER), VDD_V);
  endfunction

  // ---- Clocks: the controller's, and the model's in the same time step after the delayed pins
  // have settled: an output delayed by exactly the period (setup 0: WE and WA, late) reaches its
  // pin at the edge, and a setup of 0 means that the edge takes it. ----
  logic clk = 1'b0, clk_m = 1'b0;
  always #(BUD_PERIOD / 2.0) clk = ~clk;
  always @(clk) begin
    #0;
    clk_m = clk;
  end

  // ---- The controller, its delayed pins and the model ----
  logic rst = 1'b1, start = 1'bx, q_x = 1'b1;
  wire busy, done, fail, mem_we, mem_re;
  wire [3:0] fail_addr, fail_bit, mem_wa, mem_ra;
  wire [2:0] fail_elem, fail_bg;
  wire [15:0] mem_d, rf_q;
  wire [15:0] q_in = q_x ? 16'hxxxx : rf_q;   // Q forced unknown in the reset test

  bp_bist u_bist (.clk(clk), .rst(rst), .start(start), .busy(busy), .done(done), .fail(fail),
                  .fail_addr(fail_addr), .fail_bit(fail_bit), .fail_elem(fail_elem),
                  .fail_bg(fail_bg), .mem_we(mem_we), .mem_wa(mem_wa), .mem_d(mem_d),
                  .mem_re(mem_re), .mem_ra(mem_ra), .mem_q(q_in));

  // Outputs change once a cycle at most, so a continuous assignment's delay passes every change.
  wire we_m, re_m;
  wire [3:0] wa_m, ra_m;
  wire [15:0] d_m;
  assign #(DEL_WE) we_m = mem_we;
  assign #(DEL_WA) wa_m = mem_wa;
  assign #(DEL_D)  d_m  = mem_d;
  assign #(DEL_RE) re_m = mem_re;
  assign #(DEL_RA) ra_m = mem_ra;

  real vdd = VDD_V;
  // One generate branch a corner, all named u_rf; with any other index there is no model, and the
  // bench's references to it stop the compile.
  if (CORNER == 0) begin : g_rf
    bp_rf16x16 #(.CORNER("tt")) u_rf (.CLK(clk_m), .WE(we_m), .WA(wa_m), .D(d_m), .RE(re_m),
                                      .RA(ra_m), .Q(rf_q), .VDD(vdd));
  end else if (CORNER == 1) begin : g_rf
    bp_rf16x16 #(.CORNER("ss_cold")) u_rf (.CLK(clk_m), .WE(we_m), .WA(wa_m), .D(d_m), .RE(re_m),
                                           .RA(ra_m), .Q(rf_q), .VDD(vdd));
  end else if (CORNER == 2) begin : g_rf
    bp_rf16x16 #(.CORNER("ff_hot")) u_rf (.CLK(clk_m), .WE(we_m), .WA(wa_m), .D(d_m), .RE(re_m),
                                          .RA(ra_m), .Q(rf_q), .VDD(vdd));
  end else if (CORNER == 3) begin : g_rf
    bp_rf16x16 #(.CORNER("fs_cold")) u_rf (.CLK(clk_m), .WE(we_m), .WA(wa_m), .D(d_m), .RE(re_m),
                                           .RA(ra_m), .Q(rf_q), .VDD(vdd));
  end else if (CORNER == 4) begin : g_rf
    bp_rf16x16 #(.CORNER("sf_hot")) u_rf (.CLK(clk_m), .WE(we_m), .WA(wa_m), .D(d_m), .RE(re_m),
                                          .RA(ra_m), .Q(rf_q), .VDD(vdd));
  end

  // Any bit X or Z. Icarus 13's $isunknown of a concatenation of variables can read 1 with every
  // bit known ({a, b} of a 1-bit and a 4-bit logic), so a value is taken whole as an argument and
  // judged by its reduction XOR, X when any bit is X or Z.
  function automatic bit unknown(input logic [63:0] v);
    unknown = ((^v) === 1'bx);
  endfunction

  integer checks = 0, failures = 0;
  task automatic check(input bit ok, input string name);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAILED: %s: %s", tag(), name);
    end
  endtask

  // ---- Faults in the model's array: the bench writes the model's own array (g_rf.u_rf.mem) 1 ns
  // after each edge, so the shipped model runs unchanged and a read at a later edge sees the
  // fault as a defective cell would show it. Cells are (word, bit). ----
  localparam integer F_NONE = 0, F_SA0 = 1, F_SA1 = 2, F_SA1_PAIR = 3, F_CFID_UP = 4,
                     F_CFID_DN = 5, F_CFIN_UP = 6, F_CFST = 7;
  integer f_kind = F_NONE, f_aw = 0, f_ab = 0, f_vw = 0, f_vb = 0;
  logic f_prev = 1'bx;              // the aggressor cell's value at the last look

  always @(posedge clk_m) begin : fault_apply
    logic a;
    #(T_FAULT);
    case (f_kind)
      F_SA0: g_rf.u_rf.mem[f_vw][f_vb] = 1'b0;
      F_SA1: g_rf.u_rf.mem[f_vw][f_vb] = 1'b1;
      F_SA1_PAIR: begin            // two cells of one word stuck at 1: bits f_vb and f_ab
        g_rf.u_rf.mem[f_vw][f_vb] = 1'b1;
        g_rf.u_rf.mem[f_vw][f_ab] = 1'b1;
      end
      F_CFID_UP, F_CFID_DN, F_CFIN_UP: begin
        // The aggressor changes only at an edge that writes it, so one look a cycle sees each
        // transition; from unknown (never written) is no transition.
        a = g_rf.u_rf.mem[f_aw][f_ab];
        if (f_kind == F_CFID_UP && f_prev === 1'b0 && a === 1'b1)
          g_rf.u_rf.mem[f_vw][f_vb] = 1'b1;                      // <up; 1>
        if (f_kind == F_CFID_DN && f_prev === 1'b1 && a === 1'b0)
          g_rf.u_rf.mem[f_vw][f_vb] = 1'b0;                      // <down; 0>
        if (f_kind == F_CFIN_UP && f_prev === 1'b0 && a === 1'b1)
          g_rf.u_rf.mem[f_vw][f_vb] = ~g_rf.u_rf.mem[f_vw][f_vb];   // <up; invert>
        f_prev = a;
      end
      F_CFST: g_rf.u_rf.mem[f_vw][f_vb] = g_rf.u_rf.mem[f_aw][f_ab];   // the victim takes the aggressor's value
      default: ;
    endcase
  end

  // ---- The accesses that March C- must make, this bench's own list ----
  logic        ref_we [0:EXP_ACCESSES - 1];
  logic [3:0]  ref_a  [0:EXP_ACCESSES - 1];
  logic [15:0] ref_d  [0:EXP_ACCESSES - 1];   // the data written, or the data a read expects
  function automatic logic [15:0] bg_word(input integer b);
    case (b)
      0: bg_word = 16'h0000;
      1: bg_word = 16'h5555;
      2: bg_word = 16'h3333;
      3: bg_word = 16'h0F0F;
      default: bg_word = 16'h00FF;
    endcase
  endfunction
  initial begin : march_list
    integer b, e, j, k, n;
    logic [15:0] z, o;
    n = 0;
    for (b = 0; b < 5; b = b + 1) begin
      z = bg_word(b);
      o = ~z;
      for (e = 0; e < 6; e = e + 1)
        for (j = 0; j < 16; j = j + 1) begin
          k = (e == 3 || e == 4) ? 15 - j : j;              // M3 and M4 run down
          case (e)
            0: begin ref_we[n] = 1; ref_a[n] = k; ref_d[n] = z; n = n + 1; end   // w0
            1: begin ref_we[n] = 0; ref_a[n] = k; ref_d[n] = z; n = n + 1;       // r0, w1
                     ref_we[n] = 1; ref_a[n] = k; ref_d[n] = o; n = n + 1; end
            2: begin ref_we[n] = 0; ref_a[n] = k; ref_d[n] = o; n = n + 1;       // r1, w0
                     ref_we[n] = 1; ref_a[n] = k; ref_d[n] = z; n = n + 1; end
            3: begin ref_we[n] = 0; ref_a[n] = k; ref_d[n] = z; n = n + 1;       // r0, w1
                     ref_we[n] = 1; ref_a[n] = k; ref_d[n] = o; n = n + 1; end
            4: begin ref_we[n] = 0; ref_a[n] = k; ref_d[n] = o; n = n + 1;       // r1, w0
                     ref_we[n] = 1; ref_a[n] = k; ref_d[n] = z; n = n + 1; end
            default: begin ref_we[n] = 0; ref_a[n] = k; ref_d[n] = z; n = n + 1; end   // r0
          endcase
        end
    end
    if (n != EXP_ACCESSES) $fatal(1, "bist_tb: the bench's March C- list has %0d accesses", n);
  end

  // ---- Monitors at the model's edges ----
  bit     mon_on = 0;
  bit     rd_last = 0;                  // the model took a read at the last edge
  integer n_acc, n_rd, n_wr, n_cmp, n_qx, n_overlap, n_seq_bad;
  string  first_qx, first_overlap, first_seq;

  task automatic monitor_clear;
    n_acc = 0; n_rd = 0; n_wr = 0; n_cmp = 0; n_qx = 0; n_overlap = 0; n_seq_bad = 0;
    first_qx = ""; first_overlap = ""; first_seq = "";
    rd_last = 0;
  endtask

  always @(posedge clk_m) if (mon_on) begin : monitor
    bit ok;
    // The controller compares, at this edge, the Q of the read the model took at the last one.
    if (rd_last) begin
      n_cmp = n_cmp + 1;
      if (unknown(rf_q)) begin
        n_qx = n_qx + 1;
        if (first_qx == "") first_qx = $sformatf("Q %h at %.1f ns", rf_q, $realtime);
      end
    end
    rd_last = (re_m === 1'b1);
    // Design-review finding 11: no read of k or k + 1 at an edge that writes k; k - 1 too, the
    // next address of the down elements.
    if (we_m === 1'b1 && re_m === 1'b1 &&
        ({1'b0, ra_m} == {1'b0, wa_m} || {1'b0, ra_m} == {1'b0, wa_m} + 5'd1 ||
         {1'b0, ra_m} + 5'd1 == {1'b0, wa_m})) begin
      n_overlap = n_overlap + 1;
      if (first_overlap == "")
        first_overlap = $sformatf("write %0d with read %0d at %.1f ns", wa_m, ra_m, $realtime);
    end
    // The access against the list: one access an edge, the list's next one.
    if (we_m !== 1'b0 || re_m !== 1'b0) begin
      if (n_acc >= EXP_ACCESSES)
        ok = 0;
      else if (ref_we[n_acc])
        ok = (we_m === 1'b1) && (re_m === 1'b0) && (wa_m === ref_a[n_acc]) && (d_m === ref_d[n_acc]);
      else
        ok = (re_m === 1'b1) && (we_m === 1'b0) && (ra_m === ref_a[n_acc]);
      if (!ok) begin
        n_seq_bad = n_seq_bad + 1;
        // (if and else: Icarus 13 gives an empty string for a ? : of two strings)
        if (first_seq != "")
          ;
        else if (n_acc >= EXP_ACCESSES)
          first_seq = $sformatf("access %0d past the list's %0d at %.1f ns", n_acc, EXP_ACCESSES,
                                $realtime);
        else if (ref_we[n_acc])
          first_seq = $sformatf("access %0d: WE %b RE %b WA %h RA %h D %h, the list: write word %0d data %h at %.1f ns",
                                n_acc, we_m, re_m, wa_m, ra_m, d_m, ref_a[n_acc], ref_d[n_acc], $realtime);
        else
          first_seq = $sformatf("access %0d: WE %b RE %b WA %h RA %h D %h, the list: read word %0d at %.1f ns",
                                n_acc, we_m, re_m, wa_m, ra_m, d_m, ref_a[n_acc], $realtime);
      end
      if (re_m === 1'b1) n_rd = n_rd + 1;
      if (we_m === 1'b1) n_wr = n_wr + 1;
      n_acc = n_acc + 1;
    end
  end

  // ---- Output checks, 1 ns after an edge of the controller's clock ----
  function automatic bit outputs_known;
    outputs_known = !unknown({busy, done, fail, fail_addr, fail_bit, fail_elem, fail_bg,
                                 mem_we, mem_wa, mem_d, mem_re, mem_ra});
  endfunction
  function automatic bit outputs_idle;   // as reset leaves them
    outputs_idle = outputs_known() && busy == 0 && done == 0 && fail == 0 && mem_we == 0 &&
                   mem_re == 0 && fail_addr == 0 && fail_bit == 0 && fail_elem == 0 && fail_bg == 0;
  endfunction
  function automatic string outputs_str;
    outputs_str = $sformatf("busy %b done %b fail %b report %h/%h/%h/%h WE %b WA %h D %h RE %b RA %h",
                            busy, done, fail, fail_addr, fail_bit, fail_elem, fail_bg,
                            mem_we, mem_wa, mem_d, mem_re, mem_ra);
  endfunction
  task automatic edge_then_look;
    @(posedge clk);
    #1;
  endtask

  // ---- One run: the reset test, a run to done (or a reset in its middle), the report ----
  // exp_fail: the run must stop with fail; exp_*: its report. reset_at > 0: reset asserted at
  // that edge of the run (a reset in the middle of a run), and the run is judged on it alone.
  task automatic run_case(input string name, input integer kind, input integer aw, input integer ab,
                          input integer vw, input integer vb, input bit exp_fail,
                          input integer exp_addr, input integer exp_bit, input integer exp_elem,
                          input integer exp_bg, input integer reset_at);
    integer i, n, x_edges, busy_bad;
    bit in_reset_ok, idle_ok, hold_ok, got_done;
    logic [14:0] report;
    string c;
    c = $sformatf("%s", name);

    // Reset test: start and Q unknown; outputs known and idle from the first edge in reset.
    @(negedge clk);
    mon_on = 0;
    rst = 1'b1; start = 1'bx; q_x = 1'b1;
    f_kind = kind; f_aw = aw; f_ab = ab; f_vw = vw; f_vb = vb; f_prev = 1'bx;
    in_reset_ok = 1;
    for (i = 0; i < 3; i = i + 1) begin
      edge_then_look;
      if (!outputs_idle()) begin
        if (in_reset_ok) $display("  %s: %s: edge %0d in reset: %s", tag(), c, i + 1, outputs_str());
        in_reset_ok = 0;
      end
    end
    check(in_reset_ok, {c, ": outputs known and idle at each edge in reset, start and Q unknown"});
    @(negedge clk);
    rst = 1'b0; start = 1'b0; q_x = 1'b0;
    idle_ok = 1;
    for (i = 0; i < 3; i = i + 1) begin
      edge_then_look;
      if (!outputs_idle()) begin
        if (idle_ok) $display("  %s: %s: edge %0d after reset, start low: %s", tag(), c, i + 1, outputs_str());
        idle_ok = 0;
      end
    end
    check(idle_ok, {c, ": outputs known and idle after reset with start low"});

    // The run: start high from a falling edge; n counts edges from the start edge (n = 0).
    @(negedge clk);
    monitor_clear;
    mon_on = 1;
    start = 1'b1;
    n = -1; x_edges = 0; busy_bad = 0; got_done = 0;
    while (n < RUN_LIMIT && !got_done) begin
      edge_then_look;
      n = n + 1;
      if (!outputs_known()) x_edges = x_edges + 1;
      if (reset_at > 0 && n == reset_at) begin
        // A reset in the middle of a run: with start unknown, the next edge leaves everything idle.
        @(negedge clk);
        rst = 1'b1; start = 1'bx;
        edge_then_look;
        check(outputs_idle(), {c, ": outputs known and idle at the first edge of a reset in a run (",
                               outputs_str(), ")"});
        @(negedge clk);
        rst = 1'b0; start = 1'b0;
        repeat (3) edge_then_look;   // the last accesses reach the model before the monitor stops
        check(outputs_idle(), {c, ": outputs idle after a reset in a run, start low (", outputs_str(), ")"});
        mon_on = 0;
        check(x_edges == 0, $sformatf("%s: outputs known at every edge before the reset (%0d edges with X)",
                                      c, x_edges));
        check(n_qx == 0, $sformatf("%s: every compared Q known (%0d of %0d unknown, first: %s)",
                                   c, n_qx, n_cmp, first_qx));
        check(n_seq_bad == 0, $sformatf("%s: accesses as March C- lists them (%0d wrong, first: %s)",
                                        c, n_seq_bad, first_seq));
        $display("  %s: %s: reset at edge %0d of the run, after %0d accesses", tag(), c, n, n_acc);
        return;
      end
      if (done === 1'b1) got_done = 1;
      else if (busy !== 1'b1) busy_bad = busy_bad + 1;
    end
    check(got_done, $sformatf("%s: done within %0d edges of the start edge", c, RUN_LIMIT));
    check(x_edges == 0, $sformatf("%s: outputs known at every edge of the run (%0d edges with X)", c, x_edges));
    check(busy_bad == 0, $sformatf("%s: busy high from the start edge to done (%0d edges low)", c, busy_bad));

    // After done: the report holds with start high, then with start toggling.
    report = {fail_addr, fail_bit, fail_elem, fail_bg, fail};
    hold_ok = 1;
    for (i = 0; i < 8; i = i + 1) begin
      if (i >= 4) begin
        @(negedge clk);
        start = ~start;
      end
      edge_then_look;
      if (!outputs_known() || done !== 1'b1 || busy !== 1'b0 || mem_we !== 1'b0 || mem_re !== 1'b0 ||
          {fail_addr, fail_bit, fail_elem, fail_bg, fail} !== report) begin
        if (hold_ok) $display("  %s: %s: edge %0d after done: %s", tag(), c, i + 1, outputs_str());
        hold_ok = 0;
      end
    end
    mon_on = 0;
    check(hold_ok, {c, ": done, fail and the report hold after done, no access, start high or toggling"});
    check(n_qx == 0, $sformatf("%s: every compared Q known (%0d of %0d unknown, first: %s)",
                               c, n_qx, n_cmp, first_qx));
    check(n_overlap == 0, $sformatf("%s: no read of k - 1, k or k + 1 at an edge that writes k (%0d, first: %s)",
                                    c, n_overlap, first_overlap));
    check(n_seq_bad == 0, $sformatf("%s: accesses as March C- lists them (%0d wrong, first: %s)",
                                    c, n_seq_bad, first_seq));

    if (!exp_fail) begin
      check(fail === 1'b0, $sformatf("%s: no fail (fail %b, report word %0d bit %0d element %0d background %0d)",
                                     c, fail, fail_addr, fail_bit, fail_elem, fail_bg));
      check(n == EXP_CYCLES, $sformatf("%s: done %0d cycles after the start edge (expected %0d)",
                                       c, n, EXP_CYCLES));
      check(n_rd == EXP_READS && n_wr == EXP_ACCESSES - EXP_READS,
            $sformatf("%s: %0d reads and %0d writes (expected %0d and %0d)", c, n_rd, n_wr,
                      EXP_READS, EXP_ACCESSES - EXP_READS));
      $display("  %s: %s: done after %0d cycles, fail %b, %0d reads, %0d writes", tag(), c, n, fail, n_rd, n_wr);
    end else begin
      check(fail === 1'b1, $sformatf("%s: fail (fail %b after %0d cycles)", c, fail, n));
      check(fail_addr === exp_addr && fail_bit === exp_bit,
            $sformatf("%s: the victim's word and bit (word %0d bit %0d, expected word %0d bit %0d)",
                      c, fail_addr, fail_bit, exp_addr, exp_bit));
      check(fail_elem === exp_elem && fail_bg === exp_bg,
            $sformatf("%s: element and background (element %0d background %0d, expected %0d and %0d)",
                      c, fail_elem, fail_bg, exp_elem, exp_bg));
      $display("  %s: %s: fail %b after %0d cycles: word %0d, bit %0d, element %0d, background %0d (%h)",
               tag(), c, fail, n, fail_addr, fail_bit, fail_elem, fail_bg, bg_word(fail_bg));
    end
  endtask

  // ---- Every run of one harness. Where each fault is found, at background 0 (0x0000, so '0' is
  // 0 in every bit), elements M0 up(w0), M1 up(r0,w1), M2 up(r1,w0), M3 down(r0,w1),
  // M4 down(r1,w0), M5 up(r0). Coupling between words is between cells of one column (the same
  // bit), as in neighbouring rows of the array. ----
  task automatic run_all;
    $display("harness %s: WE %.2f, WA %.2f, D %.2f, RE %.2f, RA %.2f ns after CLK", tag(),
             DEL_WE, DEL_WA, DEL_D, DEL_RE, DEL_RA);
    run_case("fault-free", F_NONE, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0);
    run_case("reset in a run", F_NONE, 0, 0, 0, 0, 0, 0, 0, 0, 0, 300);
    run_case("fault-free after a reset in a run", F_NONE, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0);
    // Stuck at 0, word 9 bit 12: M1 writes 1 over it; M2's r1 of word 9 reads 0.
    run_case("stuck-at 0 (word 9, bit 12)", F_SA0, 0, 0, 9, 12, 1, 9, 12, 2, 0, 0);
    // Stuck at 1, word 3 bit 0: M0 writes 0; M1's r0 of word 3 reads 1.
    run_case("stuck-at 1 (word 3, bit 0)", F_SA1, 0, 0, 3, 0, 1, 3, 0, 1, 0, 0);
    // Two cells of word 7 stuck at 1, bits 10 and 2: M1's r0 fails both; the report is the lower.
    run_case("stuck-at 1 (word 7, bits 10 and 2)", F_SA1_PAIR, 0, 10, 7, 2, 1, 7, 2, 1, 0, 0);
    // 5 to 6 (bit 6): M1 up writes 5 to 1 before it reads 6, so <up;1> and <up;invert> show in M1's
    // r0 of 6; M2 up writes 5 to 0 before it reads 6, so <down;0> shows in M2's r1 of 6.
    run_case("idempotent <up;1> 5 to 6 (bit 6)", F_CFID_UP, 5, 6, 6, 6, 1, 6, 6, 1, 0, 0);
    run_case("idempotent <down;0> 5 to 6 (bit 6)", F_CFID_DN, 5, 6, 6, 6, 1, 6, 6, 2, 0, 0);
    run_case("inversion <up;invert> 5 to 6 (bit 6)", F_CFIN_UP, 5, 6, 6, 6, 1, 6, 6, 1, 0, 0);
    // 6 to 5 (bit 14): the up elements reach 5 first; M3 down writes 6 to 1 before it reads 5
    // (<up;1>: M3's r0 of 5), M4 down writes 6 to 0 before it reads 5 (<down;0>: M4's r1 of 5);
    // <up;invert> from M1's write of 6 turns 5 (already 1) to 0, and M2's r1 of 5 reads it.
    run_case("idempotent <up;1> 6 to 5 (bit 14)", F_CFID_UP, 6, 14, 5, 14, 1, 5, 14, 3, 0, 0);
    run_case("idempotent <down;0> 6 to 5 (bit 14)", F_CFID_DN, 6, 14, 5, 14, 1, 5, 14, 4, 0, 0);
    run_case("inversion <up;invert> 6 to 5 (bit 14)", F_CFIN_UP, 6, 14, 5, 14, 1, 5, 14, 2, 0, 0);
    // A far pair, 2 to 13 (bit 1): as 5 to 6, victim word 13.
    run_case("idempotent <up;1> 2 to 13 (bit 1)", F_CFID_UP, 2, 1, 13, 1, 1, 13, 1, 1, 0, 0);
    run_case("idempotent <down;0> 2 to 13 (bit 1)", F_CFID_DN, 2, 1, 13, 1, 1, 13, 1, 2, 0, 0);
    run_case("inversion <up;invert> 2 to 13 (bit 1)", F_CFIN_UP, 2, 1, 13, 1, 1, 13, 1, 1, 0, 0);
    // Bit 3 forcing bit 4 of word 10 (the victim takes the aggressor's value): the solid
    // background 0x0000 and its complement never set the two apart; 0x5555 has bit 3 at 0 and
    // bit 4 at 1, so M0 of background 1 leaves bit 4 at 0 and M1's r0 of word 10 reads it.
    run_case("bit 3 forcing bit 4 (word 10)", F_CFST, 10, 3, 10, 4, 1, 10, 4, 1, 1, 0);
    f_kind = F_NONE;
  endtask

  // A harness that runs past this many edges in all has hung: the simulation cannot finish.
  localparam integer HARNESS_LIMIT = 20 * (RUN_LIMIT + 40);
  bit active = 0;
  integer edges = 0;
  always @(posedge clk) if (active) begin
    edges = edges + 1;
    if (edges > HARNESS_LIMIT)
      $fatal(1, "bist_tb: harness %s ran past %0d edges", tag(), HARNESS_LIMIT);
  end
endmodule

module bist_tb;
`include "bp_rf16x16_timing.svh"    // tab_t_access, tab_t_q_min: which corners bound the table

  // Corner index in the table: 1 ss_cold, 2 ff_hot; supply index 0 = 1.5 V, 1 = the corner's.
  bist_harness #(.CORNER(1), .VDD_V(1.5), .LATE(1'b0)) h_ss_early ();
  bist_harness #(.CORNER(1), .VDD_V(1.5), .LATE(1'b1)) h_ss_late ();
  bist_harness #(.CORNER(2), .VDD_V(1.95), .LATE(1'b0)) h_ff_early ();
  bist_harness #(.CORNER(2), .VDD_V(1.95), .LATE(1'b1)) h_ff_late ();

  integer checks = 0, failures = 0;
  task automatic check(input bit ok, input string name);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAILED: %s", name);
    end
  endtask

  initial begin : cases
    integer c, s;
    bit slow_ok, fast_ok;
    // The two corners must hold the table's extremes, or the bench no longer covers it.
    slow_ok = (tab_vdd(1, 0) == 1.5);
    fast_ok = (tab_vdd(2, 1) == 1.95);
    for (c = 0; c < 5; c = c + 1)
      for (s = 0; s < 2; s = s + 1) begin
        if (tab_t_access(c, s) > tab_t_access(1, 0)) slow_ok = 0;
        if (tab_t_q_min(c, s) < tab_t_q_min(2, 1)) fast_ok = 0;
      end
    check(slow_ok, "ss_cold at 1.5 V has the timing table's longest t_access");
    check(fast_ok, "ff_hot at 1.95 V has the timing table's shortest t_q_min");

    h_ss_early.active = 1; h_ss_early.run_all(); h_ss_early.active = 0;
    h_ss_late.active = 1;  h_ss_late.run_all();  h_ss_late.active = 0;
    h_ff_early.active = 1; h_ff_early.run_all(); h_ff_early.active = 0;
    h_ff_late.active = 1;  h_ff_late.run_all();  h_ff_late.active = 0;

    checks = checks + h_ss_early.checks + h_ss_late.checks + h_ff_early.checks + h_ff_late.checks;
    failures = failures + h_ss_early.failures + h_ss_late.failures + h_ff_early.failures +
               h_ff_late.failures;
    $display("bist_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
