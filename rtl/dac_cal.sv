`timescale 1ns / 1ps

// Successive-approximation search of the phase A delay trim for equal multiplexer duty.
// We run two passes of seven decisions on trim[7:1], the second with the detector inputs
// chopped and the comparator decision inverted, and apply c1 + c2 + 1 in half steps, which
// cancels the comparator offset without a rounding bias. Outside a search trim shows the
// result register. The search flops are clocked only during a search, and in power-down no
// internal clock runs.
//
// One decision takes SETTLE + 1 cycles of clk, counted by "count":
//
// | count          | trim, chop                 | cmp_clk | at the edge closing the cycle                  |
// |----------------|----------------------------|---------|------------------------------------------------|
// | 0              | new trial code, bit k set  | 0       |                                                |
// | 1 to SETTLE-1  | held                       | 0       | cmp_clk is set at the close of SETTLE-1        |
// | SETTLE         | held                       | 1       | cmp is read, bit k cleared when A is wider,    |
// |                |                            |         | then bit k-1 set, or the next pass started     |
//
// With SETTLE = 8 the comparator fires 80 ns after each trial code and reads its latched
// decision 10 ns later. A search takes 2 x 7 x 9 cycles, 2 cycles to commit and 2 to 3 cycles
// of start synchronisation, about 1.31 us at 100 MHz.
//
// start is taken on its rising edge and must hold each level for at least one clock period.
// done rises when a search commits and falls at the next start, and clipped belongs to the
// committed result. pd or a second start aborts a search within three cycles, and trim shows
// the result again as soon as pd rises.

module dac_cal #(
    parameter int SETTLE = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       cmp,
    output logic       cmp_clk,
    output logic       chop,
    output logic [7:0] trim,
    output logic       done,
    output logic       clipped
);

  localparam int COUNT_BITS = $clog2(SETTLE + 1);
  localparam logic [6:0] MID_CODE = 7'h40;
  localparam logic [2:0] TOP_BIT = 3'd6;

  // Search phases
  localparam logic [1:0] PLAIN = 2'b00;
  localparam logic [1:0] CHOPPED = 2'b01;
  localparam logic [1:0] COMMIT = 2'b10;

  logic root_clk, search_clk;
  logic root_enable, search_enable;

  logic [2:0] start_sync;
  logic [1:0] pd_sync;
  logic       running;
  logic       start_edge, go, abort, begin_search;

  logic                  busy;
  logic [1:0]            phase;
  logic [2:0]            bit_index;
  logic [COUNT_BITS-1:0] count;
  logic                  strobe;
  logic [6:0]            code, first_code;
  logic [7:0]            result;

  logic       wider, decide, last_bit;
  logic [6:0] decided, next_trial;

  // Clock gates
  // The root gate is a plain AND, because an integrated gate's latch clocked through power-down
  // draws about 1.5 uA at the fast corner. Apart from pd its enable only changes while clk is
  // low, and it stays on through a search so that pd aborts the search cleanly. A pd edge can
  // cut or start a root clock pulse, which the synchronisers below tolerate.
  assign root_enable = !pd || busy || running;
  assign search_enable = busy || go;

`ifdef SYNTHESIS
  sg13g2_and2_1 root_gate (
      .X(root_clk),
      .A(root_enable),
      .B(clk)
  );

  sg13g2_lgcp_1 search_gate (
      .GCLK(search_clk),
      .CLK (root_clk),
      .GATE(search_enable)
  );
`else
  logic search_enable_latched;

  assign root_clk = clk && root_enable;

  always_latch if (!root_clk) search_enable_latched <= search_enable;
  assign search_clk = root_clk && search_enable_latched;
`endif

  // Start and pd synchronisers
  // These run on the falling edge, so the search flops behind the second clock gate take
  // their outputs half a cycle later and the gate's insertion delay is no hold hazard.
  // start_sync is held at ones in reset and power-down, so a start edge during pd, or a start
  // level held across pd, never begins a search after wake.
  logic start_sync_set_n;
  assign start_sync_set_n = rst_n && !pd;

  always_ff @(negedge root_clk or negedge start_sync_set_n) begin
    if (!start_sync_set_n) start_sync <= 3'b111;
    else start_sync <= {start_sync[1:0], start};
  end

  always_ff @(negedge root_clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_sync <= 2'b11;
      running <= 1'b0;
    end else begin
      pd_sync <= {pd_sync[0], pd};
      running <= busy;
    end
  end

  assign start_edge = start_sync[1] && !start_sync[2];
  assign go = start_edge && !pd_sync[1];
  assign begin_search = go && !busy;
  assign abort = busy && (go || pd_sync[1]);

  // Decision
  assign wider = cmp ^ phase[0];
  assign decide = count == COUNT_BITS'(SETTLE);
  assign last_bit = bit_index == 3'd0;

  always_comb begin
    decided = code;
    decided[bit_index] = !wider;
    next_trial = decided;
    if (!last_bit) next_trial[bit_index-3'd1] = 1'b1;
  end

  function automatic logic at_end(input logic [6:0] value);
    return value == 7'd0 || value == 7'd127;
  endfunction

  // Search sequence
  // The result is committed two cycles after the last decision, once pd_sync shows that pd
  // was still low half a cycle after cmp was read. An earlier pd aborts instead.
  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      phase      <= PLAIN;
      bit_index  <= TOP_BIT;
      count      <= '0;
      strobe     <= 1'b0;
      code       <= MID_CODE;
      first_code <= '0;
      result     <= 8'd128;
      done       <= 1'b0;
      clipped    <= 1'b0;
    end else if (abort) begin
      busy      <= 1'b0;
      phase     <= PLAIN;
      bit_index <= TOP_BIT;
      count     <= '0;
      strobe    <= 1'b0;
      code      <= MID_CODE;
    end else if (begin_search) begin
      busy      <= 1'b1;
      done      <= 1'b0;
      phase     <= PLAIN;
      bit_index <= TOP_BIT;
      count     <= '0;
      strobe    <= 1'b0;
      code      <= MID_CODE;
    end else if (busy && phase == COMMIT) begin
      count <= count + 1'b1;
      if (count == COUNT_BITS'(1)) begin
        result    <= {1'b0, first_code} + {1'b0, code} + 8'd1;
        clipped   <= at_end(first_code) || at_end(code);
        done      <= 1'b1;
        busy      <= 1'b0;
        phase     <= PLAIN;
        count     <= '0;
        code      <= MID_CODE;
        bit_index <= TOP_BIT;
      end
    end else if (busy) begin
      strobe <= count == COUNT_BITS'(SETTLE - 1);
      count  <= decide ? '0 : count + 1'b1;
      if (decide) begin
        if (!last_bit) begin
          code      <= next_trial;
          bit_index <= bit_index - 3'd1;
        end else if (phase == PLAIN) begin
          first_code <= decided;
          phase      <= CHOPPED;
          code       <= MID_CODE;
          bit_index  <= TOP_BIT;
        end else begin
          code  <= decided;
          phase <= COMMIT;
        end
      end
    end
  end

  // Outputs
  // pd also masks the search outputs directly, so trim returns to the result at once even if
  // the bench stops clk in power-down.
  assign trim = busy && !pd ? {code, 1'b0} : result;
  assign chop = phase[0] && !pd;
  assign cmp_clk = strobe && !pd;

endmodule
