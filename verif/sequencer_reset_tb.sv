// Power-up reset test of the slot sequencer, counting unknown outputs.
`timescale 1ns/1ps

module sequencer_reset_tb;

  localparam int  CLOCK_NS      = 10;
  localparam int  SLOT_CYCLES   = 100;
  localparam int  RESET_CYCLES  = 12;
  localparam int  DEFINED_CYCLE = 9;      // run of the x case turns 1 here, before the release
  localparam int  SLOTS         = 6;
  localparam real HALF_NS       = CLOCK_NS / 2.0;
  localparam real DRIVE_NS      = 3.0;
  localparam real CHECK_NS      = 1.0;
  localparam int  REPORT_LIMIT  = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [2:0] run;                        // one sequencer each for run at 0, 1 and x during reset
  wire  [2:0] en, pre, rel;

  for (genvar i = 0; i < 3; i++) begin : power_up
    sequencer dut (.clk, .rst_n, .run(run[i]), .en(en[i]), .pre(pre[i]), .rel(rel[i]));
  end

  always #(HALF_NS) clk = !clk;

  // UNKNOWN COUNT
  int samples;
  int unknowns;

  task automatic check_known(string name, logic [2:0] value);
    for (int i = 0; i < 3; i++) begin
      samples++;
      if ($isunknown(value[i])) begin
        unknowns++;
        if (unknowns <= REPORT_LIMIT)
          $display("UNKNOWN at %0.3f ns: %s of the sequencer with run %s at power-up is %b",
                   $realtime, name, i == 0 ? "0" : i == 1 ? "1" : "x", value[i]);
      end
    end
  endtask

  always @(clk) begin
    #(CHECK_NS);
    check_known("en", en);
    check_known("pre", pre);
    check_known("rel", rel);
  end

  // SEQUENCE
  // rst_n is low from time 0. After the release every sequencer sees run high for a few
  // slots, then low in mid-slot, then high again.
  int cycle;

  always @(posedge clk) begin
    cycle++;
    #(DRIVE_NS);
    case (cycle)
      DEFINED_CYCLE:                 run[2] = 1'b1;
      RESET_CYCLES:                  rst_n = 1'b1;
      RESET_CYCLES + SLOT_CYCLES:    run[0] = 1'b1;
      3 * SLOT_CYCLES + 45:          run = 3'b000;
      4 * SLOT_CYCLES + 17:          run = 3'b111;
      (SLOTS + 1) * SLOT_CYCLES: begin
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
      end
      default: ;
    endcase
  end

  initial begin
    rst_n = 1'b0;
    run = 3'bx10;
  end

endmodule
