// Hand stand-in, not generated: written by hand in the format that model/timing.py writes, with
// round stand-in figures (t_q_min about 0.4 times t_access), until the merge replaces it with the
// file that model/timing.py generates from block runs. Do not edit.
// Corner index: 0 tt, 1 ss_cold, 2 ff_hot, 3 fs_cold, 4 sf_hot. Supply index: 0 = 1.5 V, 1 = the corner's supply.
// Included inside module bp_rf16x16 (architecture, The timed model).

function automatic real tab_vdd(input integer c, input integer s);      // V
  case (c * 2 + s)
    0: tab_vdd = 1.5;   1: tab_vdd = 1.8;    // tt
    2: tab_vdd = 1.5;   3: tab_vdd = 1.5;    // ss_cold
    4: tab_vdd = 1.5;   5: tab_vdd = 1.95;   // ff_hot
    6: tab_vdd = 1.5;   7: tab_vdd = 1.5;    // fs_cold
    8: tab_vdd = 1.5;   9: tab_vdd = 1.95;   // sf_hot
    default: tab_vdd = -1.0;
  endcase
endfunction

function automatic real tab_t_access(input integer c, input integer s); // ns, CLK 50 % to Q valid
  case (c * 2 + s)
    0: tab_t_access = 2.08;  1: tab_t_access = 1.6;
    2: tab_t_access = 2.67;  3: tab_t_access = 2.67;
    4: tab_t_access = 1.5;   5: tab_t_access = 1.2;
    6: tab_t_access = 2.3;   7: tab_t_access = 2.3;
    8: tab_t_access = 1.6;   9: tab_t_access = 1.3;
    default: tab_t_access = -1.0;
  endcase
endfunction

function automatic real tab_t_q_min(input integer c, input integer s);  // ns, CLK 50 % to Q's first change
  case (c * 2 + s)
    0: tab_t_q_min = 0.83;  1: tab_t_q_min = 0.64;
    2: tab_t_q_min = 1.07;  3: tab_t_q_min = 1.07;
    4: tab_t_q_min = 0.6;   5: tab_t_q_min = 0.48;
    6: tab_t_q_min = 0.92;  7: tab_t_q_min = 0.92;
    8: tab_t_q_min = 0.64;  9: tab_t_q_min = 0.52;
    default: tab_t_q_min = -1.0;
  endcase
endfunction

// Setup and hold of each input against CLK rising, worst over the corners and 1.5 to 1.95 V (ns).
localparam real SETUP_D  = 0.3;
localparam real HOLD_D   = 0.2;
localparam real SETUP_WA = 0.4;
localparam real HOLD_WA  = 0.2;
localparam real SETUP_WE = 0.4;
localparam real HOLD_WE  = 0.2;
localparam real SETUP_RA = 0.8;
localparam real HOLD_RA  = 0.3;
localparam real SETUP_RE = 0.8;
localparam real HOLD_RE  = 0.3;
