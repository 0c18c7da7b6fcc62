// model_read_tb: the model bench's reference read replayed on the timed model (docs/benches.md, model).
`timescale 1ns/1ps
module model_read_tb;
  parameter string CORNER = "tt";
  localparam real PERIOD = 20.0, SETUP = 5.0, CHECK = 18.0;

  real vdd;
  reg CLK = 1'b0, WE = 1'b0, RE = 1'b0;
  reg [3:0] WA = 4'd0, RA = 4'd0;
  reg [15:0] D = 16'd0;
  wire [15:0] Q;

  bp_rf16x16 #(.CORNER(`MODEL_CORNER)) dut (.CLK(CLK), .WE(WE), .WA(WA), .D(D), .RE(RE), .RA(RA),
                                    .Q(Q), .VDD(vdd));

  // the last time any bit of Q changed (to or from X as well), and the first after an edge
  realtime t_change = 0.0, t_first = -1.0;
  always @(Q) begin
    t_change = $realtime;
    if (t_first < 0) t_first = $realtime;
  end

  reg [15:0] mem [0:15];   // what each word holds, as the bench's own memory model
  real worst = 0.0, first = 1.0e9;
  integer errors = 0, reads = 0;

  // One cycle: inputs change SETUP before CLK rises; a read is checked CHECK after the edge.
  // A measured read's access is the last change of Q in (edge, edge + CHECK].
  task automatic cycle(input bit we, input [3:0] wa, input [15:0] d, input bit re,
                       input [3:0] ra, input bit measured);
    realtime t_edge;
    reg [15:0] want;
    begin
      WE = we; RE = re;
      if (we) begin WA = wa; D = d; end
      if (re) RA = ra;
      want = mem[ra];
      #(SETUP);
      CLK = 1'b1;
      t_edge = $realtime;
      t_first = -1.0;
      #(PERIOD / 2);
      CLK = 1'b0;
      #(CHECK - PERIOD / 2);
      if (re) begin
        reads = reads + 1;
        if (Q !== want) begin
          errors = errors + 1;
          $display("model_read_tb: read of word %0d at %0t: Q = %h, want %h", ra, t_edge, Q, want);
        end
        if (measured && t_change > t_edge && t_change - t_edge > worst) worst = t_change - t_edge;
        if (measured && t_first > t_edge && t_first - t_edge < first) first = t_first - t_edge;
      end
      if (we) mem[wa] = d;
      #(PERIOD - CHECK - SETUP);
    end
  endtask

  integer j;
  reg [15:0] init [0:15];
  initial begin
    if (!$value$plusargs("VDD=%f", vdd)) begin
      $display("model_read_tb: no +VDD=<volts>");
      $fatal(1);
    end
    for (j = 0; j < 16; j = j + 1) begin
      init[j] = (j % 2 == 0) ? 16'h5555 : 16'hAAAA;
      mem[j] = 16'hxxxx;
    end
    init[13] = 16'hFFFF; init[14] = 16'h0000; init[15] = 16'h0000;
    #(10.0 - SETUP);   // the first edge at 10 ns, as the stimulus's T0
    for (j = 0; j < 16; j = j + 1) cycle(1, j[3:0], init[j], 0, 0, 0);
    // benches/stimulus.py, model_read(): the read bench's cycles 3, 4, 1, 2; the last three measured
    cycle(1, 4'd15, 16'h0000, 1, 4'd13, 0);  // 3, 1 after 1: Q becomes 0xFFFF
    cycle(1, 4'd0, 16'hFFFF, 1, 4'd15, 1);   // 4, 0 after 1: falling edge
    cycle(1, 4'd15, 16'hFFFF, 1, 4'd14, 1);  // 1, 0 after 0
    cycle(1, 4'd0, 16'h0000, 1, 4'd15, 1);   // 2, 1 after 0: rising edge
    cycle(0, 4'd0, 16'h0000, 0, 4'd0, 0);
    $display("model_access_ns = %0.4f", worst);
    $display("model_q_min_ns = %0.4f", first);
    $display("model_errors = %0d", errors);
    $display("model_reads = %0d", reads);
    $finish;
  end
endmodule
