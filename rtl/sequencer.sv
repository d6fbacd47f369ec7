// Slot sequencer that wakes the IF strip for 100 ns in every 1 us slot.
`timescale 1ns/1ps

module sequencer (
  input  logic clk,    // 100 MHz
  input  logic rst_n,
  input  logic run,
  output logic en,
  output logic pre,
  output logic rel
);

  // CLOCK GATE
  // The reset synchroniser and the output flops see the clock only around the
  // wake window and during reset, which saves most of their clock power.
  // They sample counter bits launched on the ungated clock, so their hold
  // margin is the counter clock-to-output minus the gate delay. Check it at
  // the fast corner.
  logic gate_enable;
  logic gated_clk;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(gate_enable), .GCLK(gated_clk));
`else
  logic gate_latch;
  always_latch if (!clk) gate_latch = gate_enable;
  assign gated_clk = clk && gate_latch;
`endif

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // SLOT COUNTER
  // The count is the number of the next rising edge within the slot, so 0
  // means the next edge starts a slot. The counter idles at 0 while run is low,
  // and en rises on the first rising edge of clk that samples run high.
  logic [3:0] low;     // cycles, 100 MHz
  logic [3:0] high;    // tens of cycles, ripple clocked
  logic       slot_start;
  logic       idle;

  assign idle       = (high == 4'd0) && (low == 4'd0);
  assign slot_start = idle && run;
  assign gate_enable = !reset_n || high == 4'd0 || (high == 4'd1 && low == 4'd0);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)            low <= 4'd0;
    else if (idle && !run)   low <= 4'd0;
    else if (low == 4'd9)    low <= 4'd0;
    else                     low <= low + 4'd1;

  // low[3] falls only on the 9 to 0 wrap, which clocks the upper digit. This
  // keeps the upper four flops at 10 MHz.
  always_ff @(negedge low[3] or negedge reset_n)
    if (!reset_n)            high <= 4'd0;
    else if (high == 4'd9)   high <= 4'd0;
    else                     high <= high + 4'd1;

  // OUTPUTS
  logic pre_q;         // pre before its output buffer
  logic rel_set;       // rises on edge 2, clears on edge 10
  logic rel_allow;     // low from 95 ns to 105 ns and in reset

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      en      <= 1'b0;
      pre_q   <= 1'b0;
      rel_set <= 1'b0;
    end else begin
      en      <= slot_start || (high == 4'd0 && low != 4'd0);
      pre_q   <= slot_start;
      rel_set <= high == 4'd0 && low >= 4'd2;
    end

  // rel must fall on the falling edge at 95 ns. The two flops never change
  // together in a slot. Both reset low, so a reset that clears them together
  // can only pull rel low and leaves no runt pulse on it.
  always_ff @(negedge gated_clk or negedge reset_n)
    if (!reset_n) rel_allow <= 1'b0;
    else          rel_allow <= !(high == 4'd1 && low == 4'd0);

  assign rel = rel_set && rel_allow;

  // PRECHARGE DRIVE
  // pre drives the two largest inverters of the strip's control block, about 90 fF, and every
  // precharge gate turns off from its falling edge. A flop alone falls in about 0.6 ns on that
  // load at the slow corner, and start-up runs with edges that slow read 22 to 37 ns. The 16x
  // buffer falls in under 100 ps. The flow keeps it (flow/pre_floorplan.tcl).
`ifdef SYNTHESIS
  sg13g2_buf_16 pre_buffer (.A(pre_q), .X(pre));
`else
  assign pre = pre_q;
`endif

endmodule
