// bp_rf16x16: the timed model of the Bidport macro, a 16-word by 16-bit two-port register file
// (one write port, one read port, both on CLK rising), as its equations (architecture, Phases;
// The timed model). Icarus: iverilog -g2012 -I model model/bp_rf16x16.sv.
//
// Rules the model keeps (each equation below gives its reason):
//   - a word never written reads X;
//   - a write (WE = 1 at CLK rising) stores D in word WA; below VMIN_WRITE it stores X;
//   - a read (RE = 1 at CLK rising) leaves Q as it was until t_q_min, drives X from t_q_min to
//     t_access, then shows the word as it was at the edge; Q holds in cycles with RE = 0;
//   - a read below the table's lowest supply (1.5 V) gives X;
//   - a read and a write of one address in one cycle: the read gives X, the write happens;
//   - setup and hold are checked by the model itself (Icarus runs no $setup or $hold,
//     design-review finding 17); a violation makes what the input may have changed X;
//     an X or Z on an input at the edge counts as a violation; a hold may be negative, a setup not;
//   - CLK from 0 to X or Z may be an edge: a write or read that may happen gives X;
//   - a CLK rising edge before the last read has shown (period below t_access): Q is X until the
//     next read shows.
// Timing is the table at CORNER, linear in VDD between neighbouring entries of 1.5 V, the
// corner's own supply and 1.95 V, clamped outside; the table holds the block runs with its
// guard (late t_access, early t_q_min). The table (bp_rf16x16_timing.svh) is generated: do not edit it.
`timescale 1ns/1ps
module bp_rf16x16 #(parameter string CORNER = "tt")   // tt ss_cold ff_hot fs_cold sf_hot
  (input CLK, input WE, input [3:0] WA, input [15:0] D,
   input RE, input [3:0] RA, output [15:0] Q, input real VDD);

`include "bp_rf16x16_timing.svh"

  // Lowest supply at which the locked mismatch write rows (write_1_over_0, write_0_over_1: 200
  // samples, every corner, 0 and 85 C) are met: 1.5 V. Below it some cell of the word may keep
  // its old bit, so the written word is X (design-review finding 12). The cell under ideal
  // phases writes down to 1.35 V (vmin_1v35), but the control and the table start at 1.5 V.
  localparam real VMIN_WRITE = 1.5;

  // The table's corner: its index in the generated table's order, -1 if unknown (a string
  // compare in a constant expression stops Icarus 13, so it is taken at time zero).
  function automatic integer corner_index(input string name);
    if (name == "tt")           corner_index = 0;
    else if (name == "ss_cold") corner_index = 1;
    else if (name == "ff_hot")  corner_index = 2;
    else if (name == "fs_cold") corner_index = 3;
    else if (name == "sf_hot")  corner_index = 4;
    else                        corner_index = -1;
  endfunction
  integer CI;                        // set first thing at time zero (table_checks)

  localparam real NEVER = -1.0e9;   // ns: the time of an event that has not happened

  // ---- Table checks at time zero: a broken table stops the run, it never passes quietly ----
  initial begin : table_checks
    integer c, s;
    CI = corner_index(CORNER);
    if (CI < 0)
      $fatal(1, "bp_rf16x16: unknown CORNER \"%s\" (tt ss_cold ff_hot fs_cold sf_hot)", CORNER);
    for (c = 0; c < 5; c = c + 1)
      for (s = 0; s < 3; s = s + 1) begin
        if (tab_vdd(c, s) < 0.0 || tab_t_access(c, s) < 0.0 || tab_t_q_min(c, s) < 0.0)
          $fatal(1, "bp_rf16x16: negative timing table entry at corner %0d, supply %0d", c, s);
        // Q may not be valid before it first changes.
        if (tab_t_q_min(c, s) > tab_t_access(c, s))
          $fatal(1, "bp_rf16x16: t_q_min above t_access at corner %0d, supply %0d", c, s);
        if (s > 0 && tab_vdd(c, s) < tab_vdd(c, s - 1))
          $fatal(1, "bp_rf16x16: supplies out of order at corner %0d, supply %0d", c, s);
      end
    // The checks take each input's window [edge - setup, edge + hold]: the setup must not be
    // negative (the model samples at the edge, or before it with a negative hold) and the window
    // must not be empty.
    if (SETUP_D < 0.0 || SETUP_WA < 0.0 || SETUP_WE < 0.0 || SETUP_RA < 0.0 || SETUP_RE < 0.0)
      $fatal(1, "bp_rf16x16: a negative setup in the table; the model takes setup >= 0");
    if (SETUP_D + HOLD_D <= 0.0 || SETUP_WA + HOLD_WA <= 0.0 || SETUP_WE + HOLD_WE <= 0.0 ||
        SETUP_RA + HOLD_RA <= 0.0 || SETUP_RE + HOLD_RE <= 0.0)
      $fatal(1, "bp_rf16x16: a setup plus hold window of zero or less in the table");
  end

  // ---- Timing at a supply: linear between neighbouring entries, clamped outside ----
  // which = 0: t_access (CLK 50 % to Q valid); 1: t_q_min (CLK 50 % to Q's first change).
  function automatic real entry(input integer which, input integer s);
    entry = (which == 0) ? tab_t_access(CI, s) : tab_t_q_min(CI, s);
  endfunction
  function automatic real timing_at(input integer which, input real v);
    integer s;
    real v0, v1;
    timing_at = entry(which, 0);      // clamped below 1.5 V (the read is X there anyway)
    for (s = 0; s < 2; s = s + 1) begin
      v0 = tab_vdd(CI, s);
      v1 = tab_vdd(CI, s + 1);
      if (v1 > v0 && v > v0)          // a repeated entry spans nothing
        timing_at = (v >= v1) ? entry(which, s + 1)    // clamped above 1.95 V
                    : entry(which, s) + (v - v0) / (v1 - v0) * (entry(which, s + 1) - entry(which, s));
    end
  endfunction

  function automatic real not_before_now(input real t);   // a delay from now, at least zero
    not_before_now = (t > $realtime) ? t - $realtime : 0.0;
  endfunction

  // ---- State ----
  logic [15:0] mem [0:15];            // the array; logic starts X: a word never written reads X
  logic [15:0] q_r;                   // Q's latch (X until the first read shows)
  assign Q = q_r;

  real t_edge = NEVER;                // the last CLK rising edge
  logic [3:0] wa_e, ra_e;             // the addresses that edge took
  bit wr_may = 0;                     // the last edge may have written (WE = 1, or WE violated)
  bit rd_cyc = 0;                     // the last edge started a read
  real rd_tq, rd_ta;                  // t_q_min, t_access at VDD at the last edge

  // Each input's last change and the change before it, with its value before the last change:
  // with a negative hold the edge takes the value from before a change that falls in
  // (edge + hold, edge]. Per bit for D; as a bus for WA and RA.
  logic we_s, re_s, we_p, re_p;       // the model's copy of the input, the value before its last change
  logic [3:0] wa_s, ra_s, wa_p, ra_p;
  logic [15:0] d_s, d_p;
  real t_we = NEVER, t_we_p = NEVER, t_re = NEVER, t_re_p = NEVER;
  real t_wa = NEVER, t_wa_p = NEVER, t_ra = NEVER, t_ra_p = NEVER;
  real t_d [0:15];
  real t_d_p [0:15];
  initial begin : init_d_times
    integer i;
    for (i = 0; i < 16; i = i + 1) begin
      t_d[i] = NEVER;
      t_d_p[i] = NEVER;
    end
  end

  // Times are whole ticks of 1 ps, but $realtime gives them in ns as doubles, so the difference
  // of two times differs from the figure by a rounding error either way: a change exactly hold
  // after an edge (0.3 ns) came out 0.29999999999995 ns in most cycles and broke the hold. Each
  // comparison allows half a tick, so that a change at the figure itself meets it, as the rules
  // below say, and a change 1 ps inside it breaks it.
  localparam real HALF_TICK = 0.0005;   // ns

  // The edge takes the value from before the last change when that change is inside a negative
  // hold, i.e. after edge + hold (and at or before the edge).
  function automatic bit takes_prev(input real t_last, input real hold);
    takes_prev = (hold < 0.0) && ($realtime - t_last < -hold - HALF_TICK);
  endfunction
  // Setup: the value the edge takes was set less than setup before the edge.
  function automatic bit setup_broken(input real t_set, input real setup);
    setup_broken = ($realtime - t_set < setup - HALF_TICK);
  endfunction
  // Hold: a change less than hold after the last edge (never, with a negative hold).
  function automatic bit hold_broken(input real hold);
    hold_broken = ($realtime - t_edge < hold - HALF_TICK);
  endfunction

  // ---- Read pipeline: Q holds to t_q_min, is X to t_access, then shows the word ----
  integer rd_seq = 0;                 // number of the latest read
  logic [15:0] rd_word;               // what the latest read shows at t_access
  bit rd_pending = 0;                 // the latest read has not shown yet
  integer x_tick = 0, v_tick = 0;     // events: read number whose t_q_min, t_access has come

  // A read from the last edge: Q goes X at edge + t_q_min and shows w at edge + t_access (a
  // read decided after the edge, by a hold violation of RE, keeps the edge's times).
  task automatic start_read(input logic [15:0] w);
    rd_seq = rd_seq + 1;
    rd_word = w;
    rd_pending = 1;
    rd_cyc = 1;
    x_tick <= #(not_before_now(t_edge + rd_tq)) rd_seq;
    v_tick <= #(not_before_now(t_edge + rd_ta)) rd_seq;
  endtask

  // The last edge's read gives X: before it shows, it will show X; after, Q is X until the next read.
  task automatic read_x;
    if (rd_pending) rd_word = 'x;
    else q_r = 'x;
  endtask

  always @(x_tick) if (x_tick == rd_seq) q_r = 'x;            // t_q_min: LAT open, Q may move
  always @(v_tick) if (v_tick == rd_seq) begin                // t_access: Q valid
    q_r = rd_word;
    rd_pending = 0;
  end

  // ---- The write's X effects ----
  task automatic all_words_x;         // a wrong word line may pulse in W1 and write '1' into
    integer k;                        // another row's zeros (design-review finding 16)
    for (k = 0; k < 16; k = k + 1) mem[k] = 'x;
  endtask
  task automatic word_x;              // the addressed word may or may not have been written
    if ($isunknown(wa_e)) all_words_x;
    else mem[wa_e] = 'x;
  endtask

  // ---- CLK rising: the macro's cycle ----
  // ck_unknown: CLK went from 0 to X or Z; an edge may have happened, so whatever that edge may
  // have written or read is X.
  task automatic clock_edge(input bit ck_unknown);
    logic we_e, re_e;
    logic [15:0] d_e, d_bad;
    bit we_bad, re_bad, wa_bad, ra_bad, tp, rd_may;
    real v;
    integer i;
    t_edge = $realtime;
    v = VDD;                          // the supply at this edge sets the cycle's timing and limits
    // A read still pending at this edge never shows (a period shorter than t_access): Q is X
    // until the next read shows.
    if (rd_pending) begin
      rd_seq = rd_seq + 1;
      rd_pending = 0;
      q_r = 'x;
    end
    rd_cyc = 0;
    rd_tq = timing_at(1, v);
    rd_ta = timing_at(0, v);

    // Each input's value at the edge and whether it broke its setup; X or Z counts as broken.
    tp = takes_prev(t_we, HOLD_WE);
    we_e = tp ? we_p : we_s;
    we_bad = setup_broken(tp ? t_we_p : t_we, SETUP_WE) || $isunknown(we_e) || ck_unknown;
    tp = takes_prev(t_re, HOLD_RE);
    re_e = tp ? re_p : re_s;
    re_bad = setup_broken(tp ? t_re_p : t_re, SETUP_RE) || $isunknown(re_e) || ck_unknown;
    tp = takes_prev(t_wa, HOLD_WA);
    wa_e = tp ? wa_p : wa_s;
    wa_bad = setup_broken(tp ? t_wa_p : t_wa, SETUP_WA) || $isunknown(wa_e);
    tp = takes_prev(t_ra, HOLD_RA);
    ra_e = tp ? ra_p : ra_s;
    ra_bad = setup_broken(tp ? t_ra_p : t_ra, SETUP_RA) || $isunknown(ra_e);
    for (i = 0; i < 16; i = i + 1) begin
      tp = takes_prev(t_d[i], HOLD_D);
      d_e[i] = tp ? d_p[i] : d_s[i];
      d_bad[i] = setup_broken(tp ? t_d_p[i] : t_d[i], SETUP_D) || $isunknown(d_e[i]);
    end
    if (ck_unknown) begin             // an unknown clock: only a port that is on may have acted
      we_bad = we_bad && (we_e !== 1'b0);
      re_bad = re_bad && (re_e !== 1'b0);
    end

    // A port acts when its enable is 1, and may have acted when its enable broke its window.
    wr_may = (we_e === 1'b1) || we_bad;
    rd_may = (re_e === 1'b1) || re_bad;

    // Read first: it takes the word as it was at the edge. X when its enable or address broke its
    // window (LAT may or may not open; RWL may pulse on another row), below the table's lowest
    // supply (no table), or on a collision: a write to the same row, or to a row not known,
    // lifts that row in W1 and the read sees its all-ones state (architecture, Phases).
    if (rd_may) begin
      if (re_bad || ra_bad || v < tab_vdd(CI, 0) || (wr_may && (wa_bad || wa_e == ra_e)))
        start_read('x);
      else
        start_read(mem[ra_e]);
    end

    // Write: D into word WA; X where it may have gone wrong.
    if (wr_may) begin
      if (wa_bad)
        all_words_x;                  // a wrong word line may pulse in W1 (finding 16)
      else if (we_bad || v < VMIN_WRITE)
        mem[wa_e] = 'x;               // may or may not be written; below VMIN_WRITE a cell may fail
      else
        for (i = 0; i < 16; i = i + 1)
          mem[wa_e][i] = d_bad[i] ? 1'bx : d_e[i];   // a bit that broke its window is X
    end
  endtask

  always @(posedge CLK) clock_edge(CLK !== 1'b1);   // 0 to 1, X or Z to 1: an edge; 0 to X or Z: maybe

  // ---- Input changes: keep each change's time; a change inside the hold undoes the edge ----
  always @(WE) begin
    we_p = we_s; we_s = WE; t_we_p = t_we; t_we = $realtime;
    if (hold_broken(HOLD_WE)) begin   // the write may or may not happen
      wr_may = 1;
      word_x;
      if (rd_cyc && ($isunknown(wa_e) || $isunknown(ra_e) || wa_e == ra_e)) read_x;   // collision
    end
  end

  always @(WA) begin
    wa_p = wa_s; wa_s = WA; t_wa_p = t_wa; t_wa = $realtime;
    if (hold_broken(HOLD_WA) && wr_may) begin
      all_words_x;                    // a wrong word line may pulse in W1 (finding 16)
      if (rd_cyc) read_x;             // and that row may be the one read
    end
  end

  always @(D) begin : d_changes
    integer i;
    for (i = 0; i < 16; i = i + 1)
      if (D[i] !== d_s[i]) begin
        d_p[i] = d_s[i]; d_s[i] = D[i]; t_d_p[i] = t_d[i]; t_d[i] = $realtime;
        if (hold_broken(HOLD_D) && wr_may) begin   // this bit of the written word is not known
          if ($isunknown(wa_e)) all_words_x;
          else mem[wa_e][i] = 1'bx;
        end
      end
  end

  always @(RE) begin
    re_p = re_s; re_s = RE; t_re_p = t_re; t_re = $realtime;
    if (hold_broken(HOLD_RE)) begin   // LAT may or may not open: this cycle's Q is X
      if (rd_cyc) read_x;
      else start_read('x);
    end
  end

  always @(RA) begin
    ra_p = ra_s; ra_s = RA; t_ra_p = t_ra; t_ra = $realtime;
    if (hold_broken(HOLD_RA) && rd_cyc) read_x;   // RWL may move to another row
  end

endmodule
