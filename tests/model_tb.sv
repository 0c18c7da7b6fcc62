// model_tb: the timed model at tt, 1.8 V, 50 MHz; each case a counted check (docs/benches.md, model_tb).
// expectations come from the sweep's figures, the sign-off rows and the table, never the model.
`timescale 1ns/1ps
module model_tb;
`include "limits.svh"               // EXP_SETUP_D ... EXP_HOLD_RE, EXP_VMIN_WRITE
`include "bp_rf16x16_timing.svh"    // tab_vdd, tab_t_access, tab_t_q_min (tt: corner 0)

  localparam real T = 20.0;         // ns, 50 MHz
  localparam real M = 0.02;         // ns: each setup and hold is tried 20 ps either side

  reg CLK = 0;
  reg WE = 0, RE = 0;
  reg [3:0] WA = 0, RA = 0;
  reg [15:0] D = 0;
  real VDD = 1.8;
  wire [15:0] Q;

  bp_rf16x16 #(.CORNER("tt")) dut (.CLK(CLK), .WE(WE), .WA(WA), .D(D), .RE(RE), .RA(RA), .Q(Q),
                                   .VDD(VDD));

  always #(T / 2) CLK = ~CLK;       // rising at 10, 30, 50 ... ns; inputs change at the falling edge

  integer checks = 0, failures = 0;

  task automatic check(input bit ok, input string name);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAILED: %s", name);
    end
  endtask

  // A value is right only when no bit is X or Z and every bit is as expected.
  task automatic expect_word(input logic [15:0] got, input logic [15:0] want, input string name);
    check(!$isunknown(got) && got == want, $sformatf("%s (Q %h, expected %h)", name, got, want));
  endtask
  // A violation makes every bit that it may have changed X.
  task automatic expect_x(input logic [15:0] got, input string name);
    check(got === 16'hxxxx, $sformatf("%s (Q %h, expected all X)", name, got));
  endtask

  // Q's times at a supply on the tt table: linear between its neighbouring entries (1.5, 1.8 and
  // 1.95 V), clamped outside (architecture, The timed model).
  function automatic real exp_time(input bit qmin, input real v);
    real v0, v1, y0, y1, f;
    integer s;
    s = (v > tab_vdd(0, 1)) ? 1 : 0;
    v0 = tab_vdd(0, s);
    v1 = tab_vdd(0, s + 1);
    y0 = qmin ? tab_t_q_min(0, s) : tab_t_access(0, s);
    y1 = qmin ? tab_t_q_min(0, s + 1) : tab_t_access(0, s + 1);
    f = (v - v0) / (v1 - v0);
    f = (f < 0.0) ? 0.0 : (f > 1.0) ? 1.0 : f;
    exp_time = y0 + f * (y1 - y0);
  endfunction

  // ---- Cycles: each task starts at a falling edge, sets the inputs there, and returns at the
  // next falling edge, 10 ns after the rising edge, when any read of the cycle has shown. ----
  task automatic cycle(input logic we, input logic [3:0] wa, input logic [15:0] d, input logic re,
                       input logic [3:0] ra);
    WE = we; WA = wa; D = d; RE = re; RA = ra;
    @(negedge CLK);
  endtask
  task automatic write_word(input [3:0] a, input [15:0] w);
    cycle(1, a, w, 0, 0);
  endtask
  task automatic idle;
    cycle(0, 0, 0, 0, 0);
  endtask
  task automatic read_word(input [3:0] a, output logic [15:0] q);
    cycle(0, 0, 0, 1, a);
    q = Q;
  endtask

  logic [15:0] q, q2;
  real te, tq, ta;
  integer i, bad;

  // The input that a case moves (a string case item stops Icarus 13's run with operand errors).
  localparam integer P_D = 0, P_WA = 1, P_WE = 2, P_RA = 3, P_RE = 4;

  // One write with one input's edge moved against CLK rising: setup (before the edge) or hold
  // (after it), met (m = +M) or violated (m = -M). Returns at the falling edge after.
  task automatic setup_move(input real s, input real m, input integer pin, input logic [15:0] val);
    fork
      @(negedge CLK);
      begin
        #(T / 2 - (s + m));
        case (pin)
          P_D: D = val; P_WA: WA = val[3:0]; P_WE: WE = val[0]; P_RA: RA = val[3:0]; P_RE: RE = val[0];
        endcase
      end
    join
  endtask
  task automatic hold_move(input real h, input real m, input integer pin, input logic [15:0] val);
    fork
      @(negedge CLK);
      begin
        #(T / 2 + h + m);
        case (pin)
          P_D: D = val; P_WA: WA = val[3:0]; P_WE: WE = val[0]; P_RA: RA = val[3:0]; P_RE: RE = val[0];
        endcase
      end
    join
  endtask

  string tag;

  initial begin : cases
    integer k;
    real m, v;
    @(negedge CLK);

    // ---- The model's own figures against the sweep's and the sign-off rows': a table kinder
    // than the sweep (smaller setup or hold) fails; so does a minimum write voltage other than the rows'. ----
    check(dut.SETUP_D >= EXP_SETUP_D, "table SETUP_D below setup_d in the figures file");
    check(dut.HOLD_D >= EXP_HOLD_D, "table HOLD_D below hold_d in the figures file");
    check(dut.SETUP_WA >= EXP_SETUP_WA, "table SETUP_WA below setup_wa in the figures file");
    check(dut.HOLD_WA >= EXP_HOLD_WA, "table HOLD_WA below hold_wa in the figures file");
    check(dut.SETUP_WE >= EXP_SETUP_WE, "table SETUP_WE below setup_we in the figures file");
    check(dut.HOLD_WE >= EXP_HOLD_WE, "table HOLD_WE below hold_we in the figures file");
    check(dut.SETUP_RA >= EXP_SETUP_RA, "table SETUP_RA below setup_ra in the figures file");
    check(dut.HOLD_RA >= EXP_HOLD_RA, "table HOLD_RA below hold_ra in the figures file");
    check(dut.SETUP_RE >= EXP_SETUP_RE, "table SETUP_RE below setup_re in the figures file");
    check(dut.HOLD_RE >= EXP_HOLD_RE, "table HOLD_RE below hold_re in the figures file");
    check(dut.VMIN_WRITE == EXP_VMIN_WRITE, "model VMIN_WRITE is not the locked write rows' lowest supply");

    // ---- A word never written reads X ----
    read_word(15, q);
    expect_x(q, "never written: word 15 reads X");

    // ---- Read, idle, read: Q holds through the idle cycle (design-review finding 6) ----
    write_word(3, 16'hA5A5);
    write_word(4, 16'h5A5A);
    read_word(3, q);
    expect_word(q, 16'hA5A5, "read, idle, read: first read (word 3)");
    // The idle cycle writes another word (WE without RE); Q is sampled every 50 ps from 1 ns
    // before CLK rises to the falling edge.
    WE = 1; WA = 8; D = 16'hFFFF; RE = 0; RA = 3;
    #(T / 2 - 1.0);
    bad = 0;
    for (k = 0; k < 220; k = k + 1) begin
      if ($isunknown(Q) || Q != 16'hA5A5) bad = bad + 1;
      #0.05;
    end
    check(bad == 0, $sformatf("read, idle, read: Q holds through the idle cycle (%0d of 220 samples moved)", bad));
    @(negedge CLK);
    read_word(4, q);
    expect_word(q, 16'h5A5A, "read, idle, read: second read (word 4)");

    // ---- Collision: a read and a write of one address in one cycle reads X; the write happens ----
    write_word(5, 16'h1234);
    cycle(1, 5, 16'h4321, 1, 5);
    expect_x(Q, "collision: read of word 5 while it is written reads X");
    read_word(5, q);
    expect_word(q, 16'h4321, "collision: the write of word 5 happened");
    cycle(1, 6, 16'h0FF0, 1, 5);
    expect_word(Q, 16'h4321, "no collision: read of word 5 while word 6 is written");

    // ---- Minimum write voltage (design-review finding 12): the locked rows' lowest supply ----
    write_word(6, 16'h0000);
    write_word(7, 16'h0000);
    VDD = EXP_VMIN_WRITE - 0.010;
    write_word(6, 16'hBEEF);
    VDD = EXP_VMIN_WRITE;
    write_word(7, 16'hCAFE);
    VDD = 1.8;
    read_word(6, q);
    expect_x(q, "write at VMIN_WRITE - 10 mV reads back X");
    read_word(7, q);
    expect_word(q, 16'hCAFE, "write at VMIN_WRITE reads back its data");
    // A read below the table's lowest supply (1.5 V) has no timing: X. At 1.5 V it reads.
    VDD = 1.49;
    read_word(7, q);
    expect_x(q, "read at 1.49 V (below the table) gives X");
    VDD = 1.5;
    read_word(7, q);
    expect_word(q, 16'hCAFE, "read at 1.5 V gives the word");
    VDD = 1.8;

    // ---- Q's X window: unchanged before t_q_min, X between, valid from t_access ----
    write_word(1, 16'h1111);
    write_word(14, 16'hEEEE);
    for (k = 0; k < 6; k = k + 1) begin
      v = (k == 0) ? 1.8 : (k == 1) ? 1.65 : (k == 2) ? 1.5 : (k == 3) ? 1.95 : (k == 4) ? 1.875 : 2.0;   // 2.0: clamped to 1.95's
      VDD = 1.8;
      read_word(1, q);
      VDD = v;
      tq = exp_time(1, v);
      ta = exp_time(0, v);
      WE = 0; RE = 1; RA = 14;
      @(posedge CLK);
      te = $realtime;
      #(tq - M);
      expect_word(Q, 16'h1111, $sformatf("X window at %.2f V: Q unchanged at t_q_min - 20 ps (%.3f ns)", v, tq - M));
      #(2 * M);
      expect_x(Q, $sformatf("X window at %.2f V: Q X at t_q_min + 20 ps", v));
      #(ta - tq - 2 * M);
      expect_x(Q, $sformatf("X window at %.2f V: Q X at t_access - 20 ps (%.3f ns)", v, ta - M));
      #(2 * M);
      expect_word(Q, 16'hEEEE, $sformatf("X window at %.2f V: Q valid at t_access + 20 ps", v));
      @(negedge CLK);
    end
    VDD = 1.8;

    // ---- Setup and hold of each input at plus and minus 20 ps (design-review finding 17) ----
    for (k = 0; k < 2; k = k + 1) begin
      m = (k == 0) ? M : -M;
      tag = (k == 0) ? "met by 20 ps" : "violated by 20 ps";

      // D: written word 7, every bit changes; met: the new data; violated: every bit X.
      WE = 1; WA = 7; D = 16'hC3A5; RE = 0;
      setup_move(EXP_SETUP_D, m, P_D, 16'h3C5A);
      idle;
      read_word(7, q);
      if (m > 0) expect_word(q, 16'h3C5A, {"setup D ", tag});
      else expect_x(q, {"setup D ", tag});

      WE = 1; WA = 7; D = 16'h3C5A; RE = 0;
      hold_move(EXP_HOLD_D, m, P_D, 16'hC3A5);
      idle;
      read_word(7, q);
      if (m > 0) expect_word(q, 16'h3C5A, {"hold D ", tag});
      else expect_x(q, {"hold D ", tag});

      // WA: word 1 to word 2 at the edge; met: only the word taken is written; violated: every
      // word X (a wrong word line may pulse in W1, design-review finding 16).
      write_word(0, 16'h0F0F);
      write_word(1, 16'h1111);
      write_word(2, 16'h2222);
      WE = 1; WA = 1; D = 16'hABCD; RE = 0;
      setup_move(EXP_SETUP_WA, m, P_WA, 16'd2);
      idle;
      read_word(2, q);
      read_word(m > 0 ? 1 : 0, q2);
      if (m > 0) begin
        expect_word(q, 16'hABCD, {"setup WA ", tag, ": the new address written"});
        expect_word(q2, 16'h1111, {"setup WA ", tag, ": the old address not written"});
      end else begin
        expect_x(q, {"setup WA ", tag, ": the new address X"});
        expect_x(q2, {"setup WA ", tag, ": another word X"});
      end

      write_word(0, 16'h0F0F);
      write_word(1, 16'h1111);
      write_word(2, 16'h2222);
      WE = 1; WA = 2; D = 16'hABCD; RE = 0;
      hold_move(EXP_HOLD_WA, m, P_WA, 16'd1);
      idle;
      read_word(2, q);
      read_word(m > 0 ? 1 : 0, q2);
      if (m > 0) begin
        expect_word(q, 16'hABCD, {"hold WA ", tag, ": the address taken written"});
        expect_word(q2, 16'h1111, {"hold WA ", tag, ": the next address not written"});
      end else begin
        expect_x(q, {"hold WA ", tag, ": the address taken X"});
        expect_x(q2, {"hold WA ", tag, ": another word X"});
      end

      // WE: rising late (setup) or falling early (hold); violated: the word X (the write may
      // or may not happen).
      write_word(9, 16'h0000);
      WE = 0; WA = 9; D = 16'h9999; RE = 0;
      setup_move(EXP_SETUP_WE, m, P_WE, 16'd1);
      idle;
      read_word(9, q);
      if (m > 0) expect_word(q, 16'h9999, {"setup WE ", tag});
      else expect_x(q, {"setup WE ", tag});

      write_word(9, 16'h0000);
      WE = 1; WA = 9; D = 16'h6666; RE = 0;
      hold_move(EXP_HOLD_WE, m, P_WE, 16'd0);
      idle;
      read_word(9, q);
      if (m > 0) expect_word(q, 16'h6666, {"hold WE ", tag});
      else expect_x(q, {"hold WE ", tag});

      // RA: word 10 to word 11 at the edge; violated: that read's Q X until the next read.
      write_word(10, 16'hA0A0);
      write_word(11, 16'hB1B1);
      write_word(12, 16'hC2C2);
      read_word(12, q);
      WE = 0; RE = 1; RA = 10;
      setup_move(EXP_SETUP_RA, m, P_RA, 16'd11);
      q = Q;
      if (m > 0) expect_word(q, 16'hB1B1, {"setup RA ", tag});
      else expect_x(q, {"setup RA ", tag});
      idle;
      if (m < 0) expect_x(Q, {"setup RA ", tag, ": Q still X in the idle cycle after"});
      read_word(10, q);
      expect_word(q, 16'hA0A0, {"setup RA ", tag, ": the next read gives its word"});

      read_word(12, q);
      WE = 0; RE = 1; RA = 10;
      hold_move(EXP_HOLD_RA, m, P_RA, 16'd11);
      q = Q;
      if (m > 0) expect_word(q, 16'hA0A0, {"hold RA ", tag});
      else expect_x(q, {"hold RA ", tag});

      // RE: rising late (setup), falling early (hold), or rising just after the edge of an idle
      // cycle (hold: LAT may open); violated: that cycle's Q X.
      read_word(12, q);
      WE = 0; RE = 0; RA = 10;
      setup_move(EXP_SETUP_RE, m, P_RE, 16'd1);
      q = Q;
      if (m > 0) expect_word(q, 16'hA0A0, {"setup RE ", tag});
      else expect_x(q, {"setup RE ", tag});

      read_word(12, q);
      WE = 0; RE = 1; RA = 10;
      hold_move(EXP_HOLD_RE, m, P_RE, 16'd0);
      q = Q;
      if (m > 0) expect_word(q, 16'hA0A0, {"hold RE falling ", tag});
      else expect_x(q, {"hold RE falling ", tag});

      read_word(12, q);
      WE = 0; RE = 0; RA = 10;
      hold_move(EXP_HOLD_RE, m, P_RE, 16'd1);
      RE = 0;                       // back low before the next edge: that cycle was idle
      q = Q;
      if (m > 0) expect_word(q, 16'hC2C2, {"hold RE rising in an idle cycle ", tag, ": Q holds"});
      else expect_x(q, {"hold RE rising in an idle cycle ", tag});
    end

    // ---- Only the bits that broke their setup are X ----
    WE = 1; WA = 7; D = 16'h0000; RE = 0;
    write_word(7, 16'h0000);
    WE = 1; WA = 7; D = 16'h0000; RE = 0;
    setup_move(EXP_SETUP_D, -M, P_D, 16'h00FF);
    idle;
    read_word(7, q);
    check(q[7:0] === 8'hxx && !$isunknown(q[15:8]) && q[15:8] == 8'h00,
          $sformatf("setup D violated on bits 0 to 7 only: those X, the rest right (Q %h)", q));

    // ---- An X on an input at the edge counts as a violation ----
    write_word(13, 16'h1D1D);
    cycle(1'bx, 13, 16'hFFFF, 0, 0);
    read_word(13, q);
    expect_x(q, "WE X at the edge: the addressed word X");
    write_word(13, 16'h1D1D);
    read_word(13, q);
    cycle(0, 0, 0, 1, 4'bxxxx);
    expect_x(Q, "RA X at the edge of a read: Q X");

    $display("model_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);                   // 0: no closing message, so "failures = N" is the last line
  end

  // A run that hangs must not pass: it ends with a failure, and no "failures" line of 0.
  initial begin
    #100000;
    $fatal(1, "model_tb: time-out at 100 us");
  end

endmodule
