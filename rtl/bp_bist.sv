// bp_bist: March C- over five data backgrounds and their complements, one access a cycle.
//   M0 up(w0); M1 up(r0,w1); M2 up(r1,w0); M3 down(r0,w1); M4 down(r1,w0); M5 up(r0)
//   backgrounds 0x0000 0x5555 0x3333 0x0F0F 0x00FF: in-word coupling needs all five (case R2-1)
// a cycle that writes never reads (finding 11): 5 x (16 + 4 x 32 + 16) = 800 cycles.
// registered outputs: the macro takes an access one edge after issue, Q is compared at the next.
// time unit for simulation beside the timed model only; the logic has no delays.
`timescale 1ns/1ps
module bp_bist (
  input  logic        clk, rst,          // rst: synchronous, active high
  input  logic        start,             // level: a run starts at the first clk with start = 1
                                         // after reset; done/fail hold until the next reset
  output logic        busy, done, fail,
  output logic [3:0]  fail_addr,         // on fail: the word, the lowest failing bit,
  output logic [3:0]  fail_bit,          // the March element (0..5) and the background
  output logic [2:0]  fail_elem,         // index (0: 0x0000, 1: 0x5555, 2: 0x3333, 3: 0x0F0F,
  output logic [2:0]  fail_bg,           // 4: 0x00FF)
  output logic        mem_we, output logic [3:0] mem_wa, output logic [15:0] mem_d,
  output logic        mem_re, output logic [3:0] mem_ra,
  input  logic [15:0] mem_q
);

  localparam logic [2:0] LAST_ELEM = 3'd5;
  localparam logic [2:0] LAST_BG = 3'd4;

  // The data background of each index; an index above 4 is never reached.
  function automatic logic [15:0] background(input logic [2:0] b);
    case (b)
      3'd0:    background = 16'h0000;
      3'd1:    background = 16'h5555;
      3'd2:    background = 16'h3333;
      3'd3:    background = 16'h0F0F;
      default: background = 16'h00FF;
    endcase
  endfunction

  // Each element's operations: does it read (all but M0), does it write (all but M5), the
  // polarity it reads and writes ('1' = complement), and its address order (M3, M4 down).
  function automatic logic elem_reads(input logic [2:0] e);
    elem_reads = (e != 3'd0);
  endfunction
  function automatic logic elem_writes(input logic [2:0] e);
    elem_writes = (e != LAST_ELEM);
  endfunction
  function automatic logic elem_read_inv(input logic [2:0] e);
    elem_read_inv = (e == 3'd2) || (e == 3'd4);
  endfunction
  function automatic logic elem_write_inv(input logic [2:0] e);
    elem_write_inv = (e == 3'd1) || (e == 3'd3);
  endfunction
  function automatic logic elem_down(input logic [2:0] e);
    elem_down = (e == 3'd3) || (e == 3'd4);
  endfunction

  // Lowest set bit of a nonzero word (the report's bit when several bits fail).
  function automatic logic [3:0] lowest_bit(input logic [15:0] v);
    lowest_bit = 4'd0;
    for (int i = 15; i >= 0; i--)
      if (v[i]) lowest_bit = 4'(i);
  endfunction

  // ---- Sequencer state ----
  logic       running;                   // issuing accesses
  logic       draining;                  // every access issued; the last reads still to compare
  logic [2:0] bg, elem;
  logic [3:0] addr;
  logic       wstep;                     // 1: this address's write is next (its read is issued)

  // ---- Compare pipeline: stage 1 = the macro takes the read at the next edge; stage 2 = Q is
  // valid now and is compared at this edge ----
  logic       s1_v, s2_v;
  logic [3:0] s1_addr, s2_addr;
  logic [2:0] s1_elem, s2_elem, s1_bg, s2_bg;
  logic       s1_inv, s2_inv;

  wire [15:0] expected = background(s2_bg) ^ {16{s2_inv}};
  wire [15:0] diff = mem_q ^ expected;
  wire        mismatch = s2_v && (diff != 16'h0000);

  // Where the sequence goes after the current address: the element's last address in its
  // order ends the element, the last element the background, the last background the run.
  wire        last_addr = elem_down(elem) ? (addr == 4'd0) : (addr == 4'd15);
  wire        last_elem = (elem == LAST_ELEM);
  wire        last_bg = (bg == LAST_BG);
  wire [2:0]  next_elem = last_elem ? 3'd0 : elem + 3'd1;
  wire [3:0]  next_addr = last_addr ? (elem_down(next_elem) ? 4'd15 : 4'd0)
                                    : (elem_down(elem) ? addr - 4'd1 : addr + 4'd1);
  // This cycle's access: the read of an element that reads comes first, then its write.
  wire        do_read = elem_reads(elem) && !wstep;
  wire        addr_done = !do_read || !elem_writes(elem);   // this access is the address's last

  always_ff @(posedge clk) begin
    if (rst) begin
      busy <= 1'b0; done <= 1'b0; fail <= 1'b0;
      fail_addr <= 4'd0; fail_bit <= 4'd0; fail_elem <= 3'd0; fail_bg <= 3'd0;
      mem_we <= 1'b0; mem_wa <= 4'd0; mem_d <= 16'h0000;
      mem_re <= 1'b0; mem_ra <= 4'd0;
      running <= 1'b0; draining <= 1'b0;
      bg <= 3'd0; elem <= 3'd0; addr <= 4'd0; wstep <= 1'b0;
      s1_v <= 1'b0; s1_addr <= 4'd0; s1_elem <= 3'd0; s1_bg <= 3'd0; s1_inv <= 1'b0;
      s2_v <= 1'b0; s2_addr <= 4'd0; s2_elem <= 3'd0; s2_bg <= 3'd0; s2_inv <= 1'b0;
    end else begin
      // Stage 1 moves on each edge; it is loaded below when this edge issues a read.
      s2_v <= s1_v; s2_addr <= s1_addr; s2_elem <= s1_elem; s2_bg <= s1_bg; s2_inv <= s1_inv;
      s1_v <= 1'b0;
      mem_we <= 1'b0;
      mem_re <= 1'b0;

      if (mismatch) begin
        // First mismatch: stop and report; nothing more is issued.
        fail <= 1'b1; done <= 1'b1; busy <= 1'b0;
        running <= 1'b0; draining <= 1'b0;
        fail_addr <= s2_addr; fail_bit <= lowest_bit(diff);
        fail_elem <= s2_elem; fail_bg <= s2_bg;
        s2_v <= 1'b0;
      end else if (draining) begin
        // Every access issued: done once the last read in stage 2 has compared right.
        if (!s1_v && s2_v) begin
          done <= 1'b1; busy <= 1'b0; draining <= 1'b0;
        end
      end else if (running || (start && !busy && !done)) begin
        // The start edge issues the first access (M0's write of word 0), as every later edge.
        busy <= 1'b1;
        running <= 1'b1;
        if (do_read) begin
          mem_re <= 1'b1; mem_ra <= addr;
          s1_v <= 1'b1; s1_addr <= addr; s1_elem <= elem; s1_bg <= bg;
          s1_inv <= elem_read_inv(elem);
        end else begin
          mem_we <= 1'b1; mem_wa <= addr;
          mem_d <= background(bg) ^ {16{elem_write_inv(elem)}};
        end
        wstep <= do_read && elem_writes(elem);
        if (addr_done) begin
          addr <= next_addr;
          if (last_addr) begin
            elem <= next_elem;
            if (last_elem) begin
              if (last_bg) begin
                running <= 1'b0; draining <= 1'b1;   // M5's last read of 0x00FF issued
              end else
                bg <= bg + 3'd1;
            end
          end
        end
      end
    end
  end

endmodule
